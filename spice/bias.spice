.subckt bias iref pd vbp vcp avdd dvdd vss

* INPUT DIODE
xmn_in nb nb vss vss sg13_hv_nmos w=16u l=2u ng=8 ; long for mirror accuracy
xmnc_in iref iref nb vss sg13_hv_nmos w=10u l=1u ng=2 ; cascode diode, sets the copies' drain level

* NMOS COPIES
xmn_ref nr nb vss vss sg13_hv_nmos w=16u l=2u ng=8 ; same as the input diode, 1:1
xmnc_ref nrc iref nr vss sg13_hv_nmos w=10u l=1u ng=2 ; same as the cascode diode
xmn_cas ncs nb vss vss sg13_hv_nmos w=8u l=2u ng=4 ; half the input width, 11 uA for the cascode bias

* PD CUT SWITCHES
xmsw_ref vbp enable nrc vss sg13_hv_nmos w=10u l=0.45u ng=2 ; wide for a small drop at 22 uA
xmsw_cas vcp enable ncs vss sg13_hv_nmos w=4u l=0.45u ng=1 ; small current, gate well above source

* PMOS REFERENCE
* The eight sources and the eight cascodes share one middle node, so the
* reference stays a valid netlist with any single line removed.
xmp_src0 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src1 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src2 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src3 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src4 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src5 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src6 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_src7 pm vbp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ; array unit source
xmp_cas0 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas1 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas2 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas3 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas4 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas5 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas6 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode
xmp_cas7 vbp vcp pm avdd sg13_hv_pmos w=5u l=1u ng=1 ; array unit cascode

* CASCODE GATE BRANCH
* The upper diode is 20 unit sources at a fifth of their current density, so it
* sets the source's Vds to its Vth plus part of its overdrive and tracks both.
xmp_cgs ncg ncg avdd avdd sg13_hv_pmos w=50u l=4u ng=5 ; 20 unit sources in parallel
xmp_cgc vcp vcp ncg avdd sg13_hv_pmos w=20u l=1u ng=4 ; 4 unit cascodes at the unit current density

* LEVEL SHIFTER
xmn_inv pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum logic inverter
xmp_inv pdb pd dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 ; minimum logic inverter
xmn_ls1 pd_hv_n pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; wide, driven from 1.08 V at ss_cold
xmn_ls2 pd_hv pdb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; wide, driven from 1.08 V at ss_cold
xmp_ls1 pd_hv_n pd_hv avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak so the NMOS wins
xmp_ls2 pd_hv pd_hv_n avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak so the NMOS wins
xmn_en enable pd_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; small load, static
xmp_en enable pd_hv avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; small load, static

* PD PULL-UPS
xmp_pu_bp vbp enable avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; discharges the vbp decoupling quickly
xmp_pu_cp vcp enable avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; discharges the vcp decoupling quickly

* DECOUPLING
xc_bp vbp avdd cap_cmim w=45u l=45u ; about 3 pF, kept small for a short wake-up
xc_cp vcp avdd cap_cmim w=26u l=26u ; about 1 pF, vcp needs less than vbp

.ends bias
