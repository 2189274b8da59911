indigo-redox readout linearity, nine cell currents over +-500 nA
.include spice/indigo_control.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param record_start=64.7u
.param level=30u
.param step={level*0.125e3}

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

* the counter electrode is driven from the bench, so E = 1.25 V - V(ce) sets the cell current;
* slopes of -500 to +500 nA in steps of 125 nA, three conversions each, so that one
* follows the settling pair of each corner
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 {record_start} 1.25
+ {record_start+level} {1.25-4*step}
+ {record_start+2*level} {1.25-7*step}
+ {record_start+3*level} {1.25-9*step}
+ {record_start+4*level} {1.25-10*step}
+ {record_start+5*level} {1.25-10*step}
+ {record_start+6*level} {1.25-9*step}
+ {record_start+7*level} {1.25-7*step}
+ {record_start+8*level} {1.25-4*step}
+ {record_start+9*level} {1.25})
rvsrc vsrc_source vsrc 1k
bcounter ce 0 v=2*v(vref_source)-v(vsrc_source)
vce_sense ce ce_cell 0

xcontrol avdd dvdd 0 clk pd valid loop_d rst_d park_d az_d sh_d
+ ib_ctrl ib_re ib_vsrc ib_int ib_cds ib_sh bias_en bias_enb over vref indigo_control
xreadout avdd 0 dvdd vref we vout rst_d park_d az_d sh_d ib_int ib_cds ib_sh
+ bias_en bias_enb over vout_ref indigo_readout
xw_we we 0 cparasitic c=100f
vwe_sense we we_cell 0
xcell ce_cell ce_cell we_cell randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p
* the replica takes its command from the sources, as the user gives it
xreplica vsrc_source vref_source randles_replica
* a second replica on the pins, for comparison only
xreplica_pins vsrc vref randles_replica

* the potentiostat's bias loads
xload_ctrl ib_ctrl ib_ctrl avdd avdd sg13_hv_pmos w=4u l=2u
xload_re ib_re ib_re avdd avdd sg13_hv_pmos w=4u l=2u
xload_vsrc ib_vsrc ib_vsrc avdd avdd sg13_hv_pmos w=4u l=2u

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
* at the default abstol of 1 pA runs stopped with timestep too small at start-up events (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-10
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
save v(valid) v(vsrc_source) v(xreadout.az) v(xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
tran 20n 342.5u 0 100n
write linearity.raw v(valid) v(vsrc_source) v(xreadout.az) v(xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica) i(v.xreplica_pins.vreplica)
.endc
.end
