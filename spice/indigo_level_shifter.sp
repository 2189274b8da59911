.subckt indigo_level_shifter dvdd avdd vss in out outb

* input inverter on dvdd
xmip inb in dvdd dvdd sg13_hv_pmos w=4u l=0.45u ng=2 ; hv so the gate takes either rail
xmin inb in vss vss sg13_hv_nmos w=1u l=0.45u ; minimum length for speed

* cross-coupled latch
xmpa na nb avdd avdd sg13_hv_pmos w=0.6u l=0.6u ; weak so 1.08 v on the pull-downs wins
xmpb nb na avdd avdd sg13_hv_pmos w=0.6u l=0.6u ; weak so 1.08 v on the pull-downs wins
xmna na in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; overpowers xmpa with 1.08 v at ss 0 c
xmnb nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; overpowers xmpb with 1.08 v at ss 0 c

* safe state: na high and nb low, so out low and outb high, as with in low
* With dvdd present xmd holds det low and the pull-up's nanoampere runs into it.
* Once dvdd falls the pull-up lifts det, a node of a few femtofarads, within
* microseconds, and xmr takes nb down, so the latch settles as for in low.
xml1 l1 l1 avdd avdd sg13_hv_pmos w=0.3u l=10u ; diode, takes a vgs off the pull-up
xml2 l2 l2 l1 avdd sg13_hv_pmos w=0.3u l=10u ; second diode, about 2 na at ff 3.6 v with dvdd up
xmu det dvdd l2 avdd sg13_hv_pmos w=0.3u l=10u ; about 1 na at ss 3 v once dvdd is gone
xmd det dvdd vss vss sg13_hv_nmos w=1u l=0.45u ; on from 1.08 v, holds det against the kick of nb through xmr
xmr nb det vss vss sg13_hv_nmos w=1u l=0.45u ; beats xmpb once det is a vth up
xcd det vss cap_cmim w=1.2u l=1.2u ; about 2 ff, so det has a path as the supplies start from zero
xmk nb na vss vss sg13_hv_nmos w=1u l=0.45u ; holds nb down as na rises, and helps it fall with dvdd up

* power-up preset: na is coupled to avdd, so out comes up low at once when
* avdd rises before dvdd
xcp avdd na cap_cmim w=4u l=4u ; about 24 ff, a few times the node

* output drivers
xmop out na avdd avdd sg13_hv_pmos w=4u l=0.45u ng=2 ; 50 ff in about 1 ns
xmon out na vss vss sg13_hv_nmos w=2u l=0.45u ; half the pmos for equal edges
xmobp outb nb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=2 ; 50 ff in about 1 ns
xmobn outb nb vss vss sg13_hv_nmos w=2u l=0.45u ; half the pmos for equal edges

.ends indigo_level_shifter
