seeded transient noise at int_out, integrating
.include noise_check_sources.sp
.include benches/noise_check_circuit.sp

* Gear integration collapsed the time step on the noise sources, so this deck
* keeps the default trapezoidal method.
.options reltol=1e-4
.control
set num_threads=1
set filetype=ascii
save v(int_out)
tran 10n 1.05m 0 50n
write noise_check.raw v(int_out)
.endc
.end
