indigo-redox power-down currents with PD asserted
.include spice/indigo_redox.sp
.include spice/indigo_control.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp
.include benches/sequencer_bridges.sp
.model indigo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indigo_seq.vvp"]

* supplies and references rise from zero, so the operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
rsupply avdd_source avdd_wire 1
lsupply avdd_wire avdd 1n
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 1

* clock running, PD held high
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 0 0.5u {dvdd})
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid indigo_redox
xcell ce re we randles_cell cdl=1n
cvout vout 0 5p

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
set xtrtol=7
save i(vavdd) i(vdvdd)
* nodes left floating by the bias still charge after 100 us, so this reads high by their charging current
tran 20n 120u 0 100n
meas tran iavdd avg i(vavdd) from=100u to=120u
meas tran idvdd avg i(vdvdd) from=100u to=120u
let iavdd_na = -iavdd*1e9
let idvdd_na = -idvdd*1e9
echo "iavdd_na = $&iavdd_na"
echo "idvdd_na = $&idvdd_na"
.endc
.end
