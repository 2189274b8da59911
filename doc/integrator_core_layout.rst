Integrator core layout
======================

The integrator core (``indigo_integrator_core``) is the one drawn block of the
channel. It is drawn by ``layout/indigo_integrator_core.py`` with klayout.db
on the PCells of the IHP SG13G2 PDK, and ``make layout`` writes it to
``build/gds/indigo_integrator_core.gds``. The cell measures 339.6 um by
248.7 um (84,459 um²). The transistors are placed in rows on the left, the
capacitor array on the right, and a column of vertical Metal3 spines, one for
each net, runs between them. Every row and every channel of the array
connects to the spines only.

.. image:: indigo_integrator_core.png
   :width: 100%

The image is drawn by ``layout/plot_layout.py`` (``make plot``) with the
well, implant and oxide layers hidden.

Transistor rows
---------------

Each schematic device is split into units of one to seven fingers. In every
unit the source and drain strips rise on Metal1 to Metal2 tracks above the
row, and the gates are joined by a poly bar under the fingers and dropped to
Metal2 tracks below the row. Each row has one track for each of its nets, and
the tracks run to the spines. A guard ring encloses every row (ptap1 around
the NMOS rows, ntap1 around the PMOS rows) and is tied to the rail track
where that track crosses its right side. The PMOS rows share one n-well at
avdd, and the NMOS bulk is the substrate at vss.

Every row ends in a dummy unit of its neighbour's size at each side. A dummy
has its gate, source and drain on the row's rail, so LVS drops it. The
schematic's own half-size switch dummies are drawn beside their switches
and are compared like any other device.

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
   * - N3, N4
     - input pair (xminp, xminn)
     - 10 / 2, 3 fingers a unit
     - 10 units each, ABBAABBAAB in N3 and its mirror image in N4
   * - N5
     - input cascodes (xmcascinp, xmcascinn)
     - 5 / 0.6, 2 fingers a unit
     - ABBAABBAABBA
   * - N6
     - tail, tail diode, PMOS cascode bias sink
     - 4 / 1, 7 fingers a unit
     - the two mirror references among the five tail units
   * - N7
     - output-branch NMOS cascodes, NMOS cascode bias diode
     - 5 / 1
     - ABBAABBAAB, the diode, then the mirror image
   * - N8
     - NMOS sinks
     - 5 / 3
     - ABBAABBAAB followed by its mirror image
   * - P1, P2
     - top PMOS sources with the ib mirror references
     - 5 / 2
     - 20 fingers of each side in each row, interleaved and mirrored about
       the references, P2 the complement of P1
   * - P3
     - PMOS cascodes, PMOS cascode bias diode
     - 5 / 1
     - ABBAA, the diode, BBABA
   * - P4
     - gain-boost pair, PMOS cascode bias drop
     - 2 / 2, 2 / 2.5
     - the pair side by side between dummies
   * - P5
     - RST, park, int and AZ switches (PMOS) with their dummies
     - 2 to 4 / 0.45
     - each switch beside its dummy

Rows are numbered from the bottom of the cell. The whole NMOS block and the
whole PMOS block are each covered by thick gate oxide.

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
with every check named in ``--only``, on the layout as committed, which ended
in ``SIGNOFF PASS`` (lock, lef, rebuilt and goals not applicable). The phase
margin is simulated on the extracted core, with the CDS amplifier's schematic
as the bench's load.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules are
       not run)
   * - lvs
     - 68 devices and 15 ports match
   * - pex
     - 2,720 fF of wiring capacitance, no resistors
   * - integrator_core_phase_margin
     - at least 105.4 deg (limit 50), worst at tt with Cdl 100 pF in reset.
       The worst is 106.9 deg at ss and 108.5 deg at ff, and the 18 values
       reach 122.2 deg
   * - cint_unit_open fault
     - caught by lvs (one cap_cmim bottom plate on a net of its own)
   * - CELL.area_um2
     - 84,459 um²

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
     - 231
     - 382
   * - int_fb
     - 120
     - 126
     - 304
   * - cin_left
     - 40
     - 46
     - 144
   * - x
     - 50
     - 33
     - 155
   * - cds_out
     - 80
     - 30
     - 142

The total includes the coupling to every other net. The largest couplings
are we to int_fb (81 fF), which adds 1% to Cint, and int_fb to x (42 fF).
Both are linear, and the linearity bench on the extracted core at tt reads
0.102 %FS with a conversion gain of -0.761 mV/nA (``signoff sim
signoff/indigo_redox.toml linearity --corner tt``).
