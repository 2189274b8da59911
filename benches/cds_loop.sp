cds_loop: CDS stage loop gain by Tian's probe at the cds_ota output
.include spice/indigo_re_buffer.sp
.include spice/indigo_ctrl_amp.sp
.include spice/indigo_potentiostat.sp

.param az=1
.param vref=1.25 probe_v=1 probe_i=0

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd_l 1
lavdd avdd_l avdd 1n
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* sequencer levels
vlow low 0 0
vaz az_in 0 {az*dvdd}

* readout as wired in indigo_readout, the loop broken at the cds_ota output
* Keep the level shifters and the real sample-and-hold here. The hold capacitor is switched off
* while AZ is closed, and an ideal drive or a fixed 2 pF load hides the lightly loaded case.
.subckt cds_stage avdd dvdd vref rst_in park_in az_in sh_in amp_out cds_out
icore ib_core 0 10u
icds ib_cds 0 10u
ish ib_sh 0 10u
ictrl ib_ctrl 0 10u
ire ib_re 0 10u
ivsrc ib_vsrc 0 10u
xrst_shifter dvdd avdd 0 rst_in rst rstb indigo_level_shifter
xpark_shifter dvdd avdd 0 park_in park parkb indigo_level_shifter
xaz_shifter dvdd avdd 0 az_in az azb indigo_level_shifter
xsh_shifter dvdd avdd 0 sh_in sh shb indigo_level_shifter
xcore avdd 0 vref we int_out int_out x cds_out rst rstb park parkb az azb ib_core indigo_integrator_core
xcds avdd 0 vref x amp_out ib_cds indigo_cds_ota
xhold avdd 0 cds_out vout sh shb ib_sh vref vout_ref indigo_sample_hold
cvout vout 0 5p
cvout_ref vout_ref 0 5p
xw_cds_out cds_out 0 cparasitic c=30f
xw_rst rst 0 cparasitic c=20f
xw_rstb rstb 0 cparasitic c=20f
xw_park park 0 cparasitic c=20f
xw_parkb parkb 0 cparasitic c=20f
xw_az az 0 cparasitic c=20f
xw_azb azb 0 cparasitic c=20f
xw_sh sh 0 cparasitic c=20f
xw_shb shb 0 cparasitic c=20f

* Randles cell, counter electrode driven by the potentiostat with the loop closed at E = 0
xpotentiostat avdd 0 dvdd vref vref ce ce dvdd ib_ctrl ib_re ib_vsrc indigo_potentiostat
rs ce n 1k
rct n we 1meg
cdl n we 1n

* hold the reset operating point below 1 Hz, shunted by the switches where they are closed
lcint we int_out 1e9
lcf x cds_out 1e9
.ends cds_stage

* two frame phases for each az
* With az = 1 the first copy has Cin parked on cds_out in reset (ticks 2 to 8) and the second has it
* back on the integrator output (ticks 9 to 16), both with the hold switch open. With az = 0 the
* first copy amplifies with the hold switch open (ticks 16 to 26) and the second tracks (ticks 26 to 32).
xfirst avdd dvdd vref rst_first park_first az_in low amp_first cds_first cds_stage
xsecond avdd dvdd vref low low az_in sh_second amp_second cds_second cds_stage
vrstfirst rst_first 0 {az*dvdd}
vparkfirst park_first 0 {az*dvdd}
vshsecond sh_second 0 {(1-az)*dvdd}

vprobefirst amp_first cds_first dc 0 ac {probe_v}
iprobefirst 0 amp_first dc 0 ac {probe_i}
vprobesecond amp_second cds_second dc 0 ac {probe_v}
iprobesecond 0 amp_second dc 0 ac {probe_i}

* The hold node has no DC path while SH is open, so every node gets 1 TOhm to ground for the operating point.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(amp_first) v(amp_second) v(vref) i(vprobefirst) i(vprobesecond)

.control
set num_threads=1

op
let offset_first = (v(amp_first) - v(vref))*1000
let offset_second = (v(amp_second) - v(vref))*1000
let out_offset_mv = offset_first
if abs(offset_second) gt abs(offset_first)
  let out_offset_mv = offset_second
end
echo "out_offset_mv = $&out_offset_mv"

ac dec 40 10 1g
let b_first = i(vprobefirst)
let d_first = v(amp_first)
let b_second = i(vprobesecond)
let d_second = v(amp_second)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 10 1g
let a_first = i(vprobefirst)
let c_first = v(amp_first)
let a_second = i(vprobesecond)
let c_second = v(amp_second)

* worst margin over every unity crossing of both phases
let pm = 999
let ugf = 0
foreach copy first second
  let bv = ac1.b_{$copy}
  let dv = ac1.d_{$copy}
  let av = a_{$copy}
  let cv = c_{$copy}
  let t = (2*(bv*cv - av*dv) + av + dv)/(2*(av*dv - bv*cv) - av - dv + 1)
  let mag = abs(t)
  let phase = cph(t)*180/pi
  let npts = length(mag)
  let k = 1
  while k < npts
    let m0 = mag[k-1]
    let m1 = mag[k]
    if ((m0 - 1)*(m1 - 1) le 0) & (m0 ne m1)
      let w = (m0 - 1)/(m0 - m1)
      let fx = frequency[k-1]*exp(w*ln(real(frequency[k])/real(frequency[k-1])))
      let px = phase[k-1] + w*(phase[k] - phase[k-1])
      let px = px - 360*floor((px + 180)/360)
      let here = 180 - abs(px)
      if here lt pm
        let pm = here
        let ugf = real(fx)
      end
    end
    let k = k + 1
  end
end
* no crossing at all leaves nothing measured, so it reads as a failure
if pm gt 360
  let pm = 0
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
.endc

.end
