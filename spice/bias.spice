.subckt bias iref pd vbp vcp avdd dvdd vss

* INPUT DIODE
* Long and wide at a low gm/Id, because the diode and its copy set the current
* of every unit at once and no row of the array averages their mismatch.
xmn_in nb nb ns vss sg13_hv_nmos w=32u l=16u ng=4 ; gm/Id about 4.6 at ss_cold
xmsw_in ns dvdd vss vss sg13_hv_nmos w=40u l=0.6u ng=8 ; always on, matches the drop of xmsw_ref
xmnc_in iref iref nb vss sg13_hv_nmos w=40u l=1u ng=8 ; wide cascode diode, spares iref headroom

* NMOS COPIES
xmn_ref nr nb nrs vss sg13_hv_nmos w=32u l=16u ng=4 ; same as the input diode, 1:1
xmnc_ref vbp iref nr vss sg13_hv_nmos w=40u l=1u ng=8 ; same as the cascode diode
xmn_cas vcp nb ncs vss sg13_hv_nmos w=16u l=16u ng=2 ; half the input width, 11 uA for the cascode bias

* The copy's channel forms again at release and takes part of its charge from
* nr, which floats in pd. Without this capacitor nr rose to 7.3 V at ff_hot.
xc_nr nr vss cap_cmim w=36u l=36u ; about 2 pF, nr rises by about 0.3 V

* PD CUT SWITCHES
* The copies are cut at their sources, which stay below nb - Vth in pd, so the
* switches swing between vss and dvdd only.
xmsw_ref nrs pdb vss vss sg13_hv_nmos w=40u l=0.6u ng=8 ; about 4 mV at 22 uA
xmsw_cas ncs pdb vss vss sg13_hv_nmos w=10u l=0.6u ng=2 ; small current, its drop only moves vcp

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

* PD INVERTER
xmn_inv pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum logic inverter
xmp_inv pdb pd dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 ; minimum logic inverter

* LEVEL SHIFTER
* The NMOS cascodes have their gates at dvdd and keep the inputs below it. The
* PMOS cascodes have theirs at the clamp level and stop the latch nodes about
* |Vtp| above it. With dvdd there, ls_top2 fell only to 2.29 V at ss_cold, which
* left xmp_release nearly off and the wake at 1.89 us. ls_top2 is low in
* normal operation.
xmn_ls1 ls_in1 pd vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; wide, driven from 1.08 V at ss_cold
xmn_ls2 ls_in2 pdb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; wide, driven from 1.08 V at ss_cold
xmnc_ls1 ls_mid1 dvdd ls_in1 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as the inputs
xmnc_ls2 ls_mid2 dvdd ls_in2 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as the inputs
xmpc_ls1 ls_mid1 clamp ls_top1 avdd sg13_hv_pmos w=2u l=0.5u ng=1
xmpc_ls2 ls_mid2 clamp ls_top2 avdd sg13_hv_pmos w=2u l=0.5u ng=1
xmp_ls1 ls_top1 ls_top2 avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak so the NMOS wins
xmp_ls2 ls_top2 ls_top1 avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak so the NMOS wins

* CLAMP LEVEL
* Three PMOS diodes below avdd, each in a well of its own, so the level is about
* avdd - 3 Vth: near 0.4 V at ss_cold with avdd 2.97 V and above 1 V with avdd
* 3.63 V. A dvdd-based level left the pull-ups under 0.2 V of overdrive at ss_cold.
xmp_clamp1 clamp_a clamp_a avdd avdd sg13_hv_pmos w=1u l=2u ng=1
xmp_clamp2 clamp_b clamp_b clamp_a clamp_a sg13_hv_pmos w=1u l=2u ng=1
xmp_clamp3 clamp clamp clamp_b clamp_b sg13_hv_pmos w=1u l=2u ng=1
xmn_clamp clamp nb vss vss sg13_hv_nmos w=0.15u l=16u ng=1 ; about 0.1 uA, a copy of the input diode
xc_clamp clamp avdd cap_cmim w=18u l=18u ; about 0.5 pF, holds the level while pull_gate moves

* PULL-UP DRIVER
* pull_gate falls through the cascodes to about the clamp level plus |Vtp| in pd
* and rises through xmp_release after it. A stage of its own keeps the latch
* free of the pull-ups' gate load.
xmn_drive drive_in pd vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xmnc_drive drive_mid dvdd drive_in vss sg13_hv_nmos w=4u l=0.6u ng=1
xmpc_drive drive_mid clamp pull_gate avdd sg13_hv_pmos w=4u l=0.5u ng=1
xmp_release pull_gate ls_top2 avdd avdd sg13_hv_pmos w=8u l=0.5u ng=2 ; driven from the latch's clamped low level

* LOW-LEVEL HOLDS
* A latch node or pull_gate that a cascode has pulled down to its level is then held
* by leakage alone, femtoamperes at -40 C. A follower from clamp_b keeps each above
* about clamp_b - Vtn, under the cascodes' level, so the PMOS gates on them stay
* within 3.3 V.
xmn_hold1 avdd clamp_b ls_top1 vss sg13_hv_nmos w=0.3u l=1u ng=1 ; off unless leakage pulls the node down
xmn_hold2 avdd clamp_b ls_top2 vss sg13_hv_nmos w=0.3u l=1u ng=1 ; as xmn_hold1
xmn_hold_pull avdd clamp_b pull_gate vss sg13_hv_nmos w=0.3u l=1u ng=1 ; as xmn_hold1

* PD PULL-UPS
xmp_pu_bp vbp pull_gate avdd avdd sg13_hv_pmos w=32u l=0.5u ng=8 ; vbp decoupling and the array gates
xmp_pu_cp vcp pull_gate avdd avdd sg13_hv_pmos w=16u l=0.5u ng=4 ; vcp needs less than vbp

* DECOUPLING
xc_bp vbp avdd cap_cmim w=45u l=45u ; about 3 pF, kept small for a short wake-up
xc_cp vcp avdd cap_cmim w=26u l=26u ; about 1 pF, vcp needs less than vbp

.ends bias
