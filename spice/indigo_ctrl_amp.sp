.subckt indigo_ctrl_amp avdd vss vref vsrc_buf re_buf ce loop loopb ib

* bias, degenerated so the ratios hold and the sources stay stiff
xmb ib ib sb avdd sg13_hv_pmos w=3u l=1u ng=1 ; 10 uA reference
xrb avdd sb vss rppd w=1u l=190u b=0 ; 50 kohm, 0.5 V of degeneration
xm5 tail bias s5 avdd sg13_hv_pmos w=12u l=1u ng=2 ; 40 uA tail, scaled with Cc to keep the loop band
xr5 avdd s5 vss rppd w=1u l=47.5u b=0 ; a quarter of xrb
xm7 out bias s7 avdd sg13_hv_pmos w=54u l=1u ng=6 ; 180 uA, drives the cell step and the follower load
xr7 avdd s7 vss rppd w=6u l=63u b=0 ; an eighteenth of xrb

* The gates of xm5 and xm7 hang from avdd on a capacitor behind a resistor, so
* they follow the supply ripple and xm7 does not inject it into ce. The
* capacitor is a single unit because the 10 uA reference must pull it about
* 1.8 V down from avdd at each wake-up before the loop closes.
xrf ib bias vss rppd w=0.5u l=288u b=0 ; 150 kohm
xcf1 avdd bias cap_cmim w=70u l=70u ; 7.35 pF, 1.1 us with xrf

* input pair, + on vref
xm1 d1 sum tail tail sg13_hv_pmos w=260u l=3u ng=26 ; near weak inversion, 780 um2 for offset and 1/f noise
xm2 a vref tail tail sg13_hv_pmos w=260u l=3u ng=26 ; matches xm1
xm3 d1 d1 s3 vss sg13_hv_nmos w=64u l=10u ng=8 ; long, 0.2 V overdrive keeps xm4 saturated under xm6 gate
xm4 a d1 s4 vss sg13_hv_nmos w=64u l=10u ng=8 ; matches xm3
xrs3 s3 vss vss rppd w=1u l=43.5u b=0 ; 11 kohm, takes over the load noise from xm3
xrs4 s4 vss vss rppd w=1u l=43.5u b=0 ; matches xrs3

* output stage
xm6 out a vss vss sg13_hv_nmos w=80u l=2u ng=8 ; 1.1 mS keeps ce stiff, long for its 1/f noise

* compensation
xrz a z vss rppd w=1u l=4u b=0 ; nulling resistor near 1/gm of xm6
xcc1 z out cap_cmim w=70u l=70u ; nineteen 7.35 pF units, large because the loop noise goes as kT/Cc
xcc2 z out cap_cmim w=70u l=70u
xcc3 z out cap_cmim w=70u l=70u
xcc4 z out cap_cmim w=70u l=70u
xcc5 z out cap_cmim w=70u l=70u
xcc6 z out cap_cmim w=70u l=70u
xcc7 z out cap_cmim w=70u l=70u
xcc8 z out cap_cmim w=70u l=70u
xcc9 z out cap_cmim w=70u l=70u
xcc10 z out cap_cmim w=70u l=70u
xcc11 z out cap_cmim w=70u l=70u
xcc12 z out cap_cmim w=70u l=70u
xcc13 z out cap_cmim w=70u l=70u
xcc14 z out cap_cmim w=70u l=70u
xcc15 z out cap_cmim w=70u l=70u
xcc16 z out cap_cmim w=70u l=70u
xcc17 z out cap_cmim w=70u l=70u
xcc18 z out cap_cmim w=70u l=70u
xcc19 z out cap_cmim w=70u l=70u

* quiet switch drive
* The switch gates on sum and ce are fed through 1 us low-pass filters, so
* supply ripple on loop and avdd does not couple into the summing node and ce
* through the gate capacitance.
xrq avdd quiet vss rppd w=0.5u l=960u b=0 ; 500 kohm, drives gates only
xcq quiet vss cap_cmim w=36u l=36u ; 2 pF
xrl loop loop_quiet vss rppd w=0.5u l=960u b=0 ; 500 kohm, the loop closes in about 3 us
xcl loop_quiet vss cap_cmim w=36u l=36u ; 2 pF
xrlb loopb loopb_quiet vss rppd w=0.5u l=960u b=0 ; the follower branch hands over at the same pace
xclb loopb_quiet vss cap_cmim w=36u l=36u ; 2 pF

* summing network
* The switches sit on the summing-node side, where every one of them sees
* VREF, so their on-resistances match whatever the cell potential.
xr1 vsrc_buf n1 vss rppd w=5u l=144.5u b=0 ; 7.5 kohm, low for its noise, 720 um2 for matching
xr2 re_buf n2 vss rppd w=5u l=144.5u b=0 ; matches xr1
xr3 out n3 vss rppd w=5u l=144.5u b=0 ; follower branch, matches xr2
xs1 n1 quiet sum vss sg13_hv_nmos w=10u l=0.5u ng=2 ; always on, matches xs2
xs2 n2 loop_quiet sum vss sg13_hv_nmos w=10u l=0.5u ng=2 ; re branch, about 0.5 kohm at VREF
xs3 n3 loopb_quiet sum vss sg13_hv_nmos w=10u l=0.5u ng=2 ; follower branch, open with the loop

* ce switch
xscen out loop_quiet ce vss sg13_hv_nmos w=60u l=0.45u ng=6 ; about 130 ohm at 1.75 V and 3.0 V
xscep out loopb ce avdd sg13_hv_pmos w=20u l=0.4u ng=2 ; keeps ron under 200 ohm past 1.8 V, small for its well capacitance

.ends indigo_ctrl_amp
