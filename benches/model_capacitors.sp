model: integrator core capacitances, switches as while integrating
* Each node in turn carries 1 V of ac while every other pin is an ac ground, so
* the current into a pin's source is j w times its capacitance to the driven node.
* The ota has no bias, so its devices load the nodes as they do when off.

.param drive_int=0 drive_x=0 drive_cds=0 drive_we=0

* supplies and switch states
vavdd avdd 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vpark park 0 0
vparkb parkb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
vib ib 0 {vdd}

* pins held at their operating levels
vwe we 0 dc 1.25 ac {drive_we}
vint int 0 dc 1.25 ac {drive_int}
vx x 0 dc 1.25 ac {drive_x}
vcds cds_out 0 dc 1.25 ac {drive_cds}
vvref vref 0 1.25

xcore avdd 0 vref we int int x cds_out rst rstb park parkb az azb ib indigo_integrator_core

.options rshunt=1e12
.control
set num_threads=1
let omega = 2*pi*1e6

alterparam drive_int=1
reset
ac lin 1 1meg 1meg
let cint_f = abs(imag(i(vwe)))/omega
let cin_f = abs(imag(i(vx)))/omega
let c_int_total_f = abs(imag(i(vint)))/omega
echo "cint_f = $&cint_f"
echo "cin_f = $&cin_f"
echo "int_total_f = $&c_int_total_f"

alterparam drive_int=0
alterparam drive_cds=1
reset
ac lin 1 1meg 1meg
let cf_f = abs(imag(i(vx)))/omega
echo "cf_f = $&cf_f"

alterparam drive_cds=0
alterparam drive_x=1
reset
ac lin 1 1meg 1meg
let x_total_f = abs(imag(i(vx)))/omega
echo "x_total_f = $&x_total_f"

alterparam drive_x=0
alterparam drive_we=1
reset
ac lin 1 1meg 1meg
let we_total_f = abs(imag(i(vwe)))/omega
echo "we_total_f = $&we_total_f"
.endc
.end
