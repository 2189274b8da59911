integrator_loop: integrator OTA loop gain by Tian's probe at int_out
.include spice/indigo_cds_ota.sp
.include spice/indigo_level_shifter.sp
.include spice/indigo_re_buffer.sp
.include spice/indigo_ctrl_amp.sp
.include spice/indigo_potentiostat.sp

.param cdl=1n rst=1
.param vref=1.25 probe_v=1 probe_i=0

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd_l 1
lavdd avdd_l avdd 1n
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vvsrc vsrc_src 0 {vref}
rvsrc vsrc_src vsrc 1k
icore ib_core 0 10u
icds ib_cds 0 10u
ictrl ib_ctrl 0 10u
ire ib_re 0 10u
ivsrc ib_vsrc 0 10u

* switch controls
vrst rst 0 {rst*vdd}
vrstb rstb 0 {(1-rst)*vdd}
vpark park 0 0
vparkb parkb 0 {vdd}
vaz az 0 {vdd}
vazb azb 0 0

* readout with the loop broken between int_out and int_fb
xcore avdd 0 vref we int_out int_fb x cds_out rst rstb park parkb az azb ib_core indigo_integrator_core
xcds avdd 0 vref x cds_out ib_cds indigo_cds_ota
vprobe int_out int_fb dc 0 ac {probe_v}
iprobe 0 int_out dc 0 ac {probe_i}

* Randles cell, counter electrode driven by the potentiostat with the loop closed at E = 0
xpotentiostat avdd 0 dvdd vref vsrc ce ce dvdd ib_ctrl ib_re ib_vsrc indigo_potentiostat
rs ce n 1k
rct n we 1meg
cdl n we {cdl}

* holds the reset operating point below 1 Hz while integrating, shunted by the switch in reset
lhold we int_fb 1e9

.options method=gear reltol=1e-4
.save v(int_out) v(vref) i(vprobe)

.control
set num_threads=1

op
let out_offset_mv = (v(int_out) - v(vref))*1000
echo "out_offset_mv = $&out_offset_mv"

ac dec 40 10 1g
let b = i(vprobe)
let d = v(int_out)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 10 1g
let a = i(vprobe)
let c = v(int_out)
let bv = ac1.b
let dv = ac1.d
let t = (2*(bv*c - a*dv) + a + dv)/(2*(a*dv - bv*c) - a - dv + 1)
let mag = abs(t)
let phase = cph(t)*180/pi

* worst margin over every unity crossing
let npts = length(mag)
let pm = 999
let ugf = 0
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
* no crossing at all leaves nothing measured, so it reads as a failure
if pm gt 360
  let pm = 0
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
.endc

.end
