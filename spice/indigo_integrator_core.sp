.subckt indigo_integrator_core avdd vss vref we int_out int_fb x cds_out rst rstb park parkb az azb ib

* bias
xmbias ib ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ; 10 uA reference at the top sources' density, a 10 um finger against their 50 um
xmtailref tail_feed ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ; 10 uA into the tail diode
xmtaildiode tail_feed tail_feed vss vss sg13_hv_nmos w=4u l=1u ng=1 ; a 35th of the tail, a 4 um finger against its 17.5 um
xmncascref ncasc_bias ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ; 10 uA into the nmos cascode bias
xmncascdiode ncasc_bias ncasc_bias ncasc_mid vss sg13_hv_nmos w=15u l=1u ng=1 ; nmos cascode density, a 15 um finger against their 25 um
xmncascdrop ncasc_mid ncasc_bias vss vss sg13_hv_nmos w=2u l=3.5u ng=1 ; triode, puts the sinks about 0.4 V above vss
xmpcascref pcasc_bias tail_feed vss vss sg13_hv_nmos w=4u l=1u ng=1 ; 10 uA out of the pmos cascode bias
xmpcascdiode pcasc_bias pcasc_bias pcasc_mid avdd sg13_hv_pmos w=10u l=1u ng=1 ; near the pmos cascode density, a 10 um finger against their 12.5 um
xmpcascdrop pcasc_mid pcasc_bias avdd avdd sg13_hv_pmos w=2u l=2.5u ng=1 ; triode, leaves the top sources about 0.5 V

* input pair and tail
xmtail tail tail_feed vss vss sg13_hv_nmos w=140u l=1u ng=8 ; 320 uA, wide for a low vdsat under the pair
xminp drain_left vref tail vss sg13_hv_nmos w=300u l=2u ng=6 ; long and wide for 1/f, near weak inversion
xminn drain_right we tail vss sg13_hv_nmos w=300u l=2u ng=6 ; matched to xminp
xmcascinp fold_left ib drain_left vss sg13_hv_nmos w=60u l=0.6u ng=2 ; keeps the pair's drain resistance off the fold
xmcascinn fold_right ib drain_right vss sg13_hv_nmos w=60u l=0.6u ng=2 ; matched to xmcascinp

* folded cascode
xmtopleft fold_left ib avdd avdd sg13_hv_pmos w=200u l=2u ng=4 ; 200 uA at 1 uA/um for output resistance and noise
xmtopright fold_right ib avdd avdd sg13_hv_pmos w=200u l=2u ng=4 ; matched to xmtopleft
xmpcascleft mirror pcasc_bias fold_left avdd sg13_hv_pmos w=25u l=1u ng=2 ; 38 uA, short to keep the fold pole high
xmpcascright int_out pcasc_bias fold_right avdd sg13_hv_pmos w=25u l=1u ng=2 ; matched to xmpcascleft
xmncascleft mirror ncasc_bias sink_left vss sg13_hv_nmos w=50u l=1u ng=2 ; low vdsat for the bottom of the swing
xmncascright int_out boost_out sink_right vss sg13_hv_nmos w=50u l=1u ng=2 ; matched to xmncascleft
xmsinkleft sink_left mirror vss vss sg13_hv_nmos w=50u l=3u ng=2 ; long for output resistance
xmsinkright sink_right mirror vss vss sg13_hv_nmos w=50u l=3u ng=2 ; matched to xmsinkleft

* gain boost on the output cascode
* Without it A0 falls to about 96 dB at the bottom of the swing, so sink_right is regulated to ncasc_mid.
xmboosttail boost_tail ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 ; 5 uA, half the reference, a 5 um finger against its 10 um
xmboostref boost_diode ncasc_mid boost_tail avdd sg13_hv_pmos w=2u l=2u ng=1 ; narrow, its large vsg lets boost_out reach the cascode gate
xmboostsense boost_out sink_right boost_tail avdd sg13_hv_pmos w=2u l=2u ng=1 ; matched to xmboostref
xmboostdiode boost_diode boost_diode vss vss sg13_hv_nmos w=2u l=4u ng=1 ; long mirror load for gain
xmboostload boost_out boost_diode vss vss sg13_hv_nmos w=2u l=4u ng=1 ; matched to xmboostdiode

* integrating capacitor, top plates on we
xcint1 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint2 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint3 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint4 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint5 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint6 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint7 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint8 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint9 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint10 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint11 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint12 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint13 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint14 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint15 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcint16 we int_fb cap_cmim w=18.26u l=18.26u ; 0.5 pF unit

* reset switch, dummies on we
xmrstn we rst int_fb vss sg13_hv_nmos w=4u l=0.45u ng=1 ; empties Cint well inside the reset
xmrstp we rstb int_fb avdd sg13_hv_pmos w=8u l=0.45u ng=2 ; twice the nmos for the weaker pmos
xmrstdn we rstb we vss sg13_hv_nmos w=2u l=0.45u ng=1 ; half-size dummy
xmrstdp we rst we avdd sg13_hv_pmos w=4u l=0.45u ng=1 ; half-size dummy

* input capacitor, top plates on x
xcin1 x cin_left cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcin2 x cin_left cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcin3 x cin_left cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcin4 x cin_left cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcin5 x cin_left cap_cmim w=18.26u l=18.26u ; 0.5 pF unit

* feedback capacitor, top plates on x
xcf1 x cds_out cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcf2 x cds_out cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcf3 x cds_out cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcf4 x cds_out cap_cmim w=18.26u l=18.26u ; 0.5 pF unit

* park switches, dummies on cin_left
* Parking on cds_out returns Cin's charge through the CDS amplifier, so none of it crosses the VREF source impedance.
xmparkn cin_left park cds_out vss sg13_hv_nmos w=2u l=0.45u ng=1 ; charges 2.5 pF in a few ns
xmparkp cin_left parkb cds_out avdd sg13_hv_pmos w=4u l=0.45u ng=1 ; twice the nmos
xmintn cin_left parkb int_fb vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xmparkn
xmintp cin_left park int_fb avdd sg13_hv_pmos w=4u l=0.45u ng=1 ; as xmparkp
xmparkdn cin_left parkb cin_left vss sg13_hv_nmos w=1u l=0.45u ng=1 ; half-size dummy
xmparkdp cin_left park cin_left avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; half-size dummy
xmintdn cin_left park cin_left vss sg13_hv_nmos w=1u l=0.45u ng=1 ; half-size dummy
xmintdp cin_left parkb cin_left avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; half-size dummy

* auto-zero switch, dummies on x
xmazn x az cds_out vss sg13_hv_nmos w=2u l=0.45u ng=1 ; small, its charge lands on Cf at S1
xmazp x azb cds_out avdd sg13_hv_pmos w=4u l=0.45u ng=1 ; twice the nmos
xmazdn x azb x vss sg13_hv_nmos w=1u l=0.45u ng=1 ; half-size dummy
xmazdp x az x avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; half-size dummy

.ends indigo_integrator_core
