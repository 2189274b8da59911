indigo-redox datasheet
======================

indigo-redox is a power-gated, one-channel amperometric front end for an
electrochemical sensor on IHP SG13G2. A potentiostat holds the working
electrode (WE) at VREF and the reference electrode (RE) at VREF minus the
commanded cell potential E = V(VSRC) - V(VREF). A switched-capacitor
integrator with correlated double sampling converts the current that leaves
WE into a held voltage on VOUT, one conversion every 10 us from a 3.2 MHz
clock. Full scale is +-500 nA. AVDD is 3.0 to 3.6 V, DVDD is 1.08 to 1.32 V
and the temperature range is 0 to 85 C.

Each figure below names its source. *Transistors* means a whole-channel or
block run in ngspice with every analog block on transistors, the integrator
core as its extracted layout and every other block as its schematic.
*Model* means the behavioural model (``indigo_redox/model.py``) with the
parameters fitted by ``make model`` from block runs of the same netlists
(``indigo_redox/model_parameters.json``). The runs are named in the Sources
section at the end.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - logic supply; with DVDD absent every switch is open, CE is high
       impedance and the bias is off
   * - VSS
     - ground
     - 0 V
     - common ground
   * - CE
     - output
     - AVDD
     - counter electrode drive, high impedance until the loop is closed
   * - RE
     - input
     - AVDD
     - reference electrode sense
   * - WE
     - inout
     - AVDD
     - working electrode, held at VREF
   * - VSRC
     - input
     - AVDD
     - cell command, E = V(VSRC) - V(VREF)
   * - VREF
     - input
     - 1.25 V
     - external quiet reference, drives gates only
   * - VOUT
     - output
     - AVDD
     - held output, falls as the current that leaves WE rises
   * - VOUT_REF
     - output
     - AVDD
     - zero-current level of VOUT from a replica of the hold follower; the
       conversion result is VOUT - VOUT_REF
   * - CLK
     - input
     - DVDD
     - 3.2 MHz master clock, 32 ticks a conversion
   * - PD
     - input
     - DVDD
     - power-down, active high, also the sequencer's only reset; must be
       high while DVDD rises
   * - VALID
     - output
     - DVDD
     - high while VOUT holds a settled conversion, low while AVDD is out of
       its range

Conversion
----------

Every event of a conversion falls on a rising edge of CLK. The window from
S1 to S2 is exactly 16 clock periods (5 us at 3.2 MHz), whatever the duty
cycle.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Tick
     - Event
   * - 0
     - SH opens and S2 is taken; VOUT holds and VALID rises once the channel
       has warmed up
   * - 1
     - Cin parks on the CDS output and AZ closes
   * - 2
     - RST closes across Cint
   * - 8
     - RST opens and the integrator ramps
   * - 9
     - Cin returns to the integrator output
   * - 16
     - AZ opens and S1 is taken
   * - 26
     - SH closes and tracks the CDS output, VALID falls

The conversion gain is G = (T_meas/Cint)(Cin/Cf)G_sf, less the finite gain
of both amplifiers, the group delay that S2 sees through the CDS stage and
the follower, and the charge that Cdl takes back when WE steps at RST. VOUT
falls by G for each ampere that leaves WE. Cint, Cin and Cf are cap_cmim
arrays, so G follows the capacitor corner.

Wake-up
-------

PD clears the sequencer asynchronously. After PD is released the sequencer
raises BIAS_EN, which starts the bias and the AVDD supply monitor, counts
ticks of CLK and waits for BIAS_OK and AVDD_OK, each through a two-flop
synchroniser, before it closes the loop. The ticks below are the first
rising edge of CLK after the release at which each output is high, as the
sequencer testbench prints them (``make logic-bench``, ``wake_*_tick``)
with both flags high from the start.

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Step
     - Outputs
     - Tick after PD release
     - Time
   * - bias and supply monitor on
     - BIAS_EN
     - 5
     - 1.6 us
   * - loop closed, integrator in reset, Cin parked
     - LOOP, RST, AZ
     - 20, and not before BIAS_OK and AVDD_OK
     - 6.3 us
   * - first conversion frame, RST opens at its tick 8
     - RST falls
     - 92
     - 28.8 us
   * - first CDS pair complete
     - S2
     - 116
     - 36.3 us
   * - second CDS pair complete
     - VALID
     - 148
     - 46.3 us

VALID waits for the second pair, because the first conversion carries the
tail of the cell's step from rest to E. The supply monitor compares a
divider of AVDD with VREF and holds AVDD_OK low below its trip, so with
DVDD up PD may stay low while AVDD ramps. If BIAS_OK or AVDD_OK falls once
the loop is closed, the loop and every switch open and VALID clears at the
next ticks, with the bias left on, and the wake-up runs again from the loop
closure once both are high. If CLK stops during integration the integrator
rails and WE is released.

PD must be high while DVDD rises. It is the sequencer's only reset. With
PD low while DVDD rises the sequencer can start in a state in which VALID
never rises, or rises on an unsettled conversion or while AVDD is out of
range.

.. image:: plots/wakeup.png
   :width: 80%

Over-range and recovery
-----------------------

A window comparator on the integrator output trips when it moves beyond the
trip level from VREF. The sequencer then returns the readout to its reset
state, where the integrator holds WE at VREF in unity gain, until the next
RST-opening tick after the over-range has gone. VALID stays low for every
conversion that saw over-range, except when the over-range begins within the
comparator synchroniser's delay before S2. It then reaches the sequencer
after VALID has risen with that conversion, and VALID clears during it.
VALID returns after two clean conversions, as at wake-up. The current at
which the integrator reaches the trip by S2 is given under Over-range
current.

A fast step of E charges Cdl far faster than full scale and trips the
over-range. With E stepped across +-0.5 V in 20 us, and after a wake-up
from an electrode left charged, the cell potential error is at most
0.81 mV and the held output is within 0.40 %FS of its settled value from
50 us after the command settles (step record, ss, ``doc/records.md``).

Supply monitor and safe states
------------------------------

The supply monitor compares a divider of AVDD with VREF. It starts with the
bias at BIAS_EN, holds AVDD_OK low until its own bias has settled, and
draws only leakage while BIAS_EN is low. The sequencer closes the loop only
once AVDD_OK and BIAS_OK are both high, so with DVDD up PD may stay low
while AVDD ramps. The figures of this section and of Output zero come from
the ``supply_monitor``, ``wakeup_ramp``, ``level_shifter``, ``dvdd_absent``,
``dvdd_loss``, ``zero_drift`` and ``sample_hold_dc`` benches of the
clean-clone CI run named in Sources, on the schematics with the integrator
core as its extracted layout, but for the 1 ms ramp, which is a record.

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Figure
     - Limit
     - Value over the corners
     - Source
   * - rising trip
     - 2.75 to 2.95 V
     - 2.861 to 2.862 V
     - transistors
   * - rising trip, 30 mismatch samples at tt
     - 2.75 to 2.95 V
     - 2.850 to 2.870 V
     - transistors
   * - hysteresis
     - 50 mV min
     - 90.4 to 91.6 mV
     - transistors
   * - AVDD current, enabled
     - 10 uA
     - 2.08 to 3.08 uA
     - transistors
   * - BIAS_EN to AVDD_OK with AVDD in range
     - 3 us
     - 0.26 to 0.51 us
     - transistors

With AVDD ramped from zero over 100 us and PD low from the start, VALID
comes 29.8 us after AVDD is within 1% of its final level, and the first
held output is within 0.019 %FS of its settled value (``wakeup_ramp``,
tt). In a 1 ms ramp the first VALID comes with AVDD at 2.985 V and its
output is 1.64 %FS from the settled one, because the output held while AVDD
still rises carries part of the ramp (records' ``wakeup_ramp`` at tt, run by
hand on the sources of commit a65f8aa); that record's row stays open in
``signoff/pending``.

With PD high or DVDD absent every switch is open, CE is high impedance, and
the bias and the supply monitor are off. Each level shifter drives its
enable (out) low and its complement (outb) high, so both halves of every
transmission gate are off, and every shifted signal is an active-high
enable. After a loss of DVDD with AVDD up, every shifter reaches that
state within 0.44 to 3.2 us, the longest at ss and AVDD 3.0 V
(``level_shifter``, t_safe_us, printed beside its rows). With DVDD absent the whole channel reads
the figures below (``dvdd_absent`` at every corner, ``dvdd_loss`` at tt
20 us after DVDD is removed while converting).

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Figure
     - Limit
     - Value
     - Source
   * - AVDD current, DVDD absent
     - 200 nA
     - 2.4 nA at ss, 5.7 nA at tt, 31.3 nA at ff
     - transistors
   * - highest enable, DVDD absent
     - 300 mV
     - under 0.001 mV
     - transistors
   * - lowest complement below AVDD, DVDD absent
     - 300 mV
     - under 0.001 mV
     - transistors
   * - CE pin current, CE at VREF +- 0.5 V, DVDD absent
     - 10 nA
     - 0.47 nA at ff
     - transistors
   * - AVDD current 20 us after DVDD is lost while converting
     - 200 nA
     - 77.2 nA at tt
     - transistors
   * - CE current into the cell, the same moment
     - 10 nA
     - 0.043 nA at tt
     - transistors

Output zero
-----------

The result VOUT - VOUT_REF is zero at zero current but for the CDS
stage's residual offset and charge injection, because VOUT_REF comes from a
replica of the hold follower, a quarter of its width and current, with its
gate on VREF. The replica adds 12.5 uA to the AVDD current.

.. list-table::
   :header-rows: 1
   :widths: 45 15 25 15

   * - Figure
     - Limit
     - Value
     - Source
   * - zero of VOUT - VOUT_REF, readout at zero current with ripple, 0 and 85 C
     - none
     - 0.58 to 0.71 mV over the corners
     - transistors
   * - move of that zero from 0 to 85 C, referred to the input
     - 2 nA
     - 0.024 nA at tt, 0.0024 nA at ss, 0.066 nA at ff
     - transistors
   * - follower pair offset, 30 mismatch samples at tt
     - none
     - -2.54 to 3.02 mV
     - transistors
   * - follower pair offset move from 0 to 85 C
     - +-0.15 mV
     - under 0.00001 mV at every corner
     - transistors

Electrical characteristics
--------------------------

The README's Results section lists every row of the specification with its
limit, worst figure and corner, from the run named there. The figures below
add what the rows do not hold.

Conversion gain
---------------

VOUT falls by the conversion gain for each nA that leaves WE. The gain
follows the cap_cmim corner through Cint, and the trim-free accuracy rows
are judged against a best-fit line, so the gain below is a typical value,
not a limit.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - Cint (pF), model fit
     - (T/Cint)(Cin/Cf)G_sf (mV/nA), model
     - gain (mV/nA), model
     - gain (mV/nA), transistors
     - model against transistors
   * - tt
     - 8.138
     - 0.7735
     - 0.7595
     - 0.7609
     - 0.18%
   * - ss
     - 8.939
     - 0.7033
     - 0.6900
     - 0.6917
     - 0.24%
   * - ff
     - 7.342
     - 0.8583
     - 0.8423
     - 0.8437
     - 0.17%

The plot shows the held output and its error against each corner's
best-fit line over the nine currents of the linearity record (transistors).

.. image:: plots/transfer.png
   :width: 80%

The transistor gain in the table is the model bench's own conversion of +400 and
-400 nA on the readout (``make model``). The model's gain is 1.8% below
(T/Cint)(Cin/Cf)G_sf at tt. The group delay that S2 sees through the CDS
stage and the follower (57 ns) costs 1.15%, the charge that Cdl takes back
when WE steps at RST 0.62%, and the finite gain of both amplifiers 0.05%.

The specification's rows hold at 100 kHz. The conversion rate may be set
from 75.3 kHz (tt; 63.7 kHz at ss and 88.9 kHz at ff) to 125 kHz, the clock
being 32 times the rate. Below that range full scale ramps the integrator
past its over-range trip before RST closes, 26 ticks after it opened, and
above it the sequencer is not timed (model, and the flow's 4 MHz
constraint). The model refuses a rate outside the range. At 125 kHz the
wake-up is 20% shorter, and its first held outputs miss the wake-up row's
1 %FS at fast transistors with wcs passives (6.1 %FS at ff_wcs, 0.39 %FS
at ss, transistors, the ``wakeup`` deck with a 4 MHz clock run by hand on
the sources of commit 1fe7c9d).

Over-range current
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - trip from VREF, high and low (V)
     - current that reaches the trip by S2 (nA)
   * - tt
     - 0.663, 0.683
     - 719
   * - ss
     - 0.713, 0.735
     - 850
   * - ff
     - 0.623, 0.649
     - 610

The trip levels come from ``benches/overflow_dc.sp`` on the schematic and
the currents from the model (``make model``).

Accuracy over the electrode range
---------------------------------

The rows hold at Cdl = 1 nF. Each reset steps WE, and the step relaxes with
tau = Cdl (Rs + Z_int), so both the gain and the memory of the previous
conversion grow with Cdl.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Cdl
     - tau (us), model
     - gain at tt (mV/nA), model
     - memory at tt, model
     - channel error at tt, transistors
   * - 100 pF
     - 0.18
     - 0.7645
     - 0.00%
     - 0.18 %FS
   * - 1 nF
     - 1.78
     - 0.7595
     - 1.27%
     - see the row channel
   * - 10 nF
     - 17.8
     - 0.7552
     - 30.0%
     - 25.6 %FS

The channel errors at 100 pF and 10 nF are the electrode-range record of
``make records``, last run in the clean-clone CI run of commit aff21e5
(``doc/records.md``). The memory record on transistors read 2.20% at tt at
1 nF, so the model's memory is a lower bound. At 10 nF the channel does
not hold 0.5 %FS. Two integrators that take turns would keep WE
undisturbed through the reset.

Current and power
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Current
     - Corner
     - Source
   * - AVDD while converting, 3.3 V
     - 1.32 mA (4.4 mW)
     - tt
     - transistors, the channel record
   * - AVDD with PD asserted
     - 1.2 nA at tt, 0.3 nA at ss, 24.0 nA at ff
     - all
     - transistors, the power-down record
   * - DVDD with PD asserted, CLK running
     - at least 2,503 nA at tt, 2,199 nA at ss, 4,865 nA at ff
     - all
     - transistors, the sequencer as its synthesised kit cells; lower
       bounds, because the deck integrates with gear and steps of up to
       100 ns, which under-read the charge of the clock edges
   * - DVDD with PD asserted, CLK stopped
     - 26 nA at tt, 2.0 nA at ss, 1,265 nA at ff
     - all
     - the same run

PD resets the sequencer but does not stop CLK at its flip-flops, so most of
the DVDD current with PD asserted is the clock. Stopping CLK in power-down
leaves the leakage of the kit cells.

Noise
-----

The input-referred noise over 1 to 100 Hz is an estimate from .noise and
kT/C, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model folds the .noise density of the potentiostat
and the integrator, with the cell attached, through the CDS transfer
``|2 sin(pi f T)|^2`` at the conversion rate, and adds each switch's kT/C.
The estimate leaves out the noise of the bias generator, because the noise
bench feeds each block an ideal 10 uA current.
The table is the model's, fitted by the ``model`` bench of the clean-clone
CI run named in Sources, on the schematics with the integrator core as its
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - total (pA rms)
     - RE side
     - WE side
     - 1/f
   * - tt
     - 118.3
     - 107.8
     - 24.4
     - 32.2
   * - ss
     - 109.4
     - 98.7
     - 23.9
     - 31.0
   * - ff
     - 132.6
     - 121.7
     - 25.9
     - 34.8

The RE side (the control amplifier, the summing resistors and the two
buffers) dominates. The plot shows the current-noise density of each group
before CDS and folding, from the fitted parameters.

.. image:: plots/noise.png
   :width: 80%

Supply ripple
-------------

A 30 mVpp, 3.3 MHz square with 1 ns edges on AVDD, through 1 Ohm and 1 nH,
shifts the output at 100 nA by at most 1.11 nA (ff, ripple phase 0,
transistors). Each locked ripple phase runs four gated segments a sixteenth
of a period apart, so each corner is sampled at 16 phases. The model's
shift, 0.82 to 1.04 nA over the corners, takes only the ripple at RE and WE
through the cell and reads below the transistors.

.. image:: plots/ripple.png
   :width: 80%

Settling after a corner of the command
--------------------------------------

The conversion whose window holds a corner of the command, and the next one,
carry the cell's own response to the change of slope and are printed apart
as settling conversions. In the triangle record at tt they read up to
36 %FS, and in the channel record up to 46 %FS.
The second conversion after a corner holds the specification's accuracy.

Cyclic voltammetry on the model
-------------------------------

``make cv`` runs one whole cycle of E over +-0.5 V at 100 mV/s on the
Randles cell (Rs 1 kOhm, Cdl 1 nF, Rct 1 MOhm) with a reversible
surface-bound couple at E0 = 0 V whose peak is 250 nA, at 100 kHz, which is
2,000,000 conversions at tt. Each conversion is read back with the model's
own gain. The largest error against the cell's own current is 0.184 %FS
(0.92 nA), close to the model's worst ripple shift at tt of 0.93 nA. The
model's noise, drawn white from conversion to conversion and scaled to its
in-band estimate, is 2.66 nA rms a conversion and 120 pA rms in 1 to 100 Hz
in the record. The record is a model figure.

.. image:: plots/cv_record.png
   :width: 80%

Area
----

The integrator core is drawn and measures 267.4 um by 296.1 um
(79,189 um², ``signoff run signoff/indigo_integrator_core.toml``). The
sequencer, placed and routed by the ``flow`` bench of the CI run named in
Sources, holds 188 kit cells of 3,204 um² on an 18,148 um² die at 33%
utilisation (the flow's final report). The other blocks are not
drawn. Their devices (w times l of every MOS, cap_cmim and rppd in the
schematics) add up to 159,500 um², of which 144,000 um² are cap_cmim, most
of it the control amplifier's compensation. With the capacitors at 1.3
times their area and the rest at the 7 times that the drawn core shows,
they would take about 0.30 mm², so the macro would be about 0.4 mm². This
is an estimate, not a layout.

.. image:: indigo_integrator_core.png
   :width: 60%

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Run
   * - transistors
     - the clean-clone CI run of commit 5cf84be (``.ci/run``, ``signoff run
       signoff/indigo_redox.toml``), with the integrator core as its
       extracted layout and every other block as its schematic
   * - drawn core
     - ``signoff run signoff/indigo_integrator_core.toml`` in the same run
   * - model
     - the ``model`` bench of the same CI run, whose fits at each corner were
       collected by ``python -m indigo_redox.fit --collect`` into
       ``indigo_redox/model_parameters.json``, as ``make model`` does
   * - records
     - ``doc/records.md``, the records last run in the clean-clone CI run of
       commit aff21e5, before the supply monitor, the shifters' safe state
       and VOUT_REF, so ``make stale`` names them all; and the 1 ms ramp
       wake-up run by hand on the sources of commit a65f8aa
   * - plots
     - ``make plots`` (``python -m indigo_redox.plots``) on the CI run's
       ``build/signoff/indigo_redox`` and the parameter file, ``make cv``
       for the CV record and ``make plot`` for the layout
