transfer from the injected noise sources to int_out
.include benches/noise_check_circuit.sp

* quiet sources
* The potentiostat's noise enters at the + input of the control amplifier,
* where its own pair's noise sits, and the integrator's at its vref gate.
vn_vref vref_source vref_noisy 0
vn_vsrc vsrc_source vsrc_noisy 0
vn_re vref vref_control dc 0 ac 1
vn_we vref vref_integrator dc 0 ac 1
vn_rs rs_noisy double_layer 0

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op

* potentiostat side
noise v(int_out) vn_re dec 20 100 10meg 1
setplot noise1
write sizing_re.raw

* integrator side
noise v(int_out) vn_we dec 20 100 10meg 1
setplot noise3
write sizing_we.raw
.endc
.end
