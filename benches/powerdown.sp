indigo-redox power-down currents with PD asserted
.include spice/indigo_redox.sp
.include spice/indigo_control_gates.sp
.include spice/indigo_potentiostat.sp
.include spice/indigo_readout.sp
.include benches/randles.sp

* AVDD and the references rise from zero, so the analog operating point is the unpowered one
vavdd avdd_source 0 pwl(0 0 0.5u {vdd})
rsupply avdd_source avdd_wire 1
lsupply avdd_wire avdd 1n
* DVDD is up with PD high from the start, the order that the datasheet asks for.
* The kit cells stopped the solver at ss while DVDD ramped from zero.
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1

* PD held high, the clock stopped until 110 us and then running
* With the sequencer as some 2,000 kit transistors each clock edge costs about
* seven times what it did under d_cosim, so the clock runs only where its
* current is read.
vclock clock_source 0 pulse(0 {dvdd} 110u 1n 1n {0.5/3.2e6-1n} {1/3.2e6})
rclock clock_source clk 50
vpd pd_source 0 {dvdd}
rpd pd_source pd 50
vvref vref_source 0 pwl(0 0 0.5u 1.25)
rvref vref_source vref 1k
vvsrc vsrc_source 0 pwl(0 0 0.5u 1.25)
rvsrc vsrc_source vsrc 1k

xdut avdd dvdd 0 ce re we vsrc vref vout clk pd valid vout_ref indigo_redox
xcell ce re we randles_cell cdl=1n
cvout vout 0 5p
cvout_ref vout_ref 0 5p

* KLU took 12 to 23% less time on the channel and memory decks, same memory figure (design notes);
* steps may reach 100 ns between edges, each edge being a breakpoint
* at the default abstol of 1 pA runs stopped with timestep too small at start-up events (design notes)
.options method=gear reltol=1e-3 klu abstol=1e-10
.control
set num_threads=1
set xtrtol=7
save i(vavdd) i(vdvdd)
* nodes left floating by the bias still charge after 100 us, so this reads high by their charging current
tran 20n 120u 0 100n
meas tran iavdd avg i(vavdd) from=100u to=120u
meas tran idvdd avg i(vdvdd) from=112.5u to=120u
meas tran idvdd_stopped avg i(vdvdd) from=100u to=110u
let iavdd_na = -iavdd*1e9
let idvdd_na = -idvdd*1e9
let idvdd_clock_stopped_na = -idvdd_stopped*1e9
echo "iavdd_na = $&iavdd_na"
echo "idvdd_na = $&idvdd_na"
echo "idvdd_clock_stopped_na = $&idvdd_clock_stopped_na"
.endc
.end
