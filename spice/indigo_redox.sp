.subckt indigo_redox avdd dvdd vss ce re we vsrc vref vout clk pd valid vout_ref

xcontrol avdd dvdd vss clk pd valid loop_d rst_d park_d az_d sh_d
+ ib_ctrl ib_re ib_vsrc ib_int ib_cds ib_sh bias_en bias_enb over vref indigo_control
xpotentiostat avdd vss dvdd vref vsrc re ce loop_d ib_ctrl ib_re ib_vsrc indigo_potentiostat
xreadout avdd vss dvdd vref we vout rst_d park_d az_d sh_d ib_int ib_cds ib_sh
+ bias_en bias_enb over vout_ref indigo_readout

* estimated wire loads on the pins
xw_vref vref vss cparasitic c=150f
xw_we we vss cparasitic c=100f
xw_vout vout vss cparasitic c=60f
xw_vout_ref vout_ref vss cparasitic c=60f
.ends indigo_redox
