potentiostat cell potential error at dc
.include spice/indigo_potentiostat.sp
.include benches/randles.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r avdd 1n
vdvdd dvdd 0 {dvdd}

* references through their source impedance
vvref vref_source 0 1.25
rvref vref_source vref 1k
vvsrc vsrc_source 0 1.25
rvsrc vsrc_source vsrc 1k

* bias currents
ibias_ctrl ib_ctrl 0 10u
ibias_re ib_re 0 10u
ibias_vsrc ib_vsrc 0 10u
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u

* potentiostat with the loop closed
vloop loop_in 0 {dvdd}
xpotentiostat avdd 0 dvdd vref vsrc re ce loop_in ib_ctrl ib_re ib_vsrc indigo_potentiostat

xcell ce re we randles_cell cdl=1n

* integrator in reset, cin parked
vrst_in rst_in 0 {dvdd}
vpark_in park_in 0 {dvdd}
vaz_in az_in 0 {dvdd}
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core

* cds stage, in auto-zero
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota

* The extracted core's operating point failed at ss, so WE and the integrator output
* start at VREF and every node has a 1 Tohm shunt, 1 pA a volt.
.nodeset v(we)=1.25 v(int_out)=1.25
.options rshunt=1e12

.control
set num_threads=1
save v(we) v(re) v(vsrc_source) v(vref_source)

* 1 kohm sources
dc vvsrc 0.75 1.75 0.05
let cell_e = v(we) - v(re)
let error = cell_e - (v(vsrc_source) - v(vref_source))
let error_abs = abs(error)
let error_mv = 1000*vecmax(error_abs)
echo "error_mv = $&error_mv"

* 10 kohm sources
alter rvref 10k
alter rvsrc 10k
dc vvsrc 0.75 1.75 0.05
let shift = (v(we) - v(re)) - dc1.cell_e
let shift_abs = abs(shift)
let source_shift_mv = 1000*vecmax(shift_abs)
echo "source_shift_mv = $&source_shift_mv"
.endc
.end
