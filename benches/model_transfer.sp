model: transfer from the integrator output to vout, cds amplifying and s&h tracking
* A ramp on int_out reaches vout late by the low-frequency group delay of the
* cds stage and the follower, which shortens the window at S2 alone.

* supplies and bias
vavdd avdd 0 {vdd}
vvref vref 0 1.25
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u
ibias_sh ib_sh 0 10u

* switch states
vrst rst 0 0
vrstb rstb 0 {vdd}
vpark park 0 0
vparkb parkb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0

* int_out driven, we held
vwe we 0 1.25
vint int_out 0 dc 1.25 ac 1
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core

* Cf alone has no dc path with az open, so the inductor gives the reset operating point.
lhold x cds_out 1e9
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota
xhold avdd 0 cds_out vout sh shb ib_sh vref vout_ref indigo_sample_hold
cvout vout 0 5p
cvout_ref vout_ref 0 5p

.options rshunt=1e12
.control
set num_threads=1
op
let cds_out_v = v(cds_out)
let vout_v = v(vout)
echo "cds_out_v = $&cds_out_v"
echo "vout_v = $&vout_v"

* one point, read without an index
ac lin 1 10k 10k
let h = v(vout)/v(int_out)
let transfer = abs(h)
let delay = -cph(-h)/(2*pi*10k)
let cds_delay = -cph(-v(cds_out))/(2*pi*10k)
echo "transfer = $&transfer"
echo "delay_s = $&delay"
echo "cds_delay_s = $&cds_delay"
.endc
.end
