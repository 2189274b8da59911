.subckt indigo_bias avdd vss dvdd en enb ib_ctrl ib_re ib_vsrc ib_int ib_cds ib_sh bias_ok

* power-down clamps
xmcp1 pg en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcp2 pc en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcn1 ng enb vss vss sg13_hv_nmos w=1u l=0.45u ; switch, short and narrow
xmcn2 cb enb vss vss sg13_hv_nmos w=1u l=0.45u ; switch, short and narrow
xmcn3 no enb vss vss sg13_hv_nmos w=1u l=0.45u ; switch, short and narrow
xmcn4 su enb vss vss sg13_hv_nmos w=1u l=0.45u ; switch, short and narrow
xmcn5 tm enb vss vss sg13_hv_nmos w=1u l=0.45u ; switch, short and narrow

* beta multiplier, about 2.6 ua a branch
xmpa pg pg avdd avdd sg13_hv_pmos w=8u l=4u ng=2 ; long for mirror accuracy
xmpb ng pg avdd avdd sg13_hv_pmos w=8u l=4u ng=2 ; matches xmpa
xmn1 ng ng vss vss sg13_hv_nmos w=5u l=2u ; weak inversion at 2.6 ua
xmn2 pg ng ns vss sg13_hv_nmos w=40u l=2u ng=8 ; eight times xmn1
xrs ns vss vss rppd w=1u l=30u b=3 ; 32 kohm sets the ptat current

* Subthreshold leakage alone would start the multiplier within a few hundred
* microseconds when hot, so a weak pull-up holds pg off until xms acts.
xmpk pg vss avdd avdd sg13_hv_pmos w=0.3u l=40u ; about 0.6 ua, far above the leakage

* start-up
* su is fed from en, so it can only rise while the bias is enabled. While the
* multiplier carries no current xmsr is off, su sits near en and xms pulls pg
* down. Once ng comes up xmsr empties su and xms turns off, leaving only the
* 0.4 ua of the feed.
xmsf1 su vss sf avdd sg13_hv_pmos w=0.3u l=40u ; feed, about 0.4 ua with xmsf2
xmsf2 sf vss en avdd sg13_hv_pmos w=0.3u l=40u ; second half of the feed
xms pg su vss vss sg13_hv_nmos w=1u l=2u ; tens of ua, far above xmpk
xmsr su ng vss vss sg13_hv_nmos w=5u l=2u ; copy of xmn1, 2.6 ua against the feed

* vgs over r reference
* The output is taken from vgs(xmr1)/xrr alone. With xmr1 in weak inversion at
* the ptat current its vgs falls fast enough with temperature to cancel the
* rppd spread, so the current holds within a few percent over the corners.
xmpf cb pg avdd avdd sg13_hv_pmos w=8u l=4u ng=2 ; matches xmpa
xmr1 cb vr vss vss sg13_hv_nmos w=12u l=2u ng=2 ; width trimmed for the flattest corner spread
xmr2 pc cb vr vss sg13_hv_nmos w=4u l=1u ; follower, any size with a volt of headroom
xrr vr vss vss rppd w=1u l=31u b=15 ; 132 kohm, 5 ua
xmpc pc pc avdd avdd sg13_hv_pmos w=8u l=4u ng=2 ; long for mirror accuracy

* Leakage of xmpf would otherwise bias xmr1 and let the reference creep up
* with the multiplier off, so cb is held low for as long as su is high.
xmbl cb su vss vss sg13_hv_nmos w=0.3u l=2u ; weak, only has to beat leakage

* output mirror, 10 ua each
xmpo no pc avdd avdd sg13_hv_pmos w=16u l=4u ng=4 ; twice xmpc
xmno no no vss vss sg13_hv_nmos w=4u l=4u ; long against the drain voltage of the loads
xmo1 ib_ctrl no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno
xmo2 ib_re no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno
xmo3 ib_vsrc no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno
xmo4 ib_int no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno
xmo5 ib_cds no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno
xmo6 ib_sh no vss vss sg13_hv_nmos w=4u l=4u ; copy of xmno

* output clamps
* Each load's diode would otherwise float down from AVDD once the bias stops, and
* its block drew microamperes for a hundred microseconds after a loss of DVDD.
xmcl1 ib_ctrl en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcl2 ib_re en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcl3 ib_vsrc en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcl4 ib_int en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcl5 ib_cds en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow
xmcl6 ib_sh en avdd avdd sg13_hv_pmos w=1u l=0.45u ; switch, short and narrow

* ready timer
xmpt tm pc avdd avdd sg13_hv_pmos w=1.6u l=4u ; a fifth of xmpc, 1 ua
xct tm vss cap_cmim w=18.26u l=18.26u ; 0.5 pf, trips about 1.2 us after the start

* ready level
* tm must climb past three stacked vgs (2.4 v at tt) rather than a fraction of
* avdd, so bias_ok also waits for avdd to be high enough for the outputs.
* xmd4 then shorts the stack, so dt falls the whole way and the level latches.
xmd1 dt tm ds1 vss sg13_hv_nmos w=2u l=1u ; sets the trip level with the stack
xmd2 ds1 ds1 ds2 vss sg13_hv_nmos w=2u l=1u ; trip at 2.7 v ss, 1.9 v ff
xmd3 ds2 ds2 vss vss sg13_hv_nmos w=2u l=1u ; trip at 2.7 v ss, 1.9 v ff
xmd4 ds1 okh vss vss sg13_hv_nmos w=1u l=1u ; switch, short and narrow
xmdl dt vss avdd avdd sg13_hv_pmos w=0.3u l=40u ; 0.75 ua once ready
xcdt avdd dt cap_cmim w=6u l=6u ; holds dt at avdd while avdd ramps and xmdl is still off
xmrp okh dt avdd avdd sg13_hv_pmos w=1u l=0.45u ; strong, so okh rises before dt is near the stack
xmrn okh dt vss vss sg13_hv_nmos w=0.3u l=2u ; weak, as above

* bias_ok on dvdd
* Two stages, so bias_ok stays low while avdd is still absent.
xmkp okn okh dvdd dvdd sg13_hv_pmos w=1u l=0.45u ; small logic gate
xmkn okn okh vss vss sg13_hv_nmos w=1u l=0.45u ; small logic gate
xmop bias_ok okn dvdd dvdd sg13_hv_pmos w=2u l=0.45u ; drives the synchroniser
xmon bias_ok okn vss vss sg13_hv_nmos w=1u l=0.45u ; drives the synchroniser

.ends indigo_bias
