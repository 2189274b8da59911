indigo-redox wake-up from PD release at E = e_first, then again at the far end of the range
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param second_release=90u
.param e_first=0.5
.param e_second={e_first >= 0 ? -0.5 : 0.5}

* supplies, ripple on AVDD through 1 ohm and 1 nH
* supplies and references rise from zero, so the operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
vripple avdd_ripple avdd_source pulse(-15m 15m 0 1n 1n {0.5/3.3e6-1n} {1/3.3e6})
rsupply avdd_ripple avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 1

* clock, references, PD released at 1 us, asserted at 80 us and released again
* d_cosim cannot restart its simulator, so both wake-ups share one transient
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0 80u 0 80.001u {dvdd} {second_release} {dvdd} {second_release+1n} 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 0.5u {1.25+e_first} 81u {1.25+e_first} 82u {1.25+e_second})
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vwe_sense we we_cell 0
* the electrode, whose double layer is shorted while PD is asserted, so both wake-ups start from rest
rjoin ce re 1m
rs ce double_layer 1k
cdl double_layer we_cell 1n
rct double_layer we_cell 1meg
srest double_layer we_cell rest 0 rest_switch
vrest rest 0 pwl(0 0 81u 0 81.01u 1 89u 1 89.01u 0)
.model rest_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
cvout vout 0 5p
cvout_ref vout_ref 0 5p
* the replica takes its command from the sources, as the user gives it
xreplica vsrc_source vref_source randles_replica

* steps may reach 100 ns between edges, each edge being a breakpoint
* KLU: without it the ff run stopped with timestep too small 1.8 us after the second PD release,
* at 100 pA, and the ss run 4.3 us in at 10 pA (design notes)
.options method=gear reltol=1e-3 klu rshunt=1e12 abstol=1e-10
* without the 1 Tohm shunts the ss run stopped with timestep too small as the bias started,
* at reltol 1e-3 and at 1e-4 (design notes)
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(pd) v(valid) v(vout) v(vout_ref) v(xdut.xreadout.az) v(xdut.xreadout.sh) i(v.xreplica.vreplica)
tran 20n 170u 0 100n
write wakeup.raw v(pd) v(valid) v(vout) v(vout_ref) v(xdut.xreadout.az) v(xdut.xreadout.sh) i(v.xreplica.vreplica)
.endc
.end
