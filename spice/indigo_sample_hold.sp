.subckt indigo_sample_hold avdd vss in out sh shb ib ref out_ref

* bias input
xmpd ib ib avdd avdd sg13_hv_pmos w=20u l=4u ng=4 ; low vdsat so the source copy keeps 0.3 v

* track switch and dummies
xmsn in sh hold vss sg13_hv_nmos w=2u l=0.45u ; settles 2 pf to 0.05% in well under 1.9 us
xmsp in shb hold avdd sg13_hv_pmos w=4u l=0.4u ng=2 ; twice the nmos to balance the charge
xmdn hold shb hold vss sg13_hv_nmos w=1u l=0.45u ; half size, takes back the nmos charge
xmdp hold sh hold avdd sg13_hv_pmos w=2u l=0.4u ; half size, takes back the pmos charge

* hold capacitor
xch hold vss cap_cmim w=36.5u l=36.5u ; 2 pf

* follower and its source
xmf vss hold out out sg13_hv_pmos w=120u l=1u ng=12 ; low vsg leaves xmcs 0.5 v at the top of the swing at ss
xmcs out ib avdd avdd sg13_hv_pmos w=100u l=4u ng=20 ; five times the input, 50 ua

* replica follower and its source on the cds reference: a quarter of xmf and
* xmcs, finger for finger, so out_ref sits one follower vsg above ref as out
* does above the held level, and out - out_ref drops that vsg
xmfr vss ref out_ref out_ref sg13_hv_pmos w=30u l=1u ng=3 ; a quarter of xmf, 10 um fingers
xmcsr out_ref ib avdd avdd sg13_hv_pmos w=25u l=4u ng=5 ; a quarter of xmcs, 12.5 ua

.ends indigo_sample_hold
