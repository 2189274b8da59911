zero drift: readout at zero current, then 400 nA for its gain, at one temperature
.include spice/indigo_control.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

.param record_start=58.5u
.param level=30u
.param step={level*0.125e3}

* supplies and references rise from zero, so the operating point is the unpowered one;
* ripple on AVDD as in the other readout benches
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

* zero current from the first VALID on, then 400 nA through Cdl from four ticks after
* the second S2, so that one conversion at each level is judged
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25 {record_start} 1.25 {record_start+level} {1.25+3.2*step})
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
xreplica vsrc_source vref_source randles_replica

* the potentiostat's bias loads
xload_ctrl ib_ctrl ib_ctrl avdd avdd sg13_hv_pmos w=4u l=2u
xload_re ib_re ib_re avdd avdd sg13_hv_pmos w=4u l=2u
xload_vsrc ib_vsrc ib_vsrc avdd avdd sg13_hv_pmos w=4u l=2u

* abstol 100 pA and node shunts: with abstol alone the ss run at 0 C stopped with timestep too
* small 3.2 us in (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-10 rshunt=1e12
.control
set num_threads=1
set xtrtol=7
set filetype=ascii
option temp=$TEMPERATURE
save v(valid) v(vsrc_source) v(xreadout.az) v(xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica)
tran 20n 85.5u 0 100n
write zero_drift.raw v(valid) v(vsrc_source) v(xreadout.az) v(xreadout.sh) v(vout) v(vout_ref) i(vwe_sense) i(v.xreplica.vreplica)
.endc
.end
