supply monitor trip, hysteresis, current and ready time

* Three monitors. a sees a slow AVDD ramp from 0 V up to the corner's vdd
* and down to 2.5 V, enabled through a level shifter from the start, as with
* PD low at power-up. b sits at the corner's vdd and is enabled at 20 us. c sits
* at 2.74 V, under the lowest trip that the rows allow, and is enabled at 20 us.

.param rate=1k
.param tup={vdd/rate}
.param tdown={tup+0.2m}
.param tlow={tdown+(vdd-2.5)/rate}
.param tstop={tlow+0.1m}
.param ten=20u

* supplies, AVDD through 1 ohm and 1 nH
vdvdd dvdd 0 {dvdd}
vava sa 0 pwl(0 0 {tup} {vdd} {tdown} {vdd} {tlow} 2.5)
rava sa la 1
lava la avdd_a 1n
vavb sb 0 {vdd}
ravb sb lb 1
lavb lb avdd_b 1n
vavc sc 0 2.74
ravc sc lc 1
lavc lc avdd_c 1n
* the shifters of b and c have their own supplies, so that i(vavb) is the monitor's alone
vavbs avdd_bs 0 {vdd}
vavcs avdd_cs 0 2.74

* vref, an external 1.25 v through 1 kohm to each monitor
vvref vref_s 0 1.25
rvrefa vref_s vref_a 1k
rvrefb vref_s vref_b 1k
rvrefc vref_s vref_c 1k

* enables from level shifters, as in the macro
vina ina 0 {dvdd}
vinb inb 0 pwl(0 0 {ten} 0 {ten+1n} {dvdd})
vinc inc 0 pwl(0 0 {ten} 0 {ten+1n} {dvdd})
xlsa dvdd avdd_a 0 ina en_a enb_a indigo_level_shifter
xlsb dvdd avdd_bs 0 inb en_b enb_b indigo_level_shifter
xlsc dvdd avdd_cs 0 inc en_c enb_c indigo_level_shifter

* monitors, each output into a kit buffer, the synchroniser's input
xmona avdd_a 0 dvdd vref_a en_a enb_a ok_a indigo_supply_monitor
xmonb avdd_b 0 dvdd vref_b en_b enb_b ok_b indigo_supply_monitor
xmonc avdd_c 0 dvdd vref_c en_c enb_c ok_c indigo_supply_monitor
xbufa oka_d ok_a dvdd 0 sg13g2_buf_1
xbufb okb_d ok_b dvdd 0 sg13g2_buf_1
xbufc okc_d ok_c dvdd 0 sg13g2_buf_1
* wire to the synchroniser
xcoka ok_a 0 cparasitic c=5f
xcokb ok_b 0 cparasitic c=5f
xcokc ok_c 0 cparasitic c=5f

.options method=gear reltol=1e-4
* The regeneration at each trip takes about 0.1 us. With steps of up to 1 us one
* of 40 mismatch samples ended in 'timestep too small' at the falling trip.
.tran 10n {tstop} 0 0.25u
.save v(dvdd) v(avdd_a) v(ok_a) v(en_b) v(ok_b) v(ok_c) i(vavb)

.control
set num_threads=1
run

let vhalf = v(dvdd)[0]/2
let enhalf = v(en_b)[length(en_b)-1]/2

* trips on the slow ramp, which moves 1 mV a microsecond
meas tran trip_rise_v find v(avdd_a) when v(ok_a)=vhalf rise=1
meas tran trip_fall_v find v(avdd_a) when v(ok_a)=vhalf fall=1
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3

* ready time, en rise to avdd_ok rise at the corner's vdd
meas tran t_en when v(en_b)=enhalf rise=1
meas tran t_ok when v(ok_b)=vhalf rise=1
let ready_us = (t_ok - t_en)*1e6

* currents of b, off before its enable and on once settled
meas tran i_off avg i(vavb) from=5u to=19u
meas tran i_on avg i(vavb) from=1m to=2m
let off_current_na = -i_off*1e9
let current_ua = -i_on*1e6

* avdd_ok while avdd is under the trip: a up to 20 mV short of its rising trip
* and from 20 mV past its falling trip, b before its enable, and c throughout
let vpre = trip_rise_v - 0.02
let vpost = trip_fall_v - 0.02
meas tran t_pre when v(avdd_a)=$&vpre rise=1
meas tran t_post when v(avdd_a)=$&vpost fall=1
let under_a = (time lt t_pre) + (time gt t_post)
let under_b = time lt t_en
let early_a = vecmax(abs(v(ok_a))*under_a)
let early_b = vecmax(abs(v(ok_b))*under_b)
let early_c = vecmax(abs(v(ok_c)))
let early_ok_v = early_a
if early_b gt early_ok_v
  let early_ok_v = early_b
end
if early_c gt early_ok_v
  let early_ok_v = early_c
end

echo "hysteresis_mv = $&hysteresis_mv"
echo "ready_us = $&ready_us"
echo "current_ua = $&current_ua"
echo "off_current_na = $&off_current_na"
echo "early_ok_v = $&early_ok_v"
.endc
.end
