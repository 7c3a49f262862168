Capture latch and clock driver, one row of real cells

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 {vdd}
vpd pd 0 0

* SWITCH RAIL
* The rail block itself, so the cells and the replica see its level, droop and recovery.
xrail pd vsw avdd dvdd 0 switch_rail

* CAPTURES
* Five captures by default. Each capture writes cell 0 and cell 1 the other way, so
* two already show a write each way, which is all that a mismatch sample needs.
.param cycles=5
.csparam captures={cycles}

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} 10n 200p 200p 49.8n 100n)
rclk clk_source clk 50

* THERMOMETER BITS
vt0 t0_source 0 pulse(0 {dvdd} 10.3n 200p 200p 99.8n 200n)
vt1 t1_source 0 pulse({dvdd} 0 10.3n 200p 200p 99.8n 200n)
vt2 t2_source 0 pulse(0 {dvdd} 10.3n 200p 200p 0.8n 100n)   ; decoder hazard after each launch, must never be captured
rt0 t0_source t0 2k
rt1 t1_source t1 2k
rt2 t2_source t2 2k
vhigh high dvdd 0

* CLOCK DRIVER
* Row 0 carries 16 real cells. The other rows are lumped, because each row driver has its
* own output.
.param rail = {0.55*vdd + 0.5}   ; near vsw at each corner, from the switch_rail bench
.param cell_ck = 8f   ; ck input of one cell, from the charge of one ck edge in a tt schematic run
xdriver clk pd ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vsw avdd dvdd 0 clock_driver
cload_ck1 ck1 0 {16*cell_ck}
cload_ck2 ck2 0 {16*cell_ck}
cload_ck3 ck3 0 {16*cell_ck}
cload_ck4 ck4 0 {16*cell_ck}
cload_ck5 ck5 0 {16*cell_ck}
cload_ck6 ck6 0 {16*cell_ck}
cload_ck7 ck7 0 {16*cell_ck}
cload_ck8 ck8 0 {16*cell_ck}
cload_ck9 ck9 0 {16*cell_ck}
cload_ck10 ck10 0 {16*cell_ck}
cload_ck11 ck11 0 {16*cell_ck}
cload_ck12 ck12 0 {16*cell_ck}
cload_ck13 ck13 0 {16*cell_ck}
cload_ck14 ck14 0 {16*cell_ck}
cload_ck15 ck15 0 {15*cell_ck}
* Row clock wire, an estimate: up to 300 um from the driver and 206 um along the row at 0.15 fF/um
cw_ck0 ck0 0 76f
cw_ck1 ck1 0 76f
cw_ck2 ck2 0 76f
cw_ck3 ck3 0 76f
cw_ck4 ck4 0 76f
cw_ck5 ck5 0 76f
cw_ck6 ck6 0 76f
cw_ck7 ck7 0 76f
cw_ck8 ck8 0 76f
cw_ck9 ck9 0 76f
cw_ck10 ck10 0 76f
cw_ck11 ck11 0 76f
cw_ck12 ck12 0 76f
cw_ck13 ck13 0 76f
cw_ck14 ck14 0 76f
cw_ck15 ck15 0 76f

* WATCHED CELLS
* Cell 0 turns on and cell 1 turns off at every capture, and cell 2 holds while its input
* shows the hazard.
xcell0 t0 ck0 d0 outp outn vsw avdd dvdd 0 dac_cell
xcell1 t1 ck0 d1 outp outn vsw avdd dvdd 0 dac_cell
xcell2 t2 ck0 d2 outp outn vsw avdd dvdd 0 dac_cell
* Held near the rail's level with .ic rather than .nodeset because the operating point
* falls back to gmin stepping, which drops nodesets and leaves every latch at its
* metastable point.
.ic v(xcell0.latch_p)={rail} v(xcell0.latch_n)=0
.ic v(xcell1.latch_p)=0 v(xcell1.latch_n)={rail}
.ic v(xcell2.latch_p)={rail} v(xcell2.latch_n)=0
.ic v(xdriver.replica_a)=0 v(xdriver.replica_rise)={rail}

* ROW CELLS
* The rest of row 0 holds its bits, half of them on.
xcell3 high ck0 d3 outp outn vsw avdd dvdd 0 dac_cell
xcell4 0 ck0 d4 outp outn vsw avdd dvdd 0 dac_cell
xcell5 high ck0 d5 outp outn vsw avdd dvdd 0 dac_cell
xcell6 0 ck0 d6 outp outn vsw avdd dvdd 0 dac_cell
xcell7 high ck0 d7 outp outn vsw avdd dvdd 0 dac_cell
xcell8 0 ck0 d8 outp outn vsw avdd dvdd 0 dac_cell
xcell9 high ck0 d9 outp outn vsw avdd dvdd 0 dac_cell
xcell10 0 ck0 d10 outp outn vsw avdd dvdd 0 dac_cell
xcell11 high ck0 d11 outp outn vsw avdd dvdd 0 dac_cell
xcell12 0 ck0 d12 outp outn vsw avdd dvdd 0 dac_cell
xcell13 high ck0 d13 outp outn vsw avdd dvdd 0 dac_cell
xcell14 0 ck0 d14 outp outn vsw avdd dvdd 0 dac_cell
xcell15 high ck0 d15 outp outn vsw avdd dvdd 0 dac_cell
.ic v(xcell3.latch_p)=0 v(xcell3.latch_n)={rail}
.ic v(xcell4.latch_p)={rail} v(xcell4.latch_n)=0
.ic v(xcell5.latch_p)=0 v(xcell5.latch_n)={rail}
.ic v(xcell6.latch_p)={rail} v(xcell6.latch_n)=0
.ic v(xcell7.latch_p)=0 v(xcell7.latch_n)={rail}
.ic v(xcell8.latch_p)={rail} v(xcell8.latch_n)=0
.ic v(xcell9.latch_p)=0 v(xcell9.latch_n)={rail}
.ic v(xcell10.latch_p)={rail} v(xcell10.latch_n)=0
.ic v(xcell11.latch_p)=0 v(xcell11.latch_n)={rail}
.ic v(xcell12.latch_p)={rail} v(xcell12.latch_n)=0
.ic v(xcell13.latch_p)=0 v(xcell13.latch_n)={rail}
.ic v(xcell14.latch_p)={rail} v(xcell14.latch_n)=0
.ic v(xcell15.latch_p)=0 v(xcell15.latch_n)={rail}

* UNIT SOURCES
iunit_d0 source d0 2.75u
iunit_d1 source d1 2.75u
iunit_d2 source d2 2.75u
iunit_d3 source d3 2.75u
iunit_d4 source d4 2.75u
iunit_d5 source d5 2.75u
iunit_d6 source d6 2.75u
iunit_d7 source d7 2.75u
iunit_d8 source d8 2.75u
iunit_d9 source d9 2.75u
iunit_d10 source d10 2.75u
iunit_d11 source d11 2.75u
iunit_d12 source d12 2.75u
iunit_d13 source d13 2.75u
iunit_d14 source d14 2.75u
iunit_d15 source d15 2.75u
* Drain wire, an estimate until the rows are drawn: the heaviest extracted array wire
* (67 fF) and the longest route to a cell (32.3 fF, row 15), so this row stands for every row.
cw_d0 d0 0 99f
cw_d1 d1 0 99f
cw_d2 d2 0 99f
cw_d3 d3 0 99f
cw_d4 d4 0 99f
cw_d5 d5 0 99f
cw_d6 d6 0 99f
cw_d7 d7 0 99f
cw_d8 d8 0 99f
cw_d9 d9 0 99f
cw_d10 d10 0 99f
cw_d11 d11 0 99f
cw_d12 d12 0 99f
cw_d13 d13 0 99f
cw_d14 d14 0 99f
cw_d15 d15 0 99f

* OUTPUT LOADS
* Plain 713 ohm resistors, not the load block: with the kit's rsil here every time point
* took about 37 Newton iterations instead of 2.3, twelve times the run, while the
* watched delays, writes and pulse margin moved by less than 0.5 %.
rload_p outp 0 713
rload_n outn 0 713
cnext_p outp 0 1p
cnext_n outn 0 1p

.control
save v(clk) v(ck0) v(vsw) v(dvdd) i(vavdd) i(vdvdd)
save v(xdriver.late_b) v(xdriver.replica_b)
save v(xcell0.gp) v(xcell0.gn) v(xcell1.gp) v(xcell1.gn) v(xcell2.gp) v(xcell2.gn)
save v(xcell0.latch_p) v(xcell0.latch_n) v(xcell1.latch_p) v(xcell1.latch_n)
let stop = 60n + captures*100n
tran 10p $&stop 0 100p

let middle = v(dvdd)[0]/2
let cross0 = v(xcell0.gp) - v(xcell0.gn)
let cross1 = v(xcell1.gp) - v(xcell1.gn)
let latch0 = v(xcell0.latch_p) - v(xcell0.latch_n)
let latch1 = v(xcell1.latch_p) - v(xcell1.latch_n)

* DELAYS, PULSES AND WRITES
* The write time runs from the ck edge at half dvdd to the latch's crossing. The replica's
* time runs to its replica_b at half dvdd. The pulse ends after both the RC's late_b and
* replica_b have passed half dvdd, so the later of the two ended it.
let delay_rise_ns = 0
let delay_fall_ns = 0
let write_ns = 0
let pulse_ns = 1
let pulse_longest_ns = 0
let replica_ns = 0
let replica_ended = 0
let ended_unknown = 0
let edge = 1
while edge le captures
  meas tran clock_fall when v(clk)=$&middle fall=$&edge
  meas tran pulse_start when v(ck0)=$&middle rise=$&edge
  meas tran pulse_end when v(ck0)=$&middle fall=$&edge
  meas tran switch0 when cross0=0 td=$&clock_fall cross=1
  meas tran switch1 when cross1=0 td=$&clock_fall cross=1
  meas tran written0 when latch0=0 td=$&clock_fall cross=1
  meas tran written1 when latch1=0 td=$&clock_fall cross=1
  let late = 0
  let replica = 0
  meas tran late when v(xdriver.late_b)=$&middle td=$&clock_fall rise=1
  meas tran replica when v(xdriver.replica_b)=$&middle td=$&clock_fall rise=1
  if (late eq 0) or (replica eq 0)
    let ended_unknown = 1
  end
  let delay0 = (switch0 - clock_fall)*1e9
  let delay1 = (switch1 - clock_fall)*1e9
  if edge - 2*floor(edge/2) eq 1
    let delay_rise_ns = max(delay_rise_ns, delay0)
    let delay_fall_ns = max(delay_fall_ns, delay1)
  else
    let delay_rise_ns = max(delay_rise_ns, delay1)
    let delay_fall_ns = max(delay_fall_ns, delay0)
  end
  let write_ns = max(write_ns, max(written0, written1) - pulse_start)
  let width = pulse_end - pulse_start
  let pulse_ns = min(pulse_ns, width)
  let pulse_longest_ns = max(pulse_longest_ns, width)
  let replica_ns = max(replica_ns, replica - pulse_start)
  let replica_ended = replica_ended + (replica gt late)
  let edge = edge + 1
end
let write_ns = write_ns*1e9
let pulse_ns = pulse_ns*1e9
let pulse_longest_ns = pulse_longest_ns*1e9
let pulse_margin = pulse_ns/write_ns
let replica_ns = replica_ns*1e9
let replica_ratio = replica_ns/write_ns
let replica_ended = replica_ended/captures
* A failed measurement keeps its old value, so a missed edge reads -1.
if ended_unknown
  let replica_ended = -1
  let replica_ratio = -1
end

* STATES
* A switch gate is judged against the rail, which its driver swings to.
let flipped = 1
let edge = 1
while edge le captures
  let check = edge*100n + 55n
  meas tran rail_level find v(vsw) at=$&check
  meas tran gp0 find v(xcell0.gp) at=$&check
  meas tran gn0 find v(xcell0.gn) at=$&check
  meas tran gp1 find v(xcell1.gp) at=$&check
  meas tran gn1 find v(xcell1.gn) at=$&check
  meas tran gp2 find v(xcell2.gp) at=$&check
  meas tran gn2 find v(xcell2.gn) at=$&check
  let one = (gn0 - gp0) gt 0.9*rail_level
  let zero = (gp1 - gn1) gt 0.9*rail_level
  if edge - 2*floor(edge/2) eq 0
    let one = (gp0 - gn0) gt 0.9*rail_level
    let zero = (gn1 - gp1) gt 0.9*rail_level
  end
  let quiet = (gp2 - gn2) gt 0.9*rail_level
  let flipped = flipped*one*zero*quiet
  let edge = edge + 1
end

* SUPPLY
meas tran current_avdd avg i(vavdd) from=60n to=$&stop
meas tran current_dvdd avg i(vdvdd) from=60n to=$&stop
let supply_ua = -(current_avdd + current_dvdd)*1e6

print delay_rise_ns delay_fall_ns pulse_ns pulse_longest_ns write_ns pulse_margin replica_ns replica_ratio replica_ended flipped supply_ua
.endc
.end
