indigo-redox steps of E across the range, and a wake-up from an electrode left charged
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

* E from -0.5 V to +0.5 V and back, each in 20 us, then PD for 10 us, far shorter
* than Rct*Cdl, while the command returns to +0.5 V
.param edge=20u
.param rise_start=55.3u
.param fall_start=147.3u
.param pd_start=239.3u
.param pd_stop=249.3u

* supplies, ripple on AVDD through 1 ohm and 1 nH
* supplies and references rise from zero, so the operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
vripple avdd_ripple avdd_source pulse(-15m 15m 0 1n 1n {0.5/3.3e6-1n} {1/3.3e6})
rsupply avdd_ripple avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 1

vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0 {pd_start} 0 {pd_start+1n} {dvdd} {pd_stop} {dvdd} {pd_stop+1n} 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 0.5u 0.75 {rise_start} 0.75 {rise_start+edge} 1.75 {fall_start} 1.75 {fall_start+edge} 0.75
+ {pd_start+1u} 0.75 {pd_start+2u} 1.75)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vwe_sense we we_cell 0
xcell ce re we_cell randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p
xreplica vsrc_source vref_source randles_replica

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design
* notes); the 100 ns step cap of the other records is left out here, because with both the
* solver stopped on a too-small step as PD asserted at ff
* at the default abstol of 1 pA runs stopped with timestep too small at start-up events (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-10
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(pd) v(valid) v(vout) v(vout_ref) v(we) v(re) v(vsrc_source) v(vref_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(xdut.over) i(v.xreplica.vreplica)
tran 20n 322u
write step.raw v(pd) v(valid) v(vout) v(vout_ref) v(we) v(re) v(vsrc_source) v(vref_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(xdut.over) i(v.xreplica.vreplica)
.endc
.end
