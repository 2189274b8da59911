.subckt indigo_supply_monitor avdd vss dvdd vref en enb avdd_ok

* AVDD_OK is high while a divider of avdd is above vref. While avdd_ok is low
* xrb2 is shorted, so the rising trip is vref (xrt + xrb1) / xrb1 = 2.86 v; once
* it is high xrb2 joins the lower leg and the falling trip is 2.77 v. Every switch
* of the block is off with enb high, so en is not needed.

* divider, 2.1 ua at 3.3 v
xmsw top enb avdd avdd sg13_hv_pmos w=2u l=0.45u ; switch, 3 kohm against 1.6 mohm
xrt top tap vss rppd w=0.5u l=48u b=35 ; upper leg, 900 kohm
xrb1 tap hy vss rppd w=0.5u l=48u b=27 ; lower leg, 700 kohm, same segments as xrt
xrb2 hy vss vss rppd w=0.5u l=40u b=1 ; hysteresis, 41 kohm
xmhy hy okn vss vss sg13_hv_nmos w=2u l=0.45u ; shorts xrb2 while avdd_ok is low, 3 kohm on dvdd

* comparator, pmos pair on a triode tail
* out is taken on the tap's side, so the pair lifts it while the tap is below
* vref, and pulls it down only through the mirror of the vref side: while the
* tail or the mirror is still coming up after en, out stays high. The divider
* is switched at the top, so the tap starts from 0 v.
xmt cs enb avdd avdd sg13_hv_pmos w=0.3u l=40u ; tail and switch, 0.4 ua at the trip
xm1 out tap cs avdd sg13_hv_pmos w=8u l=4u ng=2 ; large for offset, well on avdd to keep cs light
xm2 d2 vref cs avdd sg13_hv_pmos w=8u l=4u ng=2 ; matches xm1
xm3 d2 d2 vss vss sg13_hv_nmos w=2u l=8u ; long, its mismatch is divided by the pair's gain
xm4 out d2 vss vss sg13_hv_nmos w=2u l=8u ; matches xm3
* Held at dvdd rather than avdd, so xm1 cannot carry the clamp's current on
* through xm2 into the mirror.
xmcl dvdd enb out vss sg13_hv_nmos w=1u l=0.45u ; holds out high while off

* okh on avdd, high when avdd is in range and low while off or unpowered
* The load is fed from cs and has the gate and the well of xm2, so it conducts
* only where xm2 does. The tap side of the pair has by then been lifting out,
* so okh stays low while out lags a fast avdd ramp or a weak tail at low avdd.
xmg okh out vss vss sg13_hv_nmos w=1u l=1u ; gain stage, out reaches 1.9 v when high
xmgv okh vref cs avdd sg13_hv_pmos w=1u l=1u ; load, a share of the tail

* avdd_ok on dvdd
* Two stages, so avdd_ok stays low while avdd is still absent.
xmkp okn okh dvdd dvdd sg13_hv_pmos w=1u l=0.45u ; small logic gate
xmkn okn okh vss vss sg13_hv_nmos w=1u l=0.45u ; small logic gate
xmop avdd_ok okn dvdd dvdd sg13_hv_pmos w=2u l=0.45u ; drives the synchroniser
xmon avdd_ok okn vss vss sg13_hv_nmos w=1u l=0.45u ; drives the synchroniser

.ends indigo_supply_monitor
