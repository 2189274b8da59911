indigo-redox memory of the previous conversion, cell current alternating between +500 and -500 nA
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

* Every corner of the command lies 3.5 us after an S2, once RST has opened and
* before S1, so each window holds one current and the next conversion sees the change.
.param record_start=55.7u
.param frame=10u
.param step=5m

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
vpd pd_source 0 pwl(0 0 0.5u {dvdd} 1u {dvdd} 1.001u 0)
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k

* 1 nF Cdl current +500 nA for three conversions, alternating for six, -500 nA for three
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 {record_start} 1.25
+ {record_start+3*frame} {1.25+3*step}
+ {record_start+4*frame} {1.25+2*step}
+ {record_start+5*frame} {1.25+3*step}
+ {record_start+6*frame} {1.25+2*step}
+ {record_start+7*frame} {1.25+3*step}
+ {record_start+8*frame} {1.25+2*step}
+ {record_start+9*frame} {1.25+3*step}
+ {record_start+12*frame} 1.25
+ {record_start+13*frame} 1.25)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid indigo_redox
vwe_sense we we_cell 0
xcell ce re we_cell randles_cell cdl=1n
cvout vout 0 5p
xreplica vsrc_source vref_source randles_replica

.options method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(vsrc_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(valid) i(v.xreplica.vreplica)
tran 20n 195u
write memory.raw v(vsrc_source) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(valid) i(v.xreplica.vreplica)
.endc
.end
