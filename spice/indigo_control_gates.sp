.include build/gates/indigo_seq_gates.sp

.subckt indigo_control avdd dvdd vss clk pd valid loop_d rst_d park_d az_d sh_d
+ ib_ctrl ib_re ib_vsrc ib_int ib_cds ib_sh bias_en bias_enb over vref

* clock entry
xclock_buffer clk_buf clk dvdd vss sg13g2_buf_4

* sequencer as kit cells, its synthesised netlist
xsequencer clk_buf pd bias_ok avdd_ok over seq_bias_en seq_loop seq_rst seq_park seq_az seq_sh seq_valid
+ dvdd vss indigo_seq_gates

* sequencer outputs through kit buffers
xvalid_buffer valid seq_valid dvdd vss sg13g2_buf_2
xsh_buffer sh_d seq_sh dvdd vss sg13g2_buf_1
xaz_buffer az_d seq_az dvdd vss sg13g2_buf_1
xpark_buffer park_d seq_park dvdd vss sg13g2_buf_1
xrst_buffer rst_d seq_rst dvdd vss sg13g2_buf_1
xloop_buffer loop_d seq_loop dvdd vss sg13g2_buf_1
xbias_en_buffer bias_en_d seq_bias_en dvdd vss sg13g2_buf_1

* bias
xbias_shifter dvdd avdd vss bias_en_d bias_en bias_enb indigo_level_shifter
xbias avdd vss dvdd bias_en bias_enb ib_ctrl ib_re ib_vsrc ib_int ib_cds ib_sh bias_ok indigo_bias
xmonitor avdd vss dvdd vref bias_en bias_enb avdd_ok indigo_supply_monitor

* estimated wire loads
xw_ib_ctrl ib_ctrl vss cparasitic c=80f
xw_ib_re ib_re vss cparasitic c=80f
xw_ib_vsrc ib_vsrc vss cparasitic c=80f
xw_ib_int ib_int vss cparasitic c=80f
xw_ib_cds ib_cds vss cparasitic c=80f
xw_ib_sh ib_sh vss cparasitic c=80f
xw_clk clk_buf vss cparasitic c=30f
xw_bias_ok bias_ok vss cparasitic c=30f
xw_avdd_ok avdd_ok vss cparasitic c=30f
.ends indigo_control
