* potentiostat, integrating integrator and cell
* The deck that includes this defines the noise sources vn_vref, vn_vsrc, vn_re,
* vn_we and vn_rs.
.include spice/indigo_potentiostat.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r avdd 1n
vdvdd dvdd 0 {dvdd}

* references through their source impedance, with their 4kTR sources
vvref vref_source 0 1.25
rvref vref_noisy vref 1k
vvsrc vsrc_source 0 1.25
rvsrc vsrc_noisy vsrc 1k

* bias currents
ibias_ctrl ib_ctrl 0 10u
ibias_re ib_re 0 10u
ibias_vsrc ib_vsrc 0 10u
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u

* potentiostat with the loop closed
vloop loop_in 0 {dvdd}
xpotentiostat avdd 0 dvdd vref_control vsrc re ce loop_in ib_ctrl ib_re ib_vsrc indigo_potentiostat

* randles cell with the thermal noise of Rs
rjoin ce re 1m
rs ce rs_noisy 1k
cdl double_layer we 1n
rct double_layer we 1meg

* integrator integrating, cin on int_fb
vrst_in rst_in 0 0
vpark_in park_in 0 0
vaz_in az_in 0 {dvdd}
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xcore avdd 0 vref_integrator we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core

* 1 MH, because ngspice takes no first time step with more, and its resonance
* with Cint near 56 Hz only tilts the record slowly
lint we int_out 1meg

* cds stage, in auto-zero
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota
