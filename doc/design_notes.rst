Design notes
============

Each entry records a failure met while designing, with its cause and the fix.
Every figure here comes from a ``signoff sim`` or plain ngspice run on the
schematic during design, at tt unless a corner is named, and none from the
model. The entries under Integrator core layout name the extracted layout
where their figures come from it.

Sequencer under d_cosim
-----------------------

Every clock edge counted twice.
   The first whole-channel run converted every 16 periods instead of 32. The
   input bridge had separate low and high thresholds, so each edge passed
   through the unknown state, and Verilog counts both 0 to x and x to 1 as
   rising edges. The bridge now has one threshold at half of DVDD.

The port vectors of d_cosim are listed most significant bit first.
   With the sequencer's inputs packed as ``{bias_ok, pd, clk}``, the instance
   must list ``[bias_ok pd clk]``. Listed the other way round, the clock drove
   ``bias_ok`` and no output ever moved.

Integrator core
---------------

Cascode bias wired to the wrong node.
   The 10 uA feed entered the middle node of both cascode bias stacks, and the
   operating point latched at the rails. The feed now enters the diode drain.

Integrator open-loop gain only about 80 dB.
   The top PMOS sources were in triode, the NMOS sinks sat at the edge of
   saturation, and the hv NMOS has an intrinsic gain of only about 100 at low
   drain voltage. The input pair was cascoded, the sources and sinks made
   longer and the output branch cut to 34 uA, which gave 96 to 101 dB. A 5 uA
   gain-boost amplifier that holds the output sink's drain at the replica
   level then gave 106.8 dB at ss.

CDS amplifier gain only about 64 dB.
   Body effect raised the PMOS pair's threshold to about 1.0 V, and the sinks
   were in triode. The pair now sits in its own well tied to the tail, and the
   sinks are wider and longer, which gives at least 85.5 dB.

CDS amplifier oscillated at 73 MHz while AZ was closed.
   The first whole-channel run showed 480 mV peak to peak at the CDS summing
   node and output, coupled into WE and CE. The amplifier took its dominant
   pole from the 2 pF hold capacitor, which the stand-alone loop bench always
   had connected. In the macro the hold switch is open while AZ is closed, so
   only about 0.3 pF of wiring loaded the output, and the loop crossed unity
   near 90 MHz, above the mirror and fold poles. The amplifier now carries
   4 pF of its own output capacitance and a shorter mirror load. The loop
   bench now runs the macro's own switch states, with the level shifters and
   the sample-and-hold, and the old design reads 2 degrees in it.

Potentiostat
------------

RE buffer in positive feedback.
   The input pair's gates were swapped. They were exchanged.

Control loop crossed at 22 kHz.
   The control amplifier's input pair ran in strong inversion at 35 uS. The
   pair was widened and its tail raised to 30 uA.

Control amplifier offset of 1.4 mV at ff.
   Its NMOS load ran out of headroom under the output stage's gate, which put
   2.8 mV into E. Wider loads with source resistors brought it to 0.14 mV.

CE ripple of 380 to 420 uV.
   The output current source's gate did not follow AVDD, and the summing-node
   switches coupled ripple through their gates and wells. Source degeneration,
   RC filters to AVDD and NMOS-only switches with filtered gates brought it to
   4 to 12 uV.

Filtered well broke the operating point.
   The CE switch's PMOS well on a 500 kOhm filtered node left no DC solution.
   The well went back to AVDD and the PMOS was made smaller.

Amplifier railed when the loop closed.
   The follower branch opened at once while the RE branch closed slowly. The
   follower switch now has the same RC filter on its gate.

RE buffer phase margin fell to 54 degrees.
   It followed the larger pair and load. A 6 pF Miller capacitor with a
   3 kOhm nulling resistor restored it.

Integrator core layout
----------------------

LVS refused the schematic's wire loads.
   The first ``signoff run signoff/indigo_integrator_core.toml --only lvs``
   failed before any compare, because the five ``cparasitic`` wire loads are
   ideal elements that cannot be drawn. They were removed once the layout
   matched, and the extracted core now carries its own wiring, 2,720 fF in
   the pex check of the core's configuration.

The core's phase-margin row was held to the schematic.
   The loop bench closes the CDS loop through ``indigo_cds_ota``, which was
   listed in the core's configuration without a layout, so signoff failed
   the row with "indigo_cds_ota has no layout yet; met on the schematic"
   although the core itself was extracted. The CDS amplifier is only the
   bench's load and is not drawn, so the bench now includes its schematic
   and the configuration lists the core alone. The figure did not change
   (105.4 deg at tt, Cdl 100 pF, in reset, extracted core).

The linearity bench found no sequencer.
   The first ``signoff sim`` of linearity on the extracted core voided its
   run because ``build/rtl/indigo_seq.vvp`` had not been compiled in the
   fresh worktree. ``make pex-sim`` now depends on ``make build``.

Bias, level shifter and sample-and-hold
---------------------------------------

Level shifter drew 20 to 70 uA with DVDD absent.
   Both pull-downs were off, so the latch's low node floated up on leakage
   and the output inverter conducted. Long-NMOS keepers hold the latch, and a
   small capacitor preset makes the output come up low.

Beta-multiplier current spread of 0.82 to 1.33.
   The resistor corner and temperature pushed the current the same way. The
   outputs now mirror a Vgs/R current from a weak-inversion NMOS biased by the
   multiplier, which holds within 1.2% over the corners.

A resistor across the gate node gave several operating points.
   It was removed.

BIAS_OK high with AVDD absent.
   It also rose at 0.7 V during slow ramps. It now has two DVDD stages, must
   pass an absolute level of three stacked Vgs, then latches, and a capacitor
   holds the sense node at AVDD during ramps.

The start-up circuit was not needed.
   Leakage started the multiplier at ff in about 300 us, so the planted
   start-up fault would not have shown. A 0.6 uA pull-up on the mirror gate
   and a bleed that is on only before start-up keep it fully off without the
   start-up device.

Sample-and-hold flatness of 0.076% at ss.
   The 80 um follower left its current source little headroom at the top of
   the swing. A 120 um follower gives 0.047%.

Benches
-------

Whole-channel runs were four times slower than needed.
   ngspice lowers the truncation tolerance to 1 for every circuit that holds
   an XSPICE device, and the sequencer's bridges are such devices. The
   channel took 2,100 time points for each microsecond. The whole-channel
   decks now ``set xtrtol=7``, the ngspice default for analog circuits, and
   take about 500.

The operating point with PD high did not converge at ff.
   With the bias off, most internal nodes float, and gmin and source
   stepping both failed. The whole-channel decks now ramp AVDD, DVDD, VREF
   and VSRC from zero over 0.5 us, so the operating point is the unpowered
   circuit.

The power-down current read 556 nA at ff.
   The figure was taken 20 us after power-up, while nodes left floating by
   the bias were still charging through leakage. It read 105 nA at 90 us and
   53 nA at 190 us. The bench now averages from 100 us to 120 us, which
   still reads high by the remaining charging current.

An ngspice ``let`` with ``>`` wrote to a file.
   Inside a control command, ``>`` redirects the output. The bench uses
   ``gt``, and computes times with vector operations so that no failed
   measure voids the run.

Tightening abstol broke the S&H operating point.
   ``abstol=1e-15`` failed on the 1 nH supply branch. Only reltol and vntol
   are tightened, and only for the DC sweep.

d_cosim cannot run a second analysis.
   The wake-up deck ran E = +0.5 V and -0.5 V as two transients with
   ``reset`` between them, and the second one hung with no co-simulator
   ports. Both wake-ups now share one transient, with PD asserted between
   them.

The second wake-up started from a charged electrode.
   After the first wake-up the double layer held +0.5 V, and 10 us of PD is
   far shorter than Rct Cdl, so the second wake-up stepped the cell by 1 V
   and its first held output read 2.4% to 2.7% of full scale. The bench now
   shorts the double layer while PD is asserted, so both wake-ups start from
   rest as the specification's wake-up does.

The linearity row read no figure in the first CI run.
   The measurement printed the readout's error as ``error_pct_fs``, the
   channel's name, while the row reads ``inl_pct_fs``. The linearity command
   now prints its own figure, and a test checks the name.

Indexing a one-point AC result voided the run.
   Reading a single-point vector with ``[0]`` is an ngspice error, and signoff
   voids a run with any error. The loop benches read the value without an
   index.
