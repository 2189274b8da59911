level shifter delays and levels into 50 fF, its outputs with DVDD removed, and its power-up without DVDD

* supplies, DVDD removed over 1 us
vavdd avdd 0 {vdd}
vdvdd dvdd 0 pwl(0 {dvdd} 20u {dvdd} 21u 0)

* logic drivers on DVDD, 100 ps edges
* The first input ends high and the second stays low, so DVDD is removed once in each state.
vpattern pattern 0 pwl(0 0 20n 0 20.1n 1 80n 1 80.1n 0 140n 0 140.1n 1)
bdrive_high drive_high 0 v=v(dvdd)*v(pattern)
bdrive_low drive_low 0 v=0
rdrive_high drive_high in_high 100
rdrive_low drive_low in_low 100

xhigh dvdd avdd 0 in_high out_high outb_high indigo_level_shifter
xlow dvdd avdd 0 in_low out_low outb_low indigo_level_shifter
cout_high out_high 0 50f
coutb_high outb_high 0 50f
cout_low out_low 0 50f
coutb_low outb_low 0 50f

* power-up with DVDD absent: AVDD ramps from zero over 1 us and over 1 ms,
* each into a shifter of its own whose unpowered driver holds the input low
vavdd_fast avdd_fast 0 pwl(0 0 1u {vdd})
vavdd_slow avdd_slow 0 pwl(0 0 100u 0 1.1m {vdd})
rdrive_fast 0 in_fast 100
rdrive_slow 0 in_slow 100
xfast 0 avdd_fast 0 in_fast out_fast outb_fast indigo_level_shifter
xslow 0 avdd_slow 0 in_slow out_slow outb_slow indigo_level_shifter
cout_fast out_fast 0 50f
coutb_fast outb_fast 0 50f
cout_slow out_slow 0 50f
coutb_slow outb_slow 0 50f

.options method=gear reltol=1e-4
.save i(vavdd) v(avdd) v(dvdd) v(in_high) v(out_high) v(outb_high) v(out_low) v(outb_low)
.save v(avdd_fast) v(out_fast) v(outb_fast) v(avdd_slow) v(out_slow) v(outb_slow)

.control
set num_threads=1
tran 10p 1.2m 0 1u

let avdd_level = v(avdd)[0]
let vin = v(dvdd)[0]/2
let vout = avdd_level/2

* delays from the input's half level to each output's half level
meas tran out_rise trig v(in_high) val=vin rise=1 targ v(out_high) val=vout rise=1
meas tran outb_fall trig v(in_high) val=vin rise=1 targ v(outb_high) val=vout fall=1
meas tran out_fall trig v(in_high) val=vin fall=1 targ v(out_high) val=vout fall=1
meas tran outb_rise trig v(in_high) val=vin fall=1 targ v(outb_high) val=vout rise=1

* levels with DVDD present
meas tran high_out find v(out_high) at=70n
meas tran low_out find v(out_high) at=130n
meas tran high_outb find v(outb_high) at=130n
meas tran low_outb find v(outb_high) at=70n

* avdd current of both shifters, one in each state, with DVDD present and then without it
meas tran static avg i(vavdd) from=19u to=20u
meas tran static_lost avg i(vavdd) from=1.1m to=1.2m

* after DVDD is gone, from either state: out must be low and outb high
meas tran lost_out_high max v(out_high) from=1.1m to=1.2m
meas tran lost_out_low max v(out_low) from=1.1m to=1.2m
meas tran lost_outb_high min v(outb_high) from=1.1m to=1.2m
meas tran lost_outb_low min v(outb_low) from=1.1m to=1.2m

* after each AVDD ramp with DVDD absent, from the ramp's end
meas tran ramp_out_fast max v(out_fast) from=1u to=1.2m
meas tran ramp_out_slow max v(out_slow) from=1.1m to=1.2m
meas tran ramp_outb_fast min v(outb_fast) from=1u to=1.2m
meas tran ramp_outb_slow min v(outb_slow) from=1.1m to=1.2m

meas tran t_loss when v(dvdd)=vin fall=1

* last time after the loss that any output is more than a tenth of AVDD from its safe rail
let wrong = (v(out_high) gt 0.1*avdd_level) + (v(out_low) gt 0.1*avdd_level)
let wrong = wrong + (v(outb_high) lt 0.9*avdd_level) + (v(outb_low) lt 0.9*avdd_level)
let t_last = vecmax((wrong gt 0)*(time gt t_loss)*time)

let delays = vector(4)
let delays[0] = out_rise
let delays[1] = outb_fall
let delays[2] = out_fall
let delays[3] = outb_rise
let highs = vector(2)
let highs[0] = high_out
let highs[1] = high_outb
let lows = vector(2)
let lows[0] = low_out
let lows[1] = low_outb
let lost_outs = vector(2)
let lost_outs[0] = lost_out_high
let lost_outs[1] = lost_out_low
let lost_outbs = vector(2)
let lost_outbs[0] = lost_outb_high
let lost_outbs[1] = lost_outb_low
let ramp_outs = vector(2)
let ramp_outs[0] = ramp_out_fast
let ramp_outs[1] = ramp_out_slow
let ramp_outbs = vector(2)
let ramp_outbs[0] = ramp_outb_fast
let ramp_outbs[1] = ramp_outb_slow

let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
let delay_ns = vecmax(delays)*1e9
let swing_pct = 100*(vecmin(highs) - vecmax(lows))/avdd_level
let static_na = -static*1e9
let static_lost_na = -static_lost*1e9
let lost_out_mv = vecmax(lost_outs)*1e3
let lost_outb_drop_mv = (avdd_level - vecmin(lost_outbs))*1e3
let ramp_out_mv = vecmax(ramp_outs)*1e3
let ramp_outb_drop_mv = (avdd_level - vecmin(ramp_outbs))*1e3
let t_safe_us = (t_last - t_loss)*1e6
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "swing_pct = $&swing_pct"
echo "static_na = $&static_na"
echo "static_lost_na = $&static_lost_na"
echo "lost_out_mv = $&lost_out_mv"
echo "lost_outb_drop_mv = $&lost_outb_drop_mv"
echo "ramp_out_mv = $&ramp_out_mv"
echo "ramp_outb_drop_mv = $&ramp_outb_drop_mv"
echo "t_safe_us = $&t_safe_us"
.endc
.end
