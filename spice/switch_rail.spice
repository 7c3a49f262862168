.subckt switch_rail pd vsw avdd dvdd vss

* POWER-DOWN INVERTER
xpd_p pd_b pd dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* REFERENCE
* A divider from avdd onto a diode, so vsw follows avdd and the diode's current biases the
* tail. In pd the divider is cut below the diode and rises to avdd, so a cascode on dvdd
* takes that voltage off the enable device.
xref_top avdd reference vss rhigh w=0.5u l=368u b=0   ; with xref_bottom sets the reference at 0.54 of avdd above the diode
xref_bottom reference bias vss rhigh w=0.5u l=432u b=0
xbias bias bias bias_source vss sg13_hv_nmos w=1u l=2u ng=1   ; about 1 uA
xbias_cascode bias_source dvdd bias_switch vss sg13_hv_nmos w=2u l=0.6u ng=1
xbias_enable bias_switch pd_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* ERROR AMPLIFIER
* The feedback device draws its share of the tail from vsw itself, so the tail current is
* also the rail's least load, and in pd no device of the pair has avdd across its oxide.
xtail common bias tail_source vss sg13_hv_nmos w=24u l=2u ng=1   ; 24 times xbias, for the loop to recover the rail's five MIMs within a cycle
xtail_cascode tail_source dvdd tail_switch vss sg13_hv_nmos w=48u l=0.6u ng=1
xtail_enable tail_switch pd_b vss vss sg13_hv_nmos w=48u l=0.6u ng=1
xinput_reference gate reference common vss sg13_hv_nmos w=15u l=1u ng=1   ; weak inversion for gain at a few uA, as wide as the tail is strong so that the rail's level keeps its offset
xinput_rail vsw vsw common vss sg13_hv_nmos w=15u l=1u ng=1   ; matches xinput_reference

* PASS DEVICE
* The pass device mirrors the diode forty times, so vsw with its decoupling is the loop's
* only slow node and needs no compensation. xgain takes the first microamps of
* xinput_reference before the diode conducts, which gives the loop gain near its quiet
* point and holds the pass device's gate at avdd in pd. The cascode on dvdd keeps the
* pass device's drain off vss in pd.
xmirror gate gate avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
xgain avdd gate vss rhigh w=0.5u l=135u b=0   ; about 400 kohm
xpass pass_drain gate avdd avdd sg13_hv_pmos w=80u l=0.5u ng=8   ; up to about 0.4 mA, to recover a full-scale capture within a cycle
xpass_cascode vsw dvdd pass_drain avdd sg13_hv_pmos w=80u l=0.5u ng=8

* POWER-DOWN CLAMP
xclamp vsw pd vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* DECOUPLING
* MIM rather than MOS gate oxide, so the value does not move with the rail's level and
* no further hv oxide carries the rail in pd and at start-up.
xdecouple1 vsw vss cap_cmim w=80u l=80u   ; five of about 9.6 pF, sized by the drawn cells' full-scale capture, 16 pC at ff_hot
xdecouple2 vsw vss cap_cmim w=80u l=80u
xdecouple3 vsw vss cap_cmim w=80u l=80u
xdecouple4 vsw vss cap_cmim w=80u l=80u
xdecouple5 vsw vss cap_cmim w=80u l=80u
.ends switch_rail
