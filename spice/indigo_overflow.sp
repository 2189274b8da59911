.subckt indigo_overflow avdd vss dvdd vref sense ib en enb over

* Each side trips when the sense device carries 1.5 uA more than its tail,
* which puts about 0.65 V between the integrator output and VREF. Full scale
* spans at most 0.52 V (ff, 7.5 us of integration).

* nmos bias
xmnref nbias ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ; 2 uA from the 1 uA/um reference
xmndiode nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 ; long for matching with the tails

* high side, nmos pair
xmhtail1 hsa nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 ; 2 uA tail
xmhtail2 hsb nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 ; matched to xmhtail1
xmhsense hd sense hsa vss sg13_hv_nmos w=10u l=1u ng=1 ; near weak inversion, small Vgs difference
xmhref avdd vref hsb vss sg13_hv_nmos w=10u l=1u ng=1 ; matched to xmhsense
xrh hsa hsb vss rppd w=1u l=52u b=19 ; 270 kohm, body effect on the sense device adds about 0.25 V
xmhdiode hd hd avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ; mirrors the sense current
xmhcopy high hd avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ; unity copy
xmhthreshold high nbias vss vss sg13_hv_nmos w=3.5u l=4u ng=1 ; 3.5 uA, the tail plus the 1.5 uA step
xmhoff high enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds the node low in power-down

* low side, pmos pair
xmltail1 lsa ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ; 2 uA tail
xmltail2 lsb ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ; matched to xmltail1
xmlsense ld sense lsa lsa sg13_hv_pmos w=10u l=1u ng=1 ; own well on its source, free of body effect
xmlref vss vref lsb lsb sg13_hv_pmos w=10u l=1u ng=1 ; matched to xmlsense
xrl lsa lsb vss rppd w=1u l=72u b=19 ; 375 kohm, no body effect on this side
xmldiode ld ld vss vss sg13_hv_nmos w=2u l=4u ng=1 ; mirrors the sense current
xmlcopy lown ld vss vss sg13_hv_nmos w=2u l=4u ng=1 ; unity copy
xmlthreshold lown ib avdd avdd sg13_hv_pmos w=3.5u l=2u ng=1 ; 3.5 uA, as xmhthreshold
xmloff lown en avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; holds the node high in power-down

* either side, on avdd
xmhip highb high avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ; small logic gate
xmhin highb high vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; small logic gate
xmnap overh highb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ; nand of highb and lown
xmnbp overh lown avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xmnap
xmnan overh highb nand_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ; series pair, twice as wide
xmnbn nand_mid lown vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xmnan

* over on dvdd
* Two stages, so over stays low while avdd is absent.
xmkp overn overh dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 ; small logic gate
xmkn overn overh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; small logic gate
xmop over overn dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 ; drives the synchroniser
xmon over overn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; drives the synchroniser

.ends indigo_overflow
