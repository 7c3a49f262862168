.subckt dac_cell t ck d outp outn avdd dvdd vss

* INPUT INVERTER
xinv_p tb t dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; twice the nmos for equal edges
xinv_n tb t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum, one write gate of load

* LATCH
xpull_gp gp gn avdd avdd sg13_hv_pmos w=0.3u l=3u ng=1   ; weak, so the write stack wins with 1.08 V of gate drive
xpull_gn gn gp avdd avdd sg13_hv_pmos w=0.3u l=3u ng=1   ; matches xpull_gp
xkeep_gp gp gn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; holds the low node between pulses
xkeep_gn gn gp vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; matches xkeep_gp

* WRITE STACK
* The clocked devices sit next to the latch nodes, so edges of t and tb at the launch
* edge reach only the stack's middle nodes while ck is low.
xclock_gp gp ck write_gp vss sg13_hv_nmos w=3u l=0.45u ng=1   ; 2.0 ns clock to crossing at ss, -40 C, avdd 3.63 V (cell bench)
xclock_gn gn ck write_gn vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches xclock_gp
xdata_gp write_gp t vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; full gate drive from t, source at vss
xdata_gn write_gn tb vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches xdata_gp

* SWITCH PAIR
xswitch_p outp gp d avdd sg13_hv_pmos w=4u l=0.4u ng=1   ; wide for a low common node and headroom above it
xswitch_n outn gn d avdd sg13_hv_pmos w=4u l=0.4u ng=1   ; matches xswitch_p
.ends dac_cell
