.subckt dac_cell t ck d outp outn vsw avdd dvdd vss

* INPUT INVERTER
xinv_p tb t dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; twice the nmos for equal edges
xinv_n tb t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum, one write gate of load

* LATCH
xpull_p latch_p latch_n vsw vsw sg13_hv_pmos w=0.3u l=1.5u ng=1   ; weak, so the write stack wins with 1.08 V of gate drive, yet half the length it had on avdd for a fast regeneration
xpull_n latch_n latch_p vsw vsw sg13_hv_pmos w=0.3u l=1.5u ng=1   ; matches xpull_p
xkeep_p latch_p latch_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; holds the low node between pulses
xkeep_n latch_n latch_p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; matches xkeep_p

* WRITE STACK
xdata_p latch_p t write_p vss sg13_hv_nmos w=3u l=0.45u ng=1   ; write margin at ss, avdd 3.63 V, dvdd 1.08 V
xdata_n latch_n tb write_n vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches xdata_p
xclock_p write_p ck vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xclock_n write_n ck vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches xclock_p

* SWITCH DRIVERS
* Two inverters for each gate, so the gate that falls follows the latch node that the
* write pulls down. One inverter from the other node would wait for the weak pull-up and
* turn the old switch off before the new one turns on.
xpre_p_up pre_p latch_p vsw vsw sg13_hv_pmos w=0.6u l=0.45u ng=1   ; fast rise on a write
xpre_p_down pre_p latch_p vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpre_n_up pre_n latch_n vsw vsw sg13_hv_pmos w=0.6u l=0.45u ng=1   ; matches xpre_p_up
xpre_n_down pre_n latch_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xdrive_p_up gp pre_p vsw vsw sg13_hv_pmos w=0.3u l=1u ng=1   ; slow rise, so the gates cross low
xdrive_p_down gp pre_p vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; fast fall
xdrive_n_up gn pre_n vsw vsw sg13_hv_pmos w=0.3u l=1u ng=1   ; matches xdrive_p_up
xdrive_n_down gn pre_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; matches xdrive_p_down

* SWITCH PAIR
xswitch_p outp gp d avdd sg13_hv_pmos w=4u l=0.4u ng=2   ; wide for a low common node and headroom above it
xswitch_n outn gn d avdd sg13_hv_pmos w=4u l=0.4u ng=2   ; matches xswitch_p
.ends dac_cell
