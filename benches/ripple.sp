indigo-redox supply rejection, shift at 100 nA with AVDD ripple at four phases a sixteenth of a period apart
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param record_start=64.7u
.param segment=20u
.param clean=30u
.param ripple_period={1/3.3e6}

* supplies; the ripple is off, then on in four segments at ripple_phase plus 0, 1/16,
* 2/16 and 3/16 of its period, so the four locked runs sample 16 phases
* Each square starts a whole number of periods late and runs only through its own
* segment, because a pulse source sets solver breakpoints even while it is gated off.
* supplies and references rise from zero, so the operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
vsquare_0 square_0 0 pulse(-15m 15m {(ripple_phase+floor((record_start+clean)/ripple_period)-1)*ripple_period} 1n 1n {0.5*ripple_period-1n} {ripple_period} {floor(segment/ripple_period)+3})
vsquare_1 square_1 0 pulse(-15m 15m {(ripple_phase+0.0625+floor((record_start+clean+segment)/ripple_period)-1)*ripple_period} 1n 1n {0.5*ripple_period-1n} {ripple_period} {floor(segment/ripple_period)+3})
vsquare_2 square_2 0 pulse(-15m 15m {(ripple_phase+0.125+floor((record_start+clean+2*segment)/ripple_period)-1)*ripple_period} 1n 1n {0.5*ripple_period-1n} {ripple_period} {floor(segment/ripple_period)+3})
vsquare_3 square_3 0 pulse(-15m 15m {(ripple_phase+0.1875+floor((record_start+clean+3*segment)/ripple_period)-1)*ripple_period} 1n 1n {0.5*ripple_period-1n} {ripple_period} {floor(2*segment/ripple_period)+3})
vgate_0 gate_0 0 pwl(0 0 {record_start+clean} 0 {record_start+clean+1n} 1 {record_start+clean+segment} 1 {record_start+clean+segment+1n} 0)
vgate_1 gate_1 0 pwl(0 0 {record_start+clean+segment} 0 {record_start+clean+segment+1n} 1 {record_start+clean+2*segment} 1 {record_start+clean+2*segment+1n} 0)
vgate_2 gate_2 0 pwl(0 0 {record_start+clean+2*segment} 0 {record_start+clean+2*segment+1n} 1 {record_start+clean+3*segment} 1 {record_start+clean+3*segment+1n} 0)
vgate_3 gate_3 0 pwl(0 0 {record_start+clean+3*segment} 0 {record_start+clean+3*segment+1n} 1)
* the logic's ripple runs through the wake-up too and stops at the record's start; without
* it the solver stopped with timestep too small as the CDS amplifier started (design notes)
vsquare_w square_w 0 pulse(0 30m 0 1n 1n {0.5*ripple_period-1n} {ripple_period} {floor(record_start/ripple_period)})
bripple avdd_ripple avdd_source v=v(square_w)+v(gate_0)*v(square_0)+v(gate_1)*v(square_1)+v(gate_2)*v(square_2)+v(gate_3)*v(square_3)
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

* 100 nA through the 1 nF Cdl from record_start on
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 {record_start} 1.25 {record_start+clean+4*segment+20u} {1.25+0.1e3*(clean+4*segment+20u)})
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
vwe_sense we we_cell 0
xcell ce re we_cell randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p
* the replica takes its command from the sources, as the user gives it
xreplica vsrc_source vref_source randles_replica
* a second replica on the pins, for comparison only
xreplica_pins vsrc vref randles_replica

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
* abstol 10 pA: at the default 1 pA runs stopped with timestep too small at start-up events, and
* at 100 pA the ss runs stopped 3.24 us in, as the CDS amplifier started (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-11
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(valid) v(vsrc_source) v(gate_0) v(gate_1) v(gate_2) v(gate_3) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
tran 20n 185u 0 100n
write ripple.raw v(valid) v(vsrc_source) v(gate_0) v(gate_1) v(gate_2) v(gate_3) v(xdut.xreadout.az) v(xdut.xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
.endc
.end
