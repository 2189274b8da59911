Integrator core layout
======================

The integrator core (``indigo_integrator_core``) is the one drawn block of the
channel. It is drawn by ``layout/indigo_integrator_core.py`` with klayout.db
on the PCells of the IHP SG13G2 PDK, and ``make layout`` writes it to
``build/gds/indigo_integrator_core.gds``. The cell measures 267.4 um by
296.1 um (79,189 um²). The transistors are placed in rows on the left, the
capacitor array on the right, and a column of vertical Metal3 spines, one for
each net, runs between them. Every row and every channel of the array
connects to the spines only.

.. image:: indigo_integrator_core.png
   :width: 100%

The image is drawn by ``layout/plot_layout.py`` (``make plot``) with the
well, implant and oxide layers hidden.

Transistor rows
---------------

Each schematic device is drawn as one to four units of one to three fingers,
so that the extracted netlist, which holds one MOS instance for each drawn
finger, stays small enough for the whole-channel benches. In every unit the
source and drain strips rise on Metal1 to Metal2 tracks above the row, and
the gates are joined by a poly bar under the fingers and dropped to Metal2
tracks below the row. Each row has one track for each of its nets, and the
tracks run to the spines. A guard ring encloses every row (ptap1 around the
NMOS rows, ntap1 around the PMOS rows) and is tied to the rail track where
that track crosses its right side. The PMOS rows share one n-well at avdd,
and the NMOS bulk is the substrate at vss. Rows N3 and N4 also have a
substrate tie column on each side of the input pair's group, from the bottom
of the ring to its top. Without them, parts of the long fingers of the input
pair, and of the sink and tail units next to it, would lie more than 20 um
from a substrate tie, which latch-up rule LU.b forbids. The columns stand at
the same places in both rows, symmetric about the axis.

The rows are aligned on one vertical axis. The axis runs between the two
input pair units of N3 and N4 and between the two middle references of P1,
and the other rows are centred on it. Every group of matched devices ends in
a dummy unit of its neighbour's size at each side. A dummy has its gate,
source and drain on the row's rail, so LVS drops it. The schematic's own
half-size switch dummies are drawn beside their switches and are compared
like any other device.

.. list-table::
   :header-rows: 1
   :widths: 8 32 18 42

   * - Row
     - Devices
     - Finger W/L (um)
     - Arrangement
   * - N1
     - RST, park, int and AZ switches (NMOS) with their dummies
     - 1 to 4 / 0.45
     - each switch beside its dummy
   * - N2
     - gain-boost mirror load, NMOS cascode bias drop
     - 2 / 4, 2 / 3.5
     - the mirror pair side by side between dummies
   * - N3
     - NMOS sinks, input pair (xminp, xminn), input cascodes
     - 25 / 3, 50 / 2, 30 / 0.6
     - sinks ABBA, pair AB on the axis (3 fingers a unit), cascodes ABBA
   * - N4
     - tail with the tail diode and PMOS cascode bias sink, input pair,
       output-branch NMOS cascodes with their bias diode
     - 17.5 / 1 (references 4 / 1), 50 / 2, 25 / 1 (diode 15 / 1)
     - two tail units each side of the references, pair BA on the axis,
       cascodes AB, the diode, BA
   * - P1
     - top PMOS sources with the ib mirror references
     - 50 / 2 (references 10 / 2 and 5 / 2)
     - AB, the four references about the axis, BA
   * - P2
     - PMOS cascodes with their bias diode, gain-boost pair, PMOS cascode
       bias drop
     - 12.5 / 1 (diode 10 / 1), 2 / 2, 2 / 2.5
     - AB, the diode, BA, then the pair side by side between dummies
   * - P3
     - RST, park, int and AZ switches (PMOS) with their dummies
     - 2 to 4 / 0.45
     - each switch beside its dummy

Rows are numbered from the bottom of the cell. The input pair's four units
form a cross-coupled quad across N3 and N4, with a dummy finger of 50 um at
each side in both rows. The whole NMOS block and the whole PMOS block are
each covered by thick gate oxide.

The references keep the schematic's total width ratios, although their
fingers are narrower than those of the devices that they mirror. A ring
side whose length would put the tap PCell's first contact under 0.18 um from
the corner's contacts is made 0.1 um longer until it clears.

The netlist extracted by ``signoff run signoff/indigo_integrator_core.toml``
holds 105 MOS instances, one for each drawn finger. 75 of them are compared
by LVS, which merges the fingers of each device into the schematic's 68
devices, and 30 are rail dummies. Before the wide fingers the extracted core
held 325 (286 compared and 39 rail dummies).

Capacitor array
---------------

The 25 MIM units of Cint, Cin and Cf form a 5 by 5 core inside a ring of 24
dummy units, all of them 18.26 um square (0.5 pF). Cint takes the outer ring
of the core, Cin the cross and Cf the corners of the centre, so all three
share the array's centroid. Rows are listed from the top (d dummy, i Cint,
c Cin, f Cf)::

   d d d d d d d
   d i i i i i d
   d i f c f i d
   d i c c c i d
   d i f c f i d
   d i i i i i d
   d d d d d d d

Every top plate leaves upwards on a TopMetal1 stub and every bottom plate
downwards on a Metal5 stub. Both end on Metal4 tracks in the channel between
two rows of units, one track for each net of that channel, and the tracks
run left to the spines. The dummy units have both plates on vss.

Ports
-----

Every port is labelled on its spine in Metal3 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - avdd, vss
     - supply and the one ground, which also ties the substrate
   * - vref
     - input pair reference gate
   * - we
     - working electrode, the other input and the Cint top plates
   * - int_out, int_fb
     - OTA output, and the Cint bottom plates with the RST switch
   * - x
     - CDS summing node, the Cin and Cf top plates
   * - cds_out
     - CDS output, the Cf bottom plates
   * - rst, rstb, park, parkb, az, azb
     - switch controls at AVDD levels
   * - ib
     - 10 uA bias input

Results
-------

The checks below come from ``signoff run signoff/indigo_integrator_core.toml``
on the layout as committed, which ended in ``SIGNOFF PASS`` (lock, lef,
rebuilt and goals not applicable). The phase margin is simulated on the
extracted core, with the CDS amplifier's schematic as the bench's load.
The kit's deck, which the drc check runs, judges LU.b on each N+ active
region as a whole and passes a region that comes within 20 um of a tie
anywhere. ``make drc`` therefore also runs ``layout/latchup.py``, which
measures every part of the N+ active, and the pytest suite runs it on the
core and on a copy with the tie columns left out, which it must catch.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules are
       not run)
   * - LU.b for every part of the N+ active (``make drc``)
     - no part of the N+ active outside the n-well is more than 20 um from a
       substrate tie (``layout/latchup.py``)
   * - lvs
     - 68 devices and 15 ports match
   * - pex
     - 2,059 fF of wiring capacitance, no resistors
   * - integrator_core_phase_margin
     - at least 73.5 deg (limit 50), worst at ff with Cdl 100 pF in reset.
       The worst is 74.2 deg at tt and 75.4 deg at ss, and the 18 values
       reach 78.0 deg
   * - cint_unit_open fault
     - caught by lvs (one cap_cmim bottom plate on a net of its own)
   * - CELL.area_um2
     - 79,189 um²

The extraction replaces the schematic's estimated wire loads. Its
capacitance from each of those nets to vss compares with the estimates as
follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated (fF)
     - Extracted to vss (fF)
     - Extracted in total (fF)
   * - we
     - 60
     - 190
     - 328
   * - int_fb
     - 120
     - 122
     - 289
   * - cin_left
     - 40
     - 47
     - 128
   * - x
     - 50
     - 32
     - 149
   * - cds_out
     - 80
     - 29
     - 132

The total includes the coupling to every other net. The largest couplings
are we to int_fb (76 fF), which adds 1% to Cint, and int_fb to x (45 fF).
Both are linear, and the linearity bench on the extracted core at tt reads
0.0053 %FS with a conversion gain of -0.761 mV/nA (``signoff sim
signoff/indigo_redox.toml linearity --corner tt``, ``make pex-sim``, on the
layout with its substrate tie columns).
