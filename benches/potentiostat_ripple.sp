potentiostat supply ripple at the cell pins
.include spice/indigo_potentiostat.sp
.include benches/randles.sp

* supplies, 30 mVpp 3.3 MHz square on avdd
vsupply supply_dc 0 {vdd}
vripple supply supply_dc pulse(-15m 15m 0 1n 1n 150.515n 303.0303n)
rsupply supply supply_r 1
lsupply supply_r avdd 1n
vdvdd dvdd 0 {dvdd}

* references through their source impedance, E = 0.1 V puts 100 nA through Rct
vvref vref_source 0 1.25
rvref vref_source vref 1k
vvsrc vsrc_source 0 1.35
rvsrc vsrc_source vsrc 1k

* bias sinks as nmos mirror drains with their routes
iref 0 bias_ref 10u
xmref bias_ref bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xmctrl ib_ctrl bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xmre ib_re bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xmvsrc ib_vsrc bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xmint ib_int bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xmcds ib_cds bias_ref 0 0 sg13_hv_nmos w=4u l=2u
xw_ib_ctrl ib_ctrl 0 cparasitic c=80f
xw_ib_re ib_re 0 cparasitic c=80f
xw_ib_vsrc ib_vsrc 0 cparasitic c=80f
xw_ib_int ib_int 0 cparasitic c=80f
xw_ib_cds ib_cds 0 cparasitic c=80f

* potentiostat with the loop closed
vloop loop_in 0 {dvdd}
xpotentiostat avdd 0 dvdd vref vsrc re ce loop_in ib_ctrl ib_re ib_vsrc indigo_potentiostat
xcell ce re we randles_cell cdl=1n

* Integrating is the harder case, because WE is then held only through Cint.
* The inductor gives the reset operating point and then carries the cell
* current unchanged, so int_out does not ramp during the run. It is 1 MH, not
* 1 GH, because ngspice cannot take the first time step with 1 GH, and 1 MH is
* still 20 TOhm at 3.3 MHz.
vrst_in rst_in 0 0
vpark_in park_in 0 0
vaz_in az_in 0 {dvdd}
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core
lint we int_out 1meg

* cds stage, in auto-zero
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota

* With the extracted core the operating point at tt and ss settled with WE and
* int_out near AVDD. The solver starts from the intended state, which at ss
* it keeps only with a 1 Tohm shunt on each node.
.nodeset v(we)=1.25 v(int_out)=1.25
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(ce) v(re) v(we) v(int_out)
let period = 1/3.3e6
let step = period/200
let window_start = 40*period
let window_stop = 60*period
tran $&step $&window_stop $&window_start $&step

* int_out near VREF
meas tran int_out_v avg v(int_out) from=$&window_start to=$&window_stop
let int_out_offset_mv = (int_out_v - 1.25)*1000
echo "int_out_offset_mv = $&int_out_offset_mv"

* 3.3 MHz component over twenty whole periods, the last sample dropped
linearize v(ce) v(re) v(we)
let points = length(time) - 1
let t = time[0,points-1]
let cosine = cos(2*pi*3.3e6*t)
let sine = sin(2*pi*3.3e6*t)
let ce_v = v(ce)[0,points-1]
let re_v = v(re)[0,points-1]
let we_v = v(we)[0,points-1]
let ce_ripple_uv = 2e6*sqrt(mean(ce_v*cosine)^2 + mean(ce_v*sine)^2)
let re_ripple_uv = 2e6*sqrt(mean(re_v*cosine)^2 + mean(re_v*sine)^2)
let we_ripple_uv = 2e6*sqrt(mean(we_v*cosine)^2 + mean(we_v*sine)^2)
echo "ce_ripple_uv = $&ce_ripple_uv"
echo "re_ripple_uv = $&re_ripple_uv"
echo "we_ripple_uv = $&we_ripple_uv"
.endc
.end
