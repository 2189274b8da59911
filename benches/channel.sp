indigo-redox whole channel, cell currents over +-500 nA with logic ripple
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param record_start=64.7u
.param level=40u
.param ripple_phase=0
.param cdl=1n
.param scale={1n/cdl}

* supplies, ripple on AVDD through 1 ohm and 1 nH
* supplies and references rise from zero, so the operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
vripple avdd_ripple avdd_source pulse(-15m 15m {ripple_phase/3.3e6} 1n 1n {0.5/3.3e6-1n} {1/3.3e6})
rsupply avdd_ripple avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 1

* clock, power-down and references
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k

* Cdl currents of +250, -250, +500, -500 and 0 nA, four conversions each; the slopes
* scale with 1/cdl, so every electrode sees the same currents
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 {record_start} 1.25
+ {record_start+level} {1.25+0.01*scale}
+ {record_start+2*level} 1.25
+ {record_start+3*level} {1.25+0.02*scale}
+ {record_start+4*level} 1.25
+ {record_start+5*level} 1.25)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vwe_sense we we_cell 0
xcell ce re we_cell randles_cell cdl={cdl}
cvout vout 0 5p
cvout_ref vout_ref 0 5p
* the replica takes its command from the sources, as the user gives it
xreplica vsrc_source vref_source randles_replica cdl={cdl}
* a second replica on the pins, for comparison only
xreplica_pins vsrc vref randles_replica cdl={cdl}

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
* at the default abstol of 1 pA runs stopped with timestep too small at start-up events (design notes)
.options method=gear reltol=1e-3 klu rshunt=1e12 abstol=1e-10
* without the 1 Tohm shunts the runs stopped with timestep too small, at ss as the CDS
* amplifier started (reltol 1e-3) and at ff at 30 us (reltol 1e-4), as the wake-up deck did
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(vsrc_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(vout_ref) v(valid) i(vwe_sense) i(vavdd) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
tran 20n 274.5u 0 100n
write channel.raw v(vsrc_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(vout_ref) v(valid) i(vwe_sense) i(vavdd) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
.endc
.end
