over-range detector thresholds and current

* supplies
vdvdd dvdd 0 {dvdd}
vav sa 0 {vdd}
rav sa la 1
lav la avdd 1n

* bias enable high, the 10 ua reference through a diode as in the core
ven en 0 {vdd}
venb enb 0 0
xmbias ib ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1
iib ib 0 10u

vref vref 0 1.25
vsense sense 0 1.25
xdut avdd 0 dvdd vref sense ib en enb over indigo_overflow
cload over 0 20f

.options method=gear reltol=1e-4
.save v(sense) v(over) i(vav)

.control
set num_threads=1

* upper threshold
dc vsense 1.25 2.9 0.002
meas dc sense_high find v(sense) when v(over)=0.5 rise=1
let trip_high = sense_high - 1.25
echo "trip_high_v = $&trip_high"

* lower threshold
dc vsense 1.25 0.1 -0.002
meas dc sense_low find v(sense) when v(over)=0.5 rise=1
let trip_low = 1.25 - sense_low
echo "trip_low_v = $&trip_low"

* current at rest, less the 10 ua reference
op
let idd = -i(vav)*1e6 - 10
echo "idd_ua = $&idd"
.endc
.end
