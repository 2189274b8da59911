Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below was shown with a failing case
and fixed in the plan. The figures in the failing cases come from the
reviewers' arithmetic on the plan, not from a simulation. A second reading of the plan added the cases C1 to C4.
The last column names the test or run that covers each one, or the entry of
``signoff/pending`` that stands for it while its part is not built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - WE settles through Rs as well as the loop (about 1.7 us, not 0.7 us),
       and closing RST dumped the integrator output node, with Cin on it, onto
       WE. About 3% of the previous sample came back in the next window.
     - serious
     - Cin is parked before RST closes, the reset lasts 1.9 us and S1 comes
       4.4 us after RST closes. The memory of the previous conversion is
       budgeted at 0.25% of it.
     - ``channel`` at every corner, with the Cdl current changing sign every
       four conversions (+250, -250, +500, -500 nA, then 0), ``memory``
       (L6) in ``make records``, whose row is open in ``signoff/pending``,
       and the ``model`` bench, which carries the WE time constant with Rs
       Cdl and holds the model's gain to the transistors' at every corner.
   * - R2
     - Samples judged against the WE pin charge already contain every error
       made at WE, so a 1% extra Cdl charge scored zero.
     - serious
     - Every held sample is judged against a measurement-only replica cell
       driven by V(VSRC) - V(VREF). The pin figure is printed beside it.
     - ``tests/test_measure.py``, a record with 1% of full scale of extra Cdl
       charge reads 1%. ``channel_typ``, ``channel`` and ``linearity`` print
       ``error_pct_fs`` (replica) and ``pin_error_pct_fs``.
   * - R3
     - Closing the loop steps the resting cell by the whole E, and the first
       held output after wake-up was not settled.
     - serious
     - Conversions start 64 ticks after LOOP, and VALID follows the second
       CDS pair.
     - ``wakeup`` at E = +0.5 V and -0.5 V at every corner, the slow-cold
       crossing being the ss corner itself.
   * - R4
     - VSRC and VREF were loaded through their 1 kOhm source impedance.
     - serious
     - VSRC is buffered on chip by a second RE buffer, R1 = R2 = 10 kOhm, and
       VREF drives gates only.
     - ``potentiostat_dc`` prints ``source_shift_mv`` (1 kOhm against
       10 kOhm sources) and runs the 30 fixed-seed mismatch samples.
   * - R5
     - Stepping VSRC pushes 250 pC through WE and clips every sample.
     - serious
     - Cell currents are made by VSRC slopes around a settled E.
     - ``channel``, ``linearity`` and ``ripple`` use slopes only. The
       measurement prints each conversion's error in the post log.
   * - R6
     - The ripple budget did not add up.
     - serious
     - Node limits of 42 uV peak at CE and RE and 31 uV at WE.
     - ``potentiostat_ripple`` prints the 3.3 MHz amplitude at CE and RE, and
       ``ripple`` runs the four phases at every corner.
   * - R7
     - The planted noise fault would not have been caught.
     - serious
     - The model-caught circuit fault is chosen from the model's prediction
       to exceed its limit by 20% at tt.
     - The planted fault ``summing_resistors_long`` (R1 and R2 ten times too
       long, 193 pA predicted at tt) on the ``model`` bench's noise row.
   * - R8
     - The noise budget left out the potentiostat's wideband noise through Cdl.
     - serious
     - The budget is written in terms of the cell-potential noise seen by Cdl.
     - The ``model`` bench at every corner, which prints the RE side, the WE
       side, the 1/f noise and each switch's kT/C apart.
   * - R9
     - The sequencer ignored AVDD, and VALID stayed high while the S&H tracked.
     - serious
     - BIAS_OK gates LOOP and clears the sequence, and VALID is high only
       while SH holds.
     - The sequencer testbench checks that VALID is never high while SH
       tracks, a late, a missing and a lost BIAS_OK, and CLK stopped in each
       phase. ``wakeup_ramp`` runs the 1 ms AVDD ramp with PD low at tt in
       ``make records``.
       VALID never rises before BIAS_OK, but the first VALID comes with AVDD
       at 2.5 V and its held output is far from the settled one, so the row
       ``wakeup_ramp_settling`` is open in ``signoff/pending``.
   * - R10
     - RST and AZ changed on both clock edges, so the window depended on the
       duty cycle.
     - moderate
     - A 3.2 MHz clock, 32 ticks, every event on a rising edge and every
       output a flop.
     - The sequencer testbench checks S2 - S1 at 50% and 30% duty and the
       non-overlap of SH and RST, and the planted fault ``sh_rst_overlap``
       must fail it. The measurement refuses any window that is not 16
       periods long.
   * - R11
     - With RST open the integrator has no DC operating point.
     - moderate
     - Decks at rst = 0 or az = 0 place a 1 GH inductor across Cint or Cf and
       print the amplifier output.
     - ``integrator_loop``, ``potentiostat_loop`` and ``cds_loop``.
   * - R12
     - The S&H follower was planned with an NMOS sink.
     - moderate
     - PMOS follower fed by a PMOS current source.
     - ``sample_hold_dc`` prints the gain and its flatness over the swing.
   * - R13
     - The CI run time was an estimate.
     - moderate
     - The long whole-channel records (ramp wake-up, step, memory,
       electrode range) run outside CI in ``make records``, and their last
       table is kept in ``doc/records.md``; benches save only what they
       measure.
     - The CI time is recorded in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Parking Cin on VREF returned about 1.2 pC through the 1 kOhm VREF
       source each conversion. VREF also sets WE and RE, so about 5% of the
       last conversion came back as Cdl charge inside the next window.
     - serious
     - Cin parks on the CDS output, which equals the CDS summing node while
       AZ is closed. Its charge returns through the CDS amplifier and never
       crosses the VREF pin.
     - ``channel``, whose level changes are current steps, gates the
       conversions after each step.
   * - C2
     - Four ripple phases a quarter period apart can read 0.7 of the worst
       shift, because phases 0.5 and 0.75 repeat 0 and 0.25.
     - serious
     - Each ripple run measures the shift at its phase and a quarter period
       later, and reports their root-sum-square.
     - Replaced after L5 by four gated segments in each run. ``ripple``
       prints ``shift_0_na`` to ``shift_3_na`` and their largest magnitude
       as ``shift_na``.
   * - C3
     - At a corner of the triangle the WE current lags the replica by the
       loop and WE time constants, about 6.5% of full scale in the next
       window.
     - serious
     - The first conversion after each corner of the command is a settling
       conversion. Its error is printed apart, and every other conversion is
       held to 0.5%.
     - ``channel_typ``, ``channel`` and ``linearity`` print
       ``settling_error_pct_fs``, and the datasheet gives the settling
       after a corner of the command.
   * - C4
     - Only LOOP waited for BIAS_OK, so VALID could rise with the loop open
       when AVDD came up after PD release.
     - serious
     - The count stops at tick 16 until the synchronised BIAS_OK is high, and
       every later step counts from LOOP.
     - The RTL does so, and the sequencer testbench runs a late, a missing
       and a lost BIAS_OK.

Review of the first landing
---------------------------

The first landing was read again as a designer reads it, with whole-channel
runs of cases that its benches did not hold. Each finding below names the
test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A command step charges Cdl faster than full scale, the integrator
       rails and WE follows the cell. A step of E across the range left the
       cell potential wrong by about 195 mV and VOUT frozen 20 to 60 us
       after the step.
     - serious
     - A window comparator on the integrator output (``indigo_overflow``)
       raises ``over``. The sequencer then returns the readout to its reset
       state until the next RST-opening tick after ``over`` has gone, holds
       SH and restarts the warm-up count. VALID still rises with a
       conversion whose over-range begins just before S2 (datasheet,
       Over-range and recovery).
     - Project rows ``step_cell_potential`` and ``step_held_output`` on the
       ``step`` bench at every corner in ``make records``,
       ``overflow_threshold_high`` and
       ``overflow_threshold_low`` on ``overflow_dc``, and the sequencer
       testbench's over-range cases. No case checks VALID for an over-range
       that begins just before S2.
   * - L2
     - R1 = R2 = 10 kOhm alone put 18.2 nV/rtHz on RE, and the landed RE
       side read 37 nV/rtHz, which scales to 165 to 220 pA.
     - serious
     - R1 = R2 = 7.5 kOhm, a larger Cc with more tail current in the control
       amplifier, and quieter buffers, in four recorded steps (design notes,
       Noise estimate).
     - The ``model`` bench prints the noise estimate at every corner with
       each term apart, and the row ``noise`` holds it. Its folding code has
       known-answer tests in ``tests/test_model.py``, and ``doc/noise_check.rst``
       records the seeded transient cross-check at tt.
   * - L3
     - The bias start-up was edge-triggered, so a slow AVDD ramp never
       started it.
     - serious
     - A start-up that feeds the multiplier while it senses no current, and
       turns off once current flows. The old start-up did start in every
       ramp that was run, so the failing case was not reproduced.
     - ``bias_startup`` with AVDD ramps of 1 us, 1 ms and 10 ms and PD low,
       at every corner (rows ``bias_startup_ramp_1us``, ``_1ms`` and
       ``_10ms``), and the planted fault ``bias_startup_open``.
   * - L4
     - The replica took its command from the pins, so charge kicked into
       VSRC and VREF moved the reference with it.
     - serious
     - The replica is driven from the VSRC and VREF sources. A second
       replica on the pins is kept for comparison only.
     - ``channel_typ``, ``channel``, ``linearity`` and ``ripple`` print the
       figure with each replica (``pins_replica_*``).
   * - L5
     - Four ripple phases and a root-sum-square could read 0.71 of the
       peak shift.
     - serious
     - Each of the four locked runs has four gated segments a sixteenth of
       a period apart, and ``ripple.shift_na`` is the largest magnitude.
     - ``ripple`` at every corner; ``tests/test_ripple_wakeup.py`` checks
       the largest magnitude in any order.
   * - L6
     - Every corner of the command fell 12.5 ns after an S2, so the
       conversion that carried the change was the excluded one, and the
       memory of the previous conversion was never measured.
     - serious
     - A bench whose current alternates between +500 and -500 nA
       conversion by conversion, and command corners away from the S2
       phase in every bench.
     - Project row ``memory`` on the ``memory`` bench at every corner in
       ``make records``; ``tests/test_memory_step.py`` checks the fit with
       known answers.
   * - L7
     - At Cdl = 10 nF the reset disturbance relaxes with Rs Cdl, so the gain
       moved by -24% and conversions carried tens of % FS of memory.
     - moderate
     - The accuracy over the electrode range is recorded.
     - Stretch row ``channel_electrode_range`` at 100 pF and 10 nF in
       ``make records``; 1 nF is the row ``channel``. The datasheet states
       the accuracy over the range.
   * - L8
     - The level shifter's own design corner was never run, and a shifter
       whose input was high kept its output high when DVDD was lost.
     - moderate
     - A weak pull-up, gated by DVDD, lifts a latch node when DVDD is lost.
       It first took both outputs low, which M2 below corrects to out low
       and outb high.
     - Rows ``level_shifter_delay``, ``level_shifter_swing`` and
       ``level_shifter_lost_out``, ``_lost_outb``, ``_ramp_out`` and
       ``_ramp_outb`` at AVDD 3.0 and 3.6 V at every corner, which holds the
       ss, 3.6 V, 1.08 V and 0 C crossing.
   * - L9
     - The wake-up bench shorted the double layer while PD was asserted,
       so a PD shorter than Rct Cdl was never run.
     - moderate
     - The same cure as L1.
     - The third case of the ``step`` bench wakes from an electrode left at
       -0.5 V by a 10 us PD into +0.5 V. ``wakeup`` keeps its rest case.

The lesser items of the same reading are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Test or run
   * - ``integrator_loop`` and ``cds_loop`` held CE with an ideal source
     - Both drive CE from the potentiostat with its loop closed at E = 0
   * - The integrator's A0 sweep stopped at 0.78 and 1.72 V
     - The ``model`` bench's gain deck reads the integrator's gain at 0.73 and
       1.77 V too, the swing at ff, and prints the lowest as
       ``integrator_swing_a0_db``
   * - ``potentiostat_loop`` took only the first falling 0 dB crossing
     - ``potentiostat_loop`` judges every unity crossing and prints their
       number
   * - The BIAS_OK margin was printed and held to nothing
     - Row ``bias_ok_margin`` on ``bias_startup`` at every corner

Review of the third landing
---------------------------

The third landing was read again with whole-channel runs of the states
around a conversion. M1, M7 and M8 concern the conversion timing, which
gapless integration changes, so their fixes are part of that work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - RST closes two ticks after S2, so the integrator ramps 26 ticks, not
       the 24 that the model used. At ff the full-scale excursion left 69 mV
       of margin to the over-range trip, with no mismatch run, and an
       over-range seen between S2 and RST restarted the warm-up for a clean
       conversion.
     - serious
     - Part of gapless integration, which changes the ramp and the
       over-range rule.
     - Gapless integration: the logic bench with over-range in the gap and
       in the ramp, ``overflow_dc`` with 30 mismatch samples and a margin
       row, and the model's ramp taken from the timing package.
   * - M2
     - A lost DVDD drove both level-shifter outputs low, which turned on
       the PMOS half of every transmission gate, kept CE driven and drew
       0.73 mA from AVDD.
     - serious
     - Each shifter drives out low and outb high when DVDD is absent, so
       every switch opens and CE is high impedance.
     - ``level_shifter`` rows on both outputs after a DVDD loss and after
       an AVDD ramp with DVDD absent, at every corner and AVDD 3.0 and
       3.6 V; the ss, 3.6 V, 0 C crossing in ``doc/crossings.rst``;
       ``dvdd_absent`` at every corner and ``dvdd_loss`` at tt.
   * - M3
     - VOUT at zero current is VREF plus the CDS offset plus a PMOS Vsg,
       which spreads by about 250 nA over the corners and drifts by 1 to
       2 mV/K.
     - serious
     - A VOUT_REF pin from a replica of the hold follower at the same
       current density, with its gate on the CDS reference. The result is
       VOUT - VOUT_REF in every bench and in the measurement.
     - Row ``zero_drift`` at every corner (the readout at zero current at
       0 and 85 C, at most 2 nA of input); ``sample_hold_dc`` prints the
       pair's offset and its drift, with 30 mismatch samples at tt.
   * - M4
     - Records run outside CI kept their figures in the docs after the
       circuit changed.
     - moderate
     - ``make records`` writes a digest of the sources of each record, and
       ``make check`` names every record whose sources have changed as
       stale beside the pending list.
     - ``tests/test_records.py`` edits a netlist in a copy and sees the
       record named stale.
   * - M5
     - With PD low through a 1 ms AVDD ramp the first VALID came at AVDD
       2.60 V, 25.4 %FS from the settled output, because BIAS_OK trips on
       three stacked Vgs.
     - serious
     - The supply monitor ``indigo_supply_monitor`` compares a divider of
       AVDD with VREF. The sequencer closes the loop only once its AVDD_OK
       and BIAS_OK are both high.
     - ``supply_monitor`` rows at every corner, with 30 mismatch samples
       and the crossings; ``wakeup_ramp`` with a 100 us ramp at tt in CI;
       the 1 ms and 10 ms ramps in ``make records``.
   * - M6
     - Windows that missed a level were dropped silently, so a row could
       pass with no full-scale conversion judged.
     - moderate
     - The measurement prints the windows judged and dropped with each
       reason, and fails when a level has none judged or the judged span is
       under 95% of full scale.
     - ``tests/test_measure.py``: a record with a level missing fails, and
       a record with dropped windows prints their count.
   * - M7
     - VALID rose a few ns before SH opened and about 100 ns before VOUT
       settled into 5 pF.
     - moderate
     - Part of gapless integration, whose timing moves VALID one tick after
       SH opens.
     - Gapless integration: the logic bench and the channel's VOUT at each
       VALID rise.
   * - M8
     - The model's memory and ripple terms read about half of the
       transistors' figures.
     - moderate
     - Part of gapless integration, which replaces both terms.
     - Gapless integration: the ``model`` bench prints each term beside the
       transistors' figure.
   * - M9
     - The datasheet's wake-up table gave ticks that the RTL does not use,
       the PD current at DVDD 1.08 V was never run, three model terms were
       wrong (sh_charge, the WE node capacitance, ktc_currents) and a
       testbench comment gave the wrong tick.
     - minor
     - Each was corrected. The wake-up table comes from the ticks that the
       logic bench prints.
     - ``powerdown`` at ss runs with DVDD at 1.08 V; unit tests for the
       three model terms in ``tests/test_model.py``; the logic bench.

Review of gapless integration
-----------------------------

The plan for gapless integration was read before its design. G4 and G6
concern the safe states and the sequencer's hold, which this landing
builds; the others belong to gapless integration and name it as their
place.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Parking Cin on VREF puts 0.84 pC a conversion through the pin's
       1 kOhm, and the integrator carries it to WE, 7 to 9% FS of memory.
     - serious
     - Only gates load VREF. The idle array is emptied across its plates,
       Cin parks on the CDS output and an on-chip VREF follower takes any
       other switched charge.
     - Gapless integration: memory at every corner with 1 kOhm on VREF,
       and the VREF pin current over a conversion.
   * - G2
     - The output node's charge shares into WE through the incoming array
       and returns with 1.7 us, 0.5 to 2% of memory.
     - serious
     - A three-step changeover from a local non-overlap driver.
     - Gapless integration: memory at every corner and a transient of the
       changeover's WE excursion and charge through Rs.
   * - G3
     - Two ticks of auto-zero left 2.2% of the CDS kick at S1.
     - serious
     - S1 at tick 4 and a 28-tick window.
     - Gapless integration: ``cds_loop`` settling from the full-scale kick
       within the AZ time at every corner, and the memory row.
   * - G4
     - BIAS_OK and AVDD_OK held the PD state while BIAS_EN was itself a
       sequencer step, so the bias never started.
     - serious
     - BIAS_EN rises at tick 2 whatever the inputs. The loop closes only
       once both flags are high, and a fall of either returns the sequence
       to its wait with the bias on.
     - Logic bench cases with BIAS_OK late, AVDD_OK late and each falling
       while converting, checked tick by tick; ``wakeup`` at every corner
       and ``wakeup_ramp`` at tt.
   * - G5
     - An over-range after S2 was ignored for ever in the gapless timing,
       and VALID rose on a railed sample.
     - serious
     - An over-range is ignored only during the changeover.
     - Gapless integration: ``step`` with the command step at tick 0.5 and
       at tick 31, and a logic bench case.
   * - G6
     - With out low on every shifter, an active-high PD through a shifter
       reads as released, so about 1.2 mA flows with DVDD absent.
     - moderate
     - Every shifted signal is an active-high enable, so out low is off,
       the bias and the supply monitor included.
     - ``dvdd_absent`` at every corner, AVDD current against the 200 nA
       limit with ff, 3.6 V and 85 C among them.
   * - G7
     - The block table summed to 1.235 mA, not 1.21 mA.
     - minor
     - The budget was restated from the table.
     - Gapless integration: the ``active_current`` row.
   * - G8
     - The gap-noise weight was a fifth where a third to a half is right.
     - minor
     - The model computes the weight from the simulated spectrum.
     - Gapless integration: the model's noise against the ``.noise``
       estimate.

Whole-channel runs at the crossings
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ff with wcs passives, 3.6 V and 85 C, Cdl still charged at the
       first RST opening.
     - serious
     - One-unit bias filter in the control amplifier, conversions 64 ticks
       after LOOP.
     - The wake-up rows of ``signoff/indigo_redox_crossings.toml``.
