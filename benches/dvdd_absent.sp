indigo-redox with AVDD up and DVDD absent: AVDD current, switch drives and CE pin leakage
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

* AVDD ramps with DVDD at 0 V, so every shifter starts from the state that its preset gives
vavdd avdd_source 0 pwl(0 0 5u {vdd})
rsupply avdd_source avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd 0 0

* the clock and PD come from logic on the missing 1.2 V supply, so they stay at 0 V
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
bclock clock_gated 0 v=v(clock_source)*v(dvdd)/{dvdd}
rclock clock_gated clk 50
vpd pd_source 0 {dvdd}
bpd pd_gated 0 v=v(pd_source)*v(dvdd)/{dvdd}
rpd pd_gated pd 50
vvref vref_source 0 pwl(0 0 5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 5u 1.25)
rvsrc vsrc_source vsrc 1k

* CE forced to VREF, then 0.5 V above it and 0.5 V below, through a sense source of its
* own, so that the cell's current into WE is not counted; the cell joins RE to it
vce ce_drive 0 pwl(0 0 5u 1.25 20u 1.25 20.1u 1.75 40u 1.75 40.1u 0.75)
vce_sense ce_drive ce 0
xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
xcell ce_drive re we randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p

* at the default abstol of 1 pA runs stopped with timestep too small at start-up events (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-10
.control
set num_threads=1
save i(vavdd) i(vce_sense) v(avdd) v(xdut.bias_en) v(xdut.bias_enb) v(xdut.xpotentiostat.loop) v(xdut.xpotentiostat.loopb)
+ v(xdut.xreadout.rst) v(xdut.xreadout.rstb) v(xdut.xreadout.park) v(xdut.xreadout.parkb)
+ v(xdut.xreadout.az) v(xdut.xreadout.azb) v(xdut.xreadout.sh) v(xdut.xreadout.shb)
tran 10n 60u 0 200n

meas tran iavdd avg i(vavdd) from=15u to=20u
meas tran ice_above avg i(vce_sense) from=35u to=40u
meas tran ice_below avg i(vce_sense) from=55u to=60u
let avdd_level = v(avdd)[length(v(avdd))-1]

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

let iavdd_na = -iavdd*1e9
let ce_above_na = abs(ice_above)*1e9
let ce_below_na = abs(ice_below)*1e9
let ce_leakage_na = ce_above_na
if ce_below_na > ce_above_na
  let ce_leakage_na = ce_below_na
end
let enable_mv = vecmax(highs)*1e3
let complement_drop_mv = (avdd_level - vecmin(lows))*1e3
echo "iavdd_na = $&iavdd_na"
echo "ce_above_na = $&ce_above_na"
echo "ce_below_na = $&ce_below_na"
echo "ce_leakage_na = $&ce_leakage_na"
echo "enable_mv = $&enable_mv"
echo "complement_drop_mv = $&complement_drop_mv"
.endc
.end
