.subckt indigo_level_shifter dvdd avdd vss in out outb

* input inverter on dvdd
xmip inb in dvdd dvdd sg13_hv_pmos w=4u l=0.45u ng=2 ; hv so the gate takes either rail
xmin inb in vss vss sg13_hv_nmos w=1u l=0.45u ; minimum length for speed

* cross-coupled latch
xmpa na nb avdd avdd sg13_hv_pmos w=0.6u l=0.6u ; weak so 1.08 v on the pull-downs wins
xmpb nb na avdd avdd sg13_hv_pmos w=0.6u l=0.6u ; weak so 1.08 v on the pull-downs wins
xmna na in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; overpowers xmpa with 1.08 v at ss 0 c
xmnb nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; overpowers xmpb with 1.08 v at ss 0 c

* supply-loss pull-ups
* With dvdd present each pull-up sits below threshold behind its two diodes,
* and the latch runs as before. Once dvdd falls they lift both latch nodes, so
* out and outb go low whatever the input was. The two stacks must stay apart,
* because a shared one conducts from the high node to the low one.
xmla1 la1 la1 avdd avdd sg13_hv_pmos w=0.3u l=10u ; diode, takes a vgs off the pull-up
xmla2 la2 la2 la1 avdd sg13_hv_pmos w=0.3u l=10u ; second diode, under 2 na at ff with dvdd up
xmua na dvdd la2 avdd sg13_hv_pmos w=0.3u l=10u ; about 1 na at ss 3 v once dvdd is gone
xmlb1 lb1 lb1 avdd avdd sg13_hv_pmos w=0.3u l=10u ; matches xmla1
xmlb2 lb2 lb2 lb1 avdd sg13_hv_pmos w=0.3u l=10u ; matches xmla2
xmub nb dvdd lb2 avdd sg13_hv_pmos w=0.3u l=10u ; matches xmua

* power-up preset
* na is coupled to avdd and nb to vss, so out comes up low at once when avdd
* rises before dvdd.
xcpa avdd na cap_cmim w=4u l=4u ; about 24 ff, a few times the node
xcpb nb vss cap_cmim w=4u l=4u ; about 24 ff, a few times the node

* output drivers
xmop out na avdd avdd sg13_hv_pmos w=4u l=0.45u ng=2 ; 50 ff in about 1 ns
xmon out na vss vss sg13_hv_nmos w=2u l=0.45u ; half the pmos for equal edges
xmobp outb nb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=2 ; 50 ff in about 1 ns
xmobn outb nb vss vss sg13_hv_nmos w=2u l=0.45u ; half the pmos for equal edges

.ends indigo_level_shifter
