rppd thermal noise and the cmim unit at the corner

* a 10 kohm rppd resistor fed by a test current
itest 0 resistor dc 0 ac 1
xr resistor 0 0 rppd w=4u l=148u b=0

* one 0.5 pF unit of the integrator arrays
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=18.26u l=18.26u

.control
set num_threads=1
ac lin 2 10k 100k
let rppd_ohm = mean(abs(v(resistor)))
echo "rppd_ohm = $&rppd_ohm"
let cmim_unit_f = mean(abs(i(vunit))/(2*pi*frequency))
echo "cmim_unit_f = $&cmim_unit_f"

noise v(resistor) itest lin 2 10k 100k
setplot noise1
let rppd_noise_v = mean(onoise_spectrum)
echo "rppd_noise_v = $&rppd_noise_v"
.endc
.end
