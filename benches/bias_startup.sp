bias start-up after avdd ramps of 1 us, 1 ms and 10 ms with PD low, and after a power-down release

.param tedge=20u

* supplies
vdvdd dvdd 0 {dvdd}
vava sa 0 pwl(0 0 1u {vdd})
vavb sb 0 pwl(0 0 1m {vdd})
vavc sc 0 {vdd}
vavd sd 0 pwl(0 0 10m {vdd})
vave se 0 pwl(0 0 10m {vdd})
rava sa la 1
lava la avdda 1n
ravb sb lb 1
lavb lb avddb 1n
ravc sc lc 1
lavc lc avddc 1n
ravd sd ld 1
lavd ld avddd 1n
rave se le 1
lave le avdde 1n

* enables, case c released from power-down and the others enabled from the start
vina ina 0 {dvdd}
vinb inb 0 {dvdd}
vinc inc 0 pwl(0 0 {tedge} 0 {tedge+1n} {dvdd})
vind ind 0 {dvdd}
xlsa dvdd avdda 0 ina en_a enb_a indigo_level_shifter
xlsb dvdd avddb 0 inb en_b enb_b indigo_level_shifter
xlsc dvdd avddc 0 inc en_c enb_c indigo_level_shifter
xlsd dvdd avddd 0 ind en_d enb_d indigo_level_shifter

* bias cells
xba avdda 0 dvdd en_a enb_a oa1 oa2 oa3 oa4 oa5 oa6 oka indigo_bias
xbb avddb 0 dvdd en_b enb_b ob1 ob2 ob3 ob4 ob5 ob6 okb indigo_bias
xbc avddc 0 dvdd en_c enb_c oc1 oc2 oc3 oc4 oc5 oc6 okc indigo_bias
xbd avddd 0 dvdd en_d enb_d od1 od2 od3 od4 od5 od6 okd indigo_bias
* Case e takes en straight from AVDD, so no shifter edge can start it.
xbe avdde 0 dvdd avdde 0 oe1 oe2 oe3 oe4 oe5 oe6 oke indigo_bias
xcoka oka 0 cparasitic c=10f
xcokb okb 0 cparasitic c=10f
xcokc okc 0 cparasitic c=10f
xcokd okd 0 cparasitic c=10f
xcoke oke 0 cparasitic c=10f

* block inputs, a diode-connected pmos each, with a current sense
.subckt blockload avdd d
xm d d avdd avdd sg13_hv_pmos w=4u l=2u
.ends blockload
vsa1 da1 oa1 0
xla1 avdda da1 blockload
vsa2 da2 oa2 0
xla2 avdda da2 blockload
vsa3 da3 oa3 0
xla3 avdda da3 blockload
vsa4 da4 oa4 0
xla4 avdda da4 blockload
vsa5 da5 oa5 0
xla5 avdda da5 blockload
vsa6 da6 oa6 0
xla6 avdda da6 blockload
vsb1 db1 ob1 0
xlb1 avddb db1 blockload
vsb2 db2 ob2 0
xlb2 avddb db2 blockload
vsb3 db3 ob3 0
xlb3 avddb db3 blockload
vsb4 db4 ob4 0
xlb4 avddb db4 blockload
vsb5 db5 ob5 0
xlb5 avddb db5 blockload
vsb6 db6 ob6 0
xlb6 avddb db6 blockload
vsc1 dc1 oc1 0
xlc1 avddc dc1 blockload
vsc2 dc2 oc2 0
xlc2 avddc dc2 blockload
vsc3 dc3 oc3 0
xlc3 avddc dc3 blockload
vsc4 dc4 oc4 0
xlc4 avddc dc4 blockload
vsc5 dc5 oc5 0
xlc5 avddc dc5 blockload
vsc6 dc6 oc6 0
xlc6 avddc dc6 blockload
vsd1 dd1 od1 0
xld1 avddd dd1 blockload
vsd2 dd2 od2 0
xld2 avddd dd2 blockload
vsd3 dd3 od3 0
xld3 avddd dd3 blockload
vsd4 dd4 od4 0
xld4 avddd dd4 blockload
vsd5 dd5 od5 0
xld5 avddd dd5 blockload
vsd6 dd6 od6 0
xld6 avddd dd6 blockload
vse1 de1 oe1 0
xle1 avdde de1 blockload
vse2 de2 oe2 0
xle2 avdde de2 blockload
vse3 de3 oe3 0
xle3 avdde de3 blockload
vse4 de4 oe4 0
xle4 avdde de4 blockload
vse5 de5 oe5 0
xle5 avdde de5 blockload
vse6 de6 oe6 0
xle6 avdde de6 blockload

.options method=gear reltol=1e-4
.save v(dvdd) v(oka) v(okb) v(okc) v(okd) v(oke) i(vavc)
+ i(vsa1) i(vsa2) i(vsa3) i(vsa4) i(vsa5) i(vsa6)
+ i(vsb1) i(vsb2) i(vsb3) i(vsb4) i(vsb5) i(vsb6)
+ i(vsc1) i(vsc2) i(vsc3) i(vsc4) i(vsc5) i(vsc6)
+ i(vsd1) i(vsd2) i(vsd3) i(vsd4) i(vsd5) i(vsd6)
+ i(vse1) i(vse2) i(vse3) i(vse4) i(vse5) i(vse6)

.control
set num_threads=1
tran 10n 10040u 0 500n

let vhalf = v(dvdd)[0]/2
let t_start = 0
let t_ok = 0
let margin = 1e3
let ib_min = 1
let ib_max = 0

* reference time of each case, the end of its ramp or its en edge
let tref_a = 1u
let tref_b = 1000u
let tref_c = 20u
let tref_d = 10000u
let tref_e = 10000u

foreach case a b c d e
  let tref = tref_$case

  let t_start_case = 0
  let t10_case = 0
  foreach k 1 2 3 4 5 6
    let ib = i(vs$case$k)
    meas tran ifin avg ib from=10020u to=10040u
    if ifin gt ib_max
      let ib_max = ifin
    end
    if ifin lt ib_min
      let ib_min = ifin
    end

    * last time outside each band, a cell that never started counts as 1 ms
    let t5 = 1e-3
    let t10 = tref + 1e-3
    if ifin gt 5u
      let outside = abs(ib - ifin) gt 0.05*ifin
      let t5 = vecmax(outside*time) - tref
      let outside = abs(ib - ifin) gt 0.1*ifin
      let t10 = vecmax(outside*time)
    end
    if t5 gt t_start_case
      let t_start_case = t5
    end
    if t10 gt t10_case
      let t10_case = t10
    end
  end
  let start_$case = t_start_case
  if t_start_case gt t_start
    let t_start = t_start_case
  end

  * first rise of bias_ok, a miss counts as 1 ms
  let high = v(ok$case) gt vhalf
  let trise = vecmin(high*time + (1 - high)*(tref + 1e-3))
  let tk = trise - tref
  if tk gt t_ok
    let t_ok = tk
  end
  if trise - t10_case lt margin
    let margin = trise - t10_case
  end
end

* power-down current of case c before its release, bias and shifter
meas tran ipd avg i(vavc) from=5u to=19u
meas tran iact avg i(vavc) from=10020u to=10040u
let ib_sum = 0
foreach k 1 2 3 4 5 6
  meas tran ik avg i(vsc$k) from=10020u to=10040u
  let ib_sum = ib_sum + ik
end

let t_start_us = t_start*1e6
let ramp_1us_start_us = start_a*1e6
let ramp_1ms_start_us = start_b*1e6
let ramp_10ms_start_us = start_d*1e6
if start_e gt start_d
  let ramp_10ms_start_us = start_e*1e6
end
let release_start_us = start_c*1e6
let bias_ok_us = t_ok*1e6
let bias_ok_margin_us = margin*1e6
let ib_min_ua = ib_min*1e6
let ib_max_ua = ib_max*1e6
let ipd_na = -ipd*1e9
let ibias_ua = (-iact - ib_sum)*1e6
echo "t_start_us = $&t_start_us"
echo "ramp_1us_start_us = $&ramp_1us_start_us"
echo "ramp_1ms_start_us = $&ramp_1ms_start_us"
echo "ramp_10ms_start_us = $&ramp_10ms_start_us"
echo "release_start_us = $&release_start_us"
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_margin_us = $&bias_ok_margin_us"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "ibias_ua = $&ibias_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
