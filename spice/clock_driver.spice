.subckt clock_driver clk pd ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vsw avdd dvdd vss

* DELAY LINE
* The input is NAND(clk, not pd), so pd holds the ramp charged and the sense inverter
* still. After release no pulse can fire until clk has been high once, and the ramp
* charges through one PMOS as before.
xpd_p pd_b pd dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; minimum
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum
xdelay_p clk_b clk dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1   ; strong, so the resistor and not this device sets the ramp
xdelay_hold_p clk_b pd_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; holds the ramp charged in pd only, so no speed needed
xdelay_n clk_b clk delay_stack vss sg13_lv_nmos w=1u l=0.13u ng=1   ; resets the ramp within the high half period, and next to the output so that the stack node stays off the ramp
xdelay_hold_n delay_stack pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as xdelay_n
xdelay_r clk_b ramp vss rppd w=0.5u l=19u b=0   ; rppd, because rsil changes by a factor of 1.57 from -40 to 105 C and the window is 3 to 5 ns
xdelay_c ramp vss cap_cmim w=14u l=14u   ; with the resistor, sets the pulse width
xsense_p late ramp dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2   ; trips near dvdd - |Vtp|, earlier at the slow corners where the RC is long
xsense_n late ramp vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1   ; weak against xsense_p, yet strong enough to pull late and its wire down at once
xlate_p late_b late dvdd dvdd sg13_lv_pmos w=1.8u l=0.13u ng=1   ; drives the pulse gate's pair and their drawn wire
xlate_n late_b late vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1

* PULSE GATE
* The pulse ends when both the RC delay and the replica cell have finished. The node floats
* high between the two, so a weak keeper holds it.
xgate_pd_p stack_pd pd dvdd dvdd sg13_lv_pmos w=3.6u l=0.13u ng=1   ; three in series, wide for the 24 fF of drawn wire on pulse
xgate_late_p stack_late late_b stack_pd dvdd sg13_lv_pmos w=3.6u l=0.13u ng=1   ; three in series
xgate_clk_p pulse clk stack_late dvdd sg13_lv_pmos w=3.6u l=0.13u ng=1   ; next to the output, so the falling clk edge starts the pulse at once
xgate_clk_n pulse clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xgate_pd_n pulse pd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xgate_late_n pulse late_b stack_end vss sg13_lv_nmos w=2.4u l=0.13u ng=1   ; in series with the replica's end
xgate_end_n stack_end replica_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; turns on as the replica's rising node passes its threshold
xgate_keep_p pulse pulse_inv dvdd dvdd sg13_lv_pmos w=0.15u l=1u ng=1   ; weak, loses to every pull-down

* REPLICA CELL
* The latch and write stack of a cell on vsw, with its data input high and a MIM load on
* the node that the write pulls down, so the write reaches the trip point of the done
* inverter at 1.3 to 2.7 times a cell's write time over the corners. Every pulse writes
* it, and clk high sets it back. The other node rises too slowly on vsw to drive the pulse
* gate itself, so the inverter, tripping low on replica_a, drives replica_b. Its clock
* has a row driver of its own, because a replica gate on a row of real cells made KLU
* take ten Newton iterations a time point in the cell bench.
xreplica_pull_a replica_a replica_rise vsw vsw sg13_hv_pmos w=0.3u l=1.5u ng=1   ; as the cell
xreplica_pull_rise replica_rise replica_a vsw vsw sg13_hv_pmos w=0.3u l=1.5u ng=1   ; as the cell
xreplica_keep_a replica_a replica_rise vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; as the cell
xreplica_keep_rise replica_rise replica_a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; as the cell
xreplica_data replica_a dvdd replica_write vss sg13_hv_nmos w=3u l=0.45u ng=1   ; as the cell, with t high
xreplica_load replica_a vss cap_cmim w=4.2u l=4.2u   ; about 27 fF, and 12 fF of drawn wire on replica_a
xreplica_clock replica_write ck_replica vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; as the cell
xreplica_reset replica_rise clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; 50 ns to set it back, and the drain load of the cell's other stack
xreplica_pre_p replica_pre replica_rise vsw vsw sg13_hv_pmos w=0.6u l=0.45u ng=1   ; the load of the cell's switch driver
xreplica_pre_n replica_pre replica_rise vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; the load of the cell's switch driver
xreplica_done_p replica_b replica_a vsw vsw sg13_hv_pmos w=0.5u l=0.45u ng=1   ; weak against xreplica_done_n, so it trips late in the write
xreplica_done_n replica_b replica_a vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* BUFFER CHAIN
xbuffer1_p pulse_inv pulse dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1   ; fan-out of about four per stage
xbuffer1_n pulse_inv pulse vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1   ; half the pmos
xbuffer2_p pulse_buf pulse_inv dvdd dvdd sg13_lv_pmos w=6u l=0.13u ng=2   ; fan-out of about four
xbuffer2_n pulse_buf pulse_inv vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; half the pmos
xbuffer3_p pulse_b pulse_buf dvdd dvdd sg13_lv_pmos w=16u l=0.13u ng=4   ; drives the 16 row drivers
xbuffer3_n pulse_b pulse_buf vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; half the pmos

* ROW DRIVERS
xrow_replica_p ck_replica pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; as every row
xrow_replica_n ck_replica pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; as every row
xrow_replica_c ck_replica vss cap_cmim w=11u l=11u   ; a row of 16 cells and its wire
xrow0_p ck0 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow0_n ck0 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow1_p ck1 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow1_n ck1 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow2_p ck2 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow2_n ck2 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow3_p ck3 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow3_n ck3 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow4_p ck4 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow4_n ck4 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow5_p ck5 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow5_n ck5 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow6_p ck6 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow6_n ck6 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow7_p ck7 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow7_n ck7 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow8_p ck8 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow8_n ck8 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow9_p ck9 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow9_n ck9 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow10_p ck10 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow10_n ck10 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow11_p ck11 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow11_n ck11 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow12_p ck12 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow12_n ck12 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow13_p ck13 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow13_n ck13 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow14_p ck14 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow14_n ck14 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
xrow15_p ck15 pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2   ; fast rise, because the hv write gate turns on late in the edge
xrow15_n ck15 pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; 16 write gates and the row wire
.ends clock_driver
