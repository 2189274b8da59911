potentiostat loop gain at the ce pin
.include spice/indigo_potentiostat.sp
.include benches/randles.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r avdd 1n
vdvdd dvdd 0 {dvdd}

* references through their source impedance
vvref vref_source 0 1.25
rvref vref_source vref 1k
vvsrc vsrc_source 0 1.25
rvsrc vsrc_source vsrc 1k

* bias currents
ibias_ctrl ib_ctrl 0 10u
ibias_re ib_re 0 10u
ibias_vsrc ib_vsrc 0 10u
ibias_int ib_int 0 10u
ibias_cds ib_cds 0 10u

* potentiostat with the loop closed
vloop loop_in 0 {dvdd}
xpotentiostat avdd 0 dvdd vref vsrc re ce loop_in ib_ctrl ib_re ib_vsrc indigo_potentiostat

* tian probe between the ce pin and the cell
vprobe cell_ce ce dc 0 ac 0
iprobe 0 ce dc 0 ac 0
xcell cell_ce re we randles_cell cdl={cdl}

* integrator, in reset for rst = 1
vrst_in rst_in 0 {rst*dvdd}
vpark_in park_in 0 {rst*dvdd}
vaz_in az_in 0 {dvdd}
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_int indigo_integrator_core

* The 1 GH inductor carries the reset operating point across Cint and is open
* above 1 Hz, so the rst = 0 case integrates in the ac run.
lint we int_out 1g

* cds stage, in auto-zero
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota

* The extracted core's integrating operating point fails at ss without a shunt
.options rshunt=1e12

.control
set num_threads=1
save v(ce) v(cell_ce) v(int_out) i(vprobe)
op
let int_out_mv = (v(int_out) - 1.25)*1000
echo "int_out_offset_mv = $&int_out_mv"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10m 100meg
let va = v(ce)
let vb = v(cell_ce)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10m 100meg
let ib = -i(vprobe)

* middlebrook and tian combination
let tv = -ac1.va/ac1.vb
let ti = (1 - ib)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* worst margin over every unity crossing; a loop that never crosses reads as zero margin
let mag = abs(loop)
let npts = length(mag)
let pm = 999
let ugf = 0
let crossings = 0
let k = 1
while k < npts
  let m0 = mag[k-1]
  let m1 = mag[k]
  if ((m0 - 1)*(m1 - 1) le 0) & (m0 ne m1)
    let w = (m0 - 1)/(m0 - m1)
    let fx = frequency[k-1]*exp(w*ln(real(frequency[k])/real(frequency[k-1])))
    let px = loop_phase[k-1] + w*(loop_phase[k] - loop_phase[k-1])
    let px = px - 360*floor((px + 180)/360)
    let here = 180 - abs(px)
    let crossings = crossings + 1
    if here lt pm
      let pm = here
      let ugf = real(fx)
    end
  end
  let k = k + 1
end
if pm gt 360
  let pm = 0
end
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
echo "unity_crossings = $&crossings"
meas ac gain_dc find loop_db at=10m

* a0 from the loop gain and the 1/2 of the summing network
let a0 = gain_dc + 20*log10(2)
echo "a0_db = $&a0"
.endc
.end
