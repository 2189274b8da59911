sample-and-hold transfer while tracking, swept over vref +/- 0.39 v, and the zero of out against out_ref

* supplies
vdvdd dvdd 0 {dvdd}
vav sa 0 {vdd}
rav sa la 1
lav la avdd 1n

* track, through a level shifter as in the channel
vtrack trk 0 {dvdd}
xls dvdd avdd 0 trk sh shb indigo_level_shifter

* sample-and-hold with its 10 ua reference, vref, and the loads of vout and vout_ref
vin in 0 1.25
vref ref 0 1.25
iib ib 0 10u
xdut avdd 0 in out sh shb ib ref out_ref indigo_sample_hold
cload out 0 5p
cload_ref out_ref 0 5p
cwire_ref out_ref 0 60f

.options method=gear reltol=1e-4
.save v(in) v(out) v(out_ref) i(vav)

.control
set num_threads=1

* tracking transfer, tight tolerances for a clean derivative
option reltol=1e-6 vntol=1e-9
dc vin 0.86 1.64 0.01
let n = length(v(in)) - 1
let gain = (v(out)[n] - v(out)[0])/(v(in)[n] - v(in)[0])
let slope = deriv(v(out))
let flat = 100*vecmax(abs(slope - gain))/gain

let vout_min = v(out)[0]
let vout_max = v(out)[n]
echo "sh_gain = $&gain"
echo "sh_flatness_pct = $&flat"
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"

* zero: out - out_ref with the held input at vref, at the corner's temperature
* and its move from 0 to 85 c, which the readout's zero takes as it is
op
let zero = v(out) - v(out_ref)
let zero_offset_mv = zero*1e3
echo "zero_offset_mv = $&zero_offset_mv"
dc temp 0 85 85
let zero_t = v(out) - v(out_ref)
let zero_move_mv = (zero_t[1] - zero_t[0])*1e3
let vout_move_mv = (v(out)[1] - v(out)[0])*1e3
echo "zero_move_mv = $&zero_move_mv"
echo "vout_move_mv = $&vout_move_mv"

* supply current at vref from a transient
option reltol=1e-4 vntol=1e-6 abstol=1e-12
tran 10n 20u 0 20n
meas tran iact avg i(vav) from=10u to=20u

let ish_ua = -iact*1e6
echo "ish_ua = $&ish_ua"
.endc
.end
