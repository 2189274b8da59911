level shifter delays and levels into 50 fF, then its outputs with DVDD removed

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

.options method=gear reltol=1e-4
.save i(vavdd) v(avdd) v(dvdd) v(in_high) v(out_high) v(outb_high) v(out_low) v(outb_low)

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

* avdd current of both shifters, one in each state
meas tran static avg i(vavdd) from=19u to=20u

* outputs from either state after DVDD is gone
let outputs = vector(4)
meas tran lost_out_high max v(out_high) from=1.1m to=1.2m
meas tran lost_outb_high max v(outb_high) from=1.1m to=1.2m
meas tran lost_out_low max v(out_low) from=1.1m to=1.2m
meas tran lost_outb_low max v(outb_low) from=1.1m to=1.2m
let outputs[0] = lost_out_high
let outputs[1] = lost_outb_high
let outputs[2] = lost_out_low
let outputs[3] = lost_outb_low

meas tran t_loss when v(dvdd)=vin fall=1

* last time any output sits above a tenth of AVDD
let above = (v(out_high) gt 0.1*avdd_level) + (v(outb_high) gt 0.1*avdd_level)
let above = above + (v(out_low) gt 0.1*avdd_level) + (v(outb_low) gt 0.1*avdd_level)
let t_last = vecmax((above gt 0)*time)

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

let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
let delay_ns = vecmax(delays)*1e9
let swing_pct = 100*(vecmin(highs) - vecmax(lows))/avdd_level
let static_na = -static*1e9
let lost_output_mv = vecmax(outputs)*1e3
let t_low_us = (t_last - t_loss)*1e6
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "swing_pct = $&swing_pct"
echo "static_na = $&static_na"
echo "lost_output_mv = $&lost_output_mv"
echo "t_low_us = $&t_low_us"
.endc
.end
