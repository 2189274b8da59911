model: open-loop gain of the integrator and cds otas over their output swing
* Each copy is servoed to its output level through 1 GH and driven through 1 F,
* so at 0.1 Hz the loop is open and the gain is read at that level.

vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd_wire 1
lavdd avdd_wire avdd 1n
vvref ref 0 1.25
vac acin 0 dc 0 ac 1

.subckt integrator_cell avdd ref acin level=1.25
ibias ib 0 10u
xdut avdd 0 ref in out ref ref ref 0 avdd 0 avdd avdd 0 ib indigo_integrator_core
lservo in servo 1e9
cac in acin 1
eservo servo 0 vol='v(out) - level + 1.25'
cload out 0 10p
.ends integrator_cell

.subckt cds_cell avdd ref acin level=1.25
ibias ib 0 10u
xdut avdd 0 ref in out ib indigo_cds_ota
lservo in servo 1e9
cac in acin 1
eservo servo 0 vol='v(out) - level + 1.25'
cload out 0 5p
.ends cds_cell

* integrator output over VREF +-0.36 V, cds output over VREF +-0.45 V
xi1 avdd ref acin integrator_cell level=0.89
xi2 avdd ref acin integrator_cell level=1.07
xi3 avdd ref acin integrator_cell level=1.25
xi4 avdd ref acin integrator_cell level=1.43
xi5 avdd ref acin integrator_cell level=1.61
* and at both ends of the integrator's swing at ff, VREF +-0.52 V, held to no row, on a
* supply of their own so that the fitted copies see no more drop
vswing avdd_swing_source 0 {vdd}
rswing avdd_swing_source avdd_swing_wire 1
lswing avdd_swing_wire avdd_swing 1n
xi6 avdd_swing ref acin integrator_cell level=0.73
xi7 avdd_swing ref acin integrator_cell level=1.77
xc1 avdd ref acin cds_cell level=0.80
xc2 avdd ref acin cds_cell level=1.025
xc3 avdd ref acin cds_cell level=1.25
xc4 avdd ref acin cds_cell level=1.475
xc5 avdd ref acin cds_cell level=1.70

* the servo loops also solve with the outputs railed, so each copy starts at its level
.nodeset v(xi1.out)=0.89 v(xi2.out)=1.07 v(xi3.out)=1.25 v(xi4.out)=1.43 v(xi5.out)=1.61
.nodeset v(xi6.out)=0.73 v(xi7.out)=1.77
.nodeset v(xc1.out)=0.80 v(xc2.out)=1.025 v(xc3.out)=1.25 v(xc4.out)=1.475 v(xc5.out)=1.70

.options method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 0.1 0.1
let integrator_a0_1 = abs(v(xi1.out))
echo "integrator_a0_1 = $&integrator_a0_1"
let integrator_a0_2 = abs(v(xi2.out))
echo "integrator_a0_2 = $&integrator_a0_2"
let integrator_a0_3 = abs(v(xi3.out))
echo "integrator_a0_3 = $&integrator_a0_3"
let integrator_a0_4 = abs(v(xi4.out))
echo "integrator_a0_4 = $&integrator_a0_4"
let integrator_a0_5 = abs(v(xi5.out))
echo "integrator_a0_5 = $&integrator_a0_5"
let cds_a0_1 = abs(v(xc1.out))
echo "cds_a0_1 = $&cds_a0_1"
let cds_a0_2 = abs(v(xc2.out))
echo "cds_a0_2 = $&cds_a0_2"
let cds_a0_3 = abs(v(xc3.out))
echo "cds_a0_3 = $&cds_a0_3"
let cds_a0_4 = abs(v(xc4.out))
echo "cds_a0_4 = $&cds_a0_4"
let cds_a0_5 = abs(v(xc5.out))
echo "cds_a0_5 = $&cds_a0_5"
let swing = vector(7)
let swing[0] = vdb(xi1.out)
let swing[1] = vdb(xi2.out)
let swing[2] = vdb(xi3.out)
let swing[3] = vdb(xi4.out)
let swing[4] = vdb(xi5.out)
let swing[5] = vdb(xi6.out)
let swing[6] = vdb(xi7.out)
let integrator_swing_a0_db = minimum(swing)
echo "integrator_swing_a0_db = $&integrator_swing_a0_db"
.endc
.end
