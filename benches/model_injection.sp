model: charge injection of RST, park, AZ and SH with the cell at rest
* One frame from the reset state, the phases a tick apart as the sequencer
* places them, through the level shifters. E is zero, so every step is injection.

.param tick=312.5n t_rst=2u
.param t_park={t_rst+tick} t_s1={t_rst+8*tick} t_s2={t_rst+24*tick}

* supplies and bias
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd_wire 1
lavdd avdd_wire avdd 1n
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.25
rvref vref_source vref 1k
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u
ibias_sh ib_sh 0 10u

* phases, high until each one opens
vrst_in rst_in 0 pwl(0 {dvdd} {t_rst} {dvdd} {t_rst+1n} 0)
vpark_in park_in 0 pwl(0 {dvdd} {t_park} {dvdd} {t_park+1n} 0)
vaz_in az_in 0 pwl(0 {dvdd} {t_s1} {dvdd} {t_s1+1n} 0)
vsh_in sh_in 0 pwl(0 {dvdd} {t_s2} {dvdd} {t_s2+1n} 0)
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xsh_shifter dvdd avdd 0 sh_in sh shb indigo_level_shifter

* readout chain, cell at rest with ce on vref
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota
xhold avdd 0 cds_out vout sh shb ib_sh vref vout_ref indigo_sample_hold
cvout vout 0 5p
cvout_ref vout_ref 0 5p
xcell vref vref we randles_cell cdl=1n
.include benches/randles.sp

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(int_out) v(cds_out) v(vout)
tran 5n 12u 0 20n
meas tran int_rst_before find v(int_out) at=1.99u
meas tran int_park_before find v(int_out) at=2.3025u
meas tran int_s1_before find v(int_out) at=4.49u
meas tran cds_s1_before find v(cds_out) at=4.49u
meas tran cds_s1_after find v(cds_out) at=5u
meas tran cds_s2_before find v(cds_out) at=9.49u
meas tran vout_s1_before find v(vout) at=4.49u
meas tran vout_s2_before find v(vout) at=9.49u
meas tran vout_s2_after find v(vout) at=10u
let rst_step_v = int_park_before - int_rst_before
let park_step_v = int_s1_before - int_park_before
let az_step_v = cds_s1_after - cds_s1_before
let window_drift_v = cds_s2_before - cds_s1_after
let sh_step_v = vout_s2_after - vout_s2_before
let vout_reset_v = vout_s1_before
let vout_held_v = vout_s2_after
echo "rst_step_v = $&rst_step_v"
echo "park_step_v = $&park_step_v"
echo "az_step_v = $&az_step_v"
echo "window_drift_v = $&window_drift_v"
echo "sh_step_v = $&sh_step_v"
echo "vout_reset_v = $&vout_reset_v"
echo "vout_held_v = $&vout_held_v"
.endc
.end
