re buffer loop gain as a follower on the summing network

* supplies
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r avdd 1n

* re pin through the cell resistance
vre re_source 0 1.25
rre re_source re 1k
ibias ib 0 10u
xbuffer avdd 0 re inn out ib indigo_re_buffer
xw_out out 0 cparasitic c=40f

* tian probe between the output and the - input
vprobe inn out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* summing network with its switches, the vsrc side held by its own buffer
vvsrc_buf vsrc_buf 0 1.25
xr2 out sum_r2 0 rppd w=5u l=144.5u b=0
xr1 vsrc_buf sum_r1 0 rppd w=5u l=144.5u b=0
rswitch2 sum_r2 sum 500
rswitch1 sum_r1 sum 500
xw_sum sum 0 cparasitic c=1p

.control
set num_threads=1
save v(out) v(inn) i(vprobe)

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 1g
let va = v(out)
let vb = v(inn)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let ib = -i(vprobe)

* middlebrook and tian combination
let tv = -ac1.va/ac1.vb
let ti = (1 - ib)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* a loop that never crosses unity reads as zero margin
let ugf = 0
let phase_ugf = -180
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
meas ac gain_low find loop_db at=10
let pm = 180 + phase_ugf
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
echo "loop_gain_10hz_db = $&gain_low"
.endc
.end
