Crossing runs
=============

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on the schematic, with ``signoff sim`` and a
copy of the configuration that adds these corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - AVDD
     - Temperature
     - Passives
     - DVDD
   * - cold_slow
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - 1.08 V
   * - hot_fast_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.08 V
   * - cold_fast_high
     - ff
     - 3.6 V
     - 0 C
     - bcs
     - 1.32 V
   * - hot_slow_low
     - ss
     - 3.0 V
     - 85 C
     - wcs
     - 1.08 V
   * - passives_mixed_a
     - ss
     - 3.0 V
     - 0 C
     - bcs
     - 1.08 V
   * - passives_mixed_b
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V

Every figure met its limit. Phase margins are the worst over the conditions
run (Cdl of 100 pF and 10 nF, rst of 0 and 1, az of 0 and 1). The Cdl = 1 nF
conditions and the mismatch samples were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - cold_slow
     - hot_fast_low
     - cold_fast_high
     - hot_slow_low
     - mixed_a
     - mixed_b
   * - bias_startup t_start_us
     - 10
     - 0.078
     - 0.076
     - 0.065
     - 0.090
     - 0.068
     - 0.082
   * - sample_hold_dc sh_gain
     - 0.97 min
     - 0.9986
     - 0.9986
     - 0.9989
     - 0.9985
     - 0.9986
     - 0.9988
   * - sample_hold_dc sh_flatness_pct
     - 0.1
     - 0.047
     - 0.022
     - 0.0022
     - 0.044
     - 0.047
     - 0.0040
   * - re_buffer_loop pm_deg
     - 50 min
     - 79.1
     - 68.6
     - 71.3
     - 75.1
     - 70.5
     - 76.2
   * - potentiostat_dc error_mv
     - 15
     - 0.45
     - 0.49
     - 0.37
     - 0.64
     - 0.70
     - 0.60
   * - potentiostat_loop pm_deg
     - 50 min
     - 84.7
     - 82.4
     - 83.0
     - 84.0
     - 82.6
     - 84.4
   * - integrator_loop pm_deg
     - 50 min
     - 104.3
     - 125.6
     - 100.8
     - 124.6
     - 106.9
     - 123.2
   * - cds_loop pm_deg, az = 0 / 1
     - 50 min
     - 89.8 / 72.5
     - 88.1 / 69.6
     - 86.3 / 68.3
     - 90.9 / 73.5
     - 88.3 / 69.1
     - 88.5 / 73.0
   * - potentiostat_ripple ce_ripple_uv
     - 42
     - 4.1
     - 13.6
     - 9.7
     - 9.7
     - 10.0
     - 8.3
   * - potentiostat_ripple we_ripple_uv
     - 31
     - 19.4
     - 22.0
     - 17.0
     - 22.4
     - 19.4
     - 17.9
   * - supply_monitor trip_rise_v
     - 2.75 to 2.95
     - 2.861
     - 2.860
     - 2.861
     - 2.860
     - 2.861
     - 2.862
   * - supply_monitor hysteresis_mv
     - 50 min
     - 90.4
     - 89.8
     - 92.0
     - 89.6
     - 89.2
     - 92.5
   * - supply_monitor current_ua
     - 10
     - 2.08
     - 2.41
     - 3.29
     - 1.98
     - 2.45
     - 2.64
   * - supply_monitor off_current_na
     - 10
     - 0.071
     - 0.043
     - 0.0064
     - 0.0090
     - 0.071
     - 0.059
   * - supply_monitor ready_us
     - 3
     - 0.50
     - 0.50
     - 0.22
     - 0.58
     - 0.47
     - 0.27
   * - supply_monitor early_ok_v
     - 0.1
     - 2.7e-5
     - 2.3e-5
     - 1.7e-5
     - 2.6e-5
     - 3.0e-5
     - 1.9e-5

The supply monitor rows were run with the monitor as it stands, without the
mismatch samples. Its falling trips at the crossings, in the order of the
table, were 2.7702, 2.7698, 2.7694, 2.7706, 2.7713 and 2.7690 V.

The level shifter's own design crossing (ss, AVDD 3.6 V, 0 C, wcs passives,
DVDD 1.08 V) is the ss corner of the ``level_shifter`` rows at vdd = 3.6.
The figures below are that run (``signoff sim signoff/indigo_redox.toml
level_shifter --corner ss``, schematic) of the shifter with its DVDD-loss
detector.

.. list-table::
   :header-rows: 1

   * - level_shifter figure
     - Limit
     - ss, 3.6 V, 0 C, 1.08 V
   * - delay_ns, slowest edge into 50 fF (out falling)
     - 3
     - 2.324
   * - swing_pct
     - 99 min
     - 100
   * - lost_out_mv, out after DVDD is lost, either input state
     - 300
     - 0.0
   * - lost_outb_drop_mv, AVDD less outb after DVDD is lost
     - 300
     - 0.0
   * - ramp_out_mv, out after AVDD ramps with DVDD absent
     - 300
     - 0.0087
   * - ramp_outb_drop_mv, AVDD less outb after that ramp
     - 300
     - 0.306
   * - t_safe_us, DVDD loss to every output within 10% of its safe rail
     - reported
     - 0.366
   * - static_na, two shifters with DVDD present, one in each state
     - reported
     - 0.069

The cds_loop row was run again after the CDS amplifier gained its own
output capacitance, with the bench that holds the macro's switch states. The
other rows were run before that change, which touched only the CDS amplifier.

The whole-channel benches (channel, channel_typ, linearity, ripple, wakeup,
powerdown, dvdd_absent, dvdd_loss, wakeup_ramp, zero_drift) were not run at
the crossings above. The wake-up runs in CI at one more crossing, ff_wcs
(ff, AVDD 3.6 V, 85 C, wcs passives, DVDD 1.32 V), where the bias current is
lowest, from the configuration ``signoff/indigo_redox_crossings.toml``. Its
rows hold the wake-up row's limits with the first wake-up at E = +0.5, -0.1
and -0.5 V, each followed by a second one at the far end of the range.
