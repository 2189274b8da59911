model: impedance at we, integrating and in reset
* At 100 kHz the ota is far above its dominant pole and far below its unity
* gain, so each impedance is near resistive: C_out/(gm Cint) while integrating,
* about 1/gm in reset. Their difference is the virtual-ground step per ampere
* when RST opens.

.param rst=0

* supplies and bias
vavdd avdd 0 {vdd}
vvref vref 0 1.25
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u

* switch states, cin on int_out, cds stage in auto-zero
vrst rst 0 {rst*vdd}
vrstb rstb 0 {(1-rst)*vdd}
vpark park 0 0
vparkb parkb 0 {vdd}
vaz az 0 {vdd}
vazb azb 0 0

* test current into we
iwe 0 we dc 0 ac 1
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota

* holds the reset operating point while integrating, 6e14 ohm at 100 kHz
lhold we int_out 1e9

.options rshunt=1e12
.control
set num_threads=1
ac lin 1 100k 100k
let z_integrating = real(v(we))
echo "we_ohm_integrating = $&z_integrating"

alterparam rst=1
reset
ac lin 1 100k 100k
let z_reset = real(v(we))
echo "we_ohm_reset = $&z_reset"
.endc
.end
