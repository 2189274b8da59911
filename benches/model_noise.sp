potentiostat and integrator noise at int_out, integrating, with the cell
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
vvsrc vsrc_source 0 dc 1.25 ac 1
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

* integrator integrating, cin on int_fb
vrst_in rst_in 0 0
vpark_in park_in 0 0
vaz_in az_in 0 {dvdd}
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core

* The inductor only carries the operating point. At 1e15 H its resonance with
* Cint lies near 2 mHz, so it leaves the 1 Hz to 100 Hz band alone, where the
* 1 GH of the loop benches would resonate at 1.8 Hz.
lint we int_out 1e15

* cds stage, in auto-zero
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota

* With the extracted core the operating point at ss turned to nan in every
* stepping method. A 1 Tohm shunt on each node lets it converge, and its
* current noise at WE is some five orders below the row.
.options rshunt=1e12

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
let int_out_mv = (v(int_out) - 1.25)*1000
echo "int_out_offset_mv = $&int_out_mv"

* The last argument makes ngspice keep every generator of every device.
noise v(int_out) vvsrc dec 20 1 1g 1
setplot noise1
write model_noise.raw
.endc
.end
