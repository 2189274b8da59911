indigo-redox losing DVDD while it converts: AVDD current, switch drives and CE current after the loss
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

* supplies, ripple on AVDD through 1 ohm and 1 nH; DVDD falls to 0 V over 1 us while the
* channel converts
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
vripple avdd_ripple avdd_source pulse(-15m 15m 0 1n 1n {0.5/3.3e6-1n} {1/3.3e6})
rsupply avdd_ripple avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd} 60u {dvdd} 61u 0)
rdvdd dvdd_source dvdd 1

* the clock comes from logic on the same 1.2 V supply, so its last pulse ends as DVDD
* starts to fall; PD is already low
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6} 176)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k

* the command ramps from 50 us, 100 nA through Cdl while DVDD is lost
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 50u 1.25 90u {1.25+0.1e3*40u})
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vce_sense ce ce_cell 0
xcell ce_cell re we randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p

* abstol 1 nA: at 100 pA this deck stopped with timestep too small 1.3 us after DVDD fell (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-9
* As DVDD collapsed the run stopped with timestep too small at 100 ns steps, at reltol
* 1e-4, with gmin 1e-10, with backward Euler and with a 1 Tohm shunt on every node;
* 5 ns steps pass (design notes).
.control
set num_threads=1
set xtrtol=7
save i(vavdd) i(vce_sense) v(avdd) v(valid) v(xdut.bias_en) v(xdut.bias_enb) v(xdut.xpotentiostat.loop) v(xdut.xpotentiostat.loopb)
+ v(xdut.xreadout.rst) v(xdut.xreadout.rstb) v(xdut.xreadout.park) v(xdut.xreadout.parkb)
+ v(xdut.xreadout.az) v(xdut.xreadout.azb) v(xdut.xreadout.sh) v(xdut.xreadout.shb)
tran 20n 85u 0 5n

* the channel was converting when DVDD fell
meas tran valid_before max v(valid) from=48u to=60u
meas tran iavdd avg i(vavdd) from=80u to=85u
meas tran ice avg i(vce_sense) from=80u to=85u
let avdd_level = v(avdd)[length(time)-1]

* every shifter's enable and complement at the end of the run
let highs = vector(6)
let highs[0] = v(xdut.bias_en)[length(time)-1]
let highs[1] = v(xdut.xpotentiostat.loop)[length(time)-1]
let highs[2] = v(xdut.xreadout.rst)[length(time)-1]
let highs[3] = v(xdut.xreadout.park)[length(time)-1]
let highs[4] = v(xdut.xreadout.az)[length(time)-1]
let highs[5] = v(xdut.xreadout.sh)[length(time)-1]
let lows = vector(6)
let lows[0] = v(xdut.bias_enb)[length(time)-1]
let lows[1] = v(xdut.xpotentiostat.loopb)[length(time)-1]
let lows[2] = v(xdut.xreadout.rstb)[length(time)-1]
let lows[3] = v(xdut.xreadout.parkb)[length(time)-1]
let lows[4] = v(xdut.xreadout.azb)[length(time)-1]
let lows[5] = v(xdut.xreadout.shb)[length(time)-1]

let converting = valid_before
let iavdd_na = -iavdd*1e9
let ce_na = abs(ice)*1e9
let enable_mv = vecmax(highs)*1e3
let complement_drop_mv = (avdd_level - vecmin(lows))*1e3
echo "valid_before_v = $&converting"
echo "iavdd_na = $&iavdd_na"
echo "ce_na = $&ce_na"
echo "enable_mv = $&enable_mv"
echo "complement_drop_mv = $&complement_drop_mv"
.endc
.end
