One drawn cell written each way by its row clock

* SUPPLIES
* A source stands in for the switch rail. Its level follows what the rail gives at the four
* corners (2.27 V at tt, 2.05 V at ss_cold, 2.10 V at ss_hot, 2.52 V at ff_hot) within 30 mV.
.param rail = {0.597*vdd + 0.30}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 {vdd}
bvsw vsw 0 v = {rail} + 0.345m*(temper - 27)

* ROW CLOCK
* The clock driver's row driver, fed from an edge as fast as its buffer gives. The capture
* pulse is held at 3 ns, the shortest the clock driver makes at the four corners.
.param period = 20n
.param captures = 5
.csparam period={period}
.csparam captures={captures}
vpulse pulse_source 0 pulse({dvdd} 0 14n 150p 150p 3n {period})
rpulse pulse_source pulse_b 50
xrow_p ck pulse_b dvdd dvdd sg13_lv_pmos w=7u l=0.15u ng=2
xrow_n ck pulse_b 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
* Row clock wire from the row driver to the first cell, an estimate until the macro is
* assembled: 50 um at 0.15 fF/um. The drawn cells carry the rest of the row.
cw_ck ck 0 7.5f

* BIT
* Capture 1 keeps code 0 as a warm-up, and every later capture writes the other way.
vt t_source 0 pwl(0 0 24n 0 24.2n {dvdd} 44n {dvdd} 44.2n 0 64n 0 64.2n {dvdd} 84n {dvdd} 84.2n 0)
rt t_source t 2k
vhigh high dvdd 0

* CELLS
* Cell 0 is watched. The other fifteen hold their bits, half of them on.
xcell0 t ck d0 outp outn vsw avdd dvdd 0 dac_cell
xcell1 high ck d1 outp outn vsw avdd dvdd 0 dac_cell
xcell2 0 ck d2 outp outn vsw avdd dvdd 0 dac_cell
xcell3 high ck d3 outp outn vsw avdd dvdd 0 dac_cell
xcell4 0 ck d4 outp outn vsw avdd dvdd 0 dac_cell
xcell5 high ck d5 outp outn vsw avdd dvdd 0 dac_cell
xcell6 0 ck d6 outp outn vsw avdd dvdd 0 dac_cell
xcell7 high ck d7 outp outn vsw avdd dvdd 0 dac_cell
xcell8 0 ck d8 outp outn vsw avdd dvdd 0 dac_cell
xcell9 high ck d9 outp outn vsw avdd dvdd 0 dac_cell
xcell10 0 ck d10 outp outn vsw avdd dvdd 0 dac_cell
xcell11 high ck d11 outp outn vsw avdd dvdd 0 dac_cell
xcell12 0 ck d12 outp outn vsw avdd dvdd 0 dac_cell
xcell13 high ck d13 outp outn vsw avdd dvdd 0 dac_cell
xcell14 0 ck d14 outp outn vsw avdd dvdd 0 dac_cell
xcell15 high ck d15 outp outn vsw avdd dvdd 0 dac_cell

* STATES
* Set with .ic because the operating point falls back to gmin stepping, which drops
* nodesets and leaves the latches at their metastable point.
.ic v(xcell0.latch_p)={rail} v(xcell0.latch_n)=0
.ic v(xcell1.latch_p)=0 v(xcell1.latch_n)={rail}
.ic v(xcell2.latch_p)={rail} v(xcell2.latch_n)=0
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
* Each drain carries the heaviest extracted array wire (67 fF) and the longest route to a
* cell (32.3 fF, row 15).
iunit0 source d0 2.75u
iunit1 source d1 2.75u
iunit2 source d2 2.75u
iunit3 source d3 2.75u
iunit4 source d4 2.75u
iunit5 source d5 2.75u
iunit6 source d6 2.75u
iunit7 source d7 2.75u
iunit8 source d8 2.75u
iunit9 source d9 2.75u
iunit10 source d10 2.75u
iunit11 source d11 2.75u
iunit12 source d12 2.75u
iunit13 source d13 2.75u
iunit14 source d14 2.75u
iunit15 source d15 2.75u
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
* Plain resistors, as in the cell bench, because the kit's rsil makes each time point
* take about twelve times the Newton iterations.
rload_p outp 0 713
rload_n outn 0 713
cnext_p outp 0 1p
cnext_n outn 0 1p

.control
save v(dvdd) v(ck) v(t) v(xcell0.latch_p) v(xcell0.latch_n) v(xcell0.gp) v(xcell0.gn)
let stop = captures*period
tran 5p $&stop 0 50p

let middle = v(dvdd)[0]/2
let latch = v(xcell0.latch_p) - v(xcell0.latch_n)
let gates = v(xcell0.gp) - v(xcell0.gn)

* WRITES AND CROSSINGS
* Every capture after the warm-up must write. A missed edge keeps the one-second start
* value, so the figure fails.
let write_ns = 0
let crossing_ns = 0
let crossing_v = -10
let edge = 2
while edge le captures
  let clock_rise = 0
  let written = 1
  let crossed = 1
  let gate_level = -10
  meas tran clock_rise when v(ck)=$&middle rise=$&edge
  meas tran written when latch=0 td=$&clock_rise cross=1
  meas tran crossed when gates=0 td=$&clock_rise cross=1
  meas tran gate_level find v(xcell0.gp) at=$&crossed
  let write_ns = max(write_ns, (written - clock_rise)*1e9)
  let crossing_ns = max(crossing_ns, (crossed - clock_rise)*1e9)
  let crossing_v = max(crossing_v, gate_level)
  let edge = edge + 1
end

print write_ns crossing_ns crossing_v
.endc
.end
