.subckt indigo_re_buffer avdd vss inp inn out ib

* bias
xmb ib ib avdd avdd sg13_hv_pmos w=20u l=2u ng=2 ; two 5 uA units for the 10 uA reference
xm5 tail bias avdd avdd sg13_hv_pmos w=120u l=2u ng=12 ; twelve units, 60 uA tail for a quiet pair
xm7 out bias avdd avdd sg13_hv_pmos w=220u l=2u ng=22 ; 22 units, 110 uA covers 74 uA into 6.75 kohm at bcs

* supply ripple filter on the source gates
xrf ib bias vss rppd w=0.5u l=96u b=0 ; 50 kohm
xcf1 avdd bias cap_cmim w=70u l=70u ; two 7.35 pF units, 0.7 us with xrf
xcf2 avdd bias cap_cmim w=70u l=70u

* input pair
* The pair shares one well tied to the tail, which keeps 1.75 V of input at 3.0 V.
xm1 d1 inn tail tail sg13_hv_pmos w=160u l=2u ng=16 ; 320 um2 a device for offset and 1/f, weak inversion for noise
xm2 a inp tail tail sg13_hv_pmos w=160u l=2u ng=16 ; matches xm1
xm3 d1 d1 vss vss sg13_hv_nmos w=24u l=10u ng=4 ; long, low gm and large area against pair noise and offset
xm4 a d1 vss vss sg13_hv_nmos w=24u l=10u ng=4 ; matches xm3

* output stage
xm6 out a vss vss sg13_hv_nmos w=44u l=4u ng=22 ; 110 uA near the gate level of xm3, little systematic offset

* compensation
xrz a z vss rppd w=1u l=12u b=0 ; 3 kohm, puts the miller zero in the left half plane
xcc z out cap_cmim w=64u l=64u ; 6 pF miller cap, about 4 MHz of loop

.ends indigo_re_buffer
