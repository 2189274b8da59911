.subckt indigo_readout avdd vss dvdd vref we vout rst_in park_in az_in sh_in ib_int ib_cds ib_sh
+ bias_en bias_enb over vout_ref

* switch drives beside the core
xrst_shifter dvdd avdd vss rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd vss park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd vss az_in az azb indigo_level_shifter
xsh_shifter dvdd avdd vss sh_in sh shb indigo_level_shifter

xcore avdd vss vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core
xcds avdd vss vref x cds_out ib_cds indigo_cds_ota
xhold avdd vss cds_out vout sh shb ib_sh vref vout_ref indigo_sample_hold
xoverflow avdd vss dvdd vref int_out ib_int bias_en bias_enb over indigo_overflow

* estimated wire loads
xw_cds_out cds_out vss cparasitic c=30f
xw_rst rst vss cparasitic c=20f
xw_rstb rstb vss cparasitic c=20f
xw_park park vss cparasitic c=20f
xw_parkb parkb vss cparasitic c=20f
xw_az az vss cparasitic c=20f
xw_azb azb vss cparasitic c=20f
xw_sh sh vss cparasitic c=20f
xw_shb shb vss cparasitic c=20f
xw_over over vss cparasitic c=30f
.ends indigo_readout
