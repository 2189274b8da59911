indigo-redox wake-up as AVDD ramps with PD low at E = +0.5 V, then from PD release at E = -0.5 V
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param ramp=1m
.param second_release={ramp+90u}

* supplies, AVDD through 1 ohm and 1 nH
* No ripple here, so the solver can take long steps while AVDD ramps.
vavdd avdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply avdd_source avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 1

* clock, references, PD released at 1 us with AVDD still near zero
* The second wake-up, from PD at the other end of the range, gives the conversion gain.
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0 {ramp+80u} 0 {ramp+80.001u} {dvdd} {second_release} {dvdd} {second_release+1n} 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.75 {ramp+81u} 1.75 {ramp+82u} 0.75)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vwe_sense we we_cell 0

* electrode, its double layer shorted while PD is asserted
rjoin ce re 1m
rs ce double_layer 1k
cdl double_layer we_cell 1n
rct double_layer we_cell 1meg
srest double_layer we_cell rest 0 rest_switch
vrest rest 0 pwl(0 0 {ramp+81u} 0 {ramp+81.01u} 1 {ramp+89u} 1 {ramp+89.01u} 0)
.model rest_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
cvout vout 0 5p
cvout_ref vout_ref 0 5p
* the replica takes its command from the sources, as the user gives it
xreplica vsrc_source vref_source randles_replica

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
* reltol 1e-4 and abstol 1 nA: at 1e-3 and 100 pA this deck stopped with timestep too small 89.4 us in at tt (design notes)
.options method=gear reltol=1e-4 klu abstol=1e-9
.tran 20n {ramp+170u} 0 100n
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(avdd) v(pd) v(valid) v(vout) v(vout_ref) v(xdut.xcontrol.bias_ok) v(xdut.xcontrol.avdd_ok) v(xdut.xreadout.az) v(xdut.xreadout.sh) i(v.xreplica.vreplica)
run
write wakeup_ramp.raw v(avdd) v(pd) v(valid) v(vout) v(vout_ref) v(xdut.xcontrol.bias_ok) v(xdut.xcontrol.avdd_ok) v(xdut.xreadout.az) v(xdut.xreadout.sh) i(v.xreplica.vreplica)
.endc
.end
