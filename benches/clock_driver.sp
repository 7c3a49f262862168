Capture pulse of the clock driver into 16 rows of real cells

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 {vdd}
vpd pd 0 0
vhigh high dvdd 0

* SWITCH RAIL
* A source at the level that the switch_rail bench gives, because this deck watches
* the driver alone.
.param rail = {0.55*vdd + 0.5}
vvsw vsw 0 {rail}

* CAPTURES
* Two warm-up captures and two that are measured.
.param cycles=4
.csparam captures={cycles}
.csparam lead_in=2

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} 10n 200p 200p 49.8n 100n)
rclk clk_source clk 50

* CLOCK DRIVER
xdriver clk pd ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vsw avdd dvdd 0 clock_driver
.ic v(xdriver.replica_a)=0 v(xdriver.replica_rise)={rail}

* ROW LOADS
* Rows 0 and 15, at both ends of the pulse_b trunk, drive 16 real cells each, and the
* other rows a lumped load of 16 cells. 256 real cells cost 24 minutes of one core at tt
* on the extracted driver and over 45 at ss_cold. The bits are held, alternately high and
* low, so that each cell loads its row with its write gates alone.
.param cell_ck = 10f   ; ck input of one cell, as in the cell bench
xcell0 high ck0 d0 outp outn vsw avdd dvdd 0 dac_cell
iunit_d0 source d0 2.75u
xcell1 0 ck0 d1 outp outn vsw avdd dvdd 0 dac_cell
iunit_d1 source d1 2.75u
xcell2 high ck0 d2 outp outn vsw avdd dvdd 0 dac_cell
iunit_d2 source d2 2.75u
xcell3 0 ck0 d3 outp outn vsw avdd dvdd 0 dac_cell
iunit_d3 source d3 2.75u
xcell4 high ck0 d4 outp outn vsw avdd dvdd 0 dac_cell
iunit_d4 source d4 2.75u
xcell5 0 ck0 d5 outp outn vsw avdd dvdd 0 dac_cell
iunit_d5 source d5 2.75u
xcell6 high ck0 d6 outp outn vsw avdd dvdd 0 dac_cell
iunit_d6 source d6 2.75u
xcell7 0 ck0 d7 outp outn vsw avdd dvdd 0 dac_cell
iunit_d7 source d7 2.75u
xcell8 high ck0 d8 outp outn vsw avdd dvdd 0 dac_cell
iunit_d8 source d8 2.75u
xcell9 0 ck0 d9 outp outn vsw avdd dvdd 0 dac_cell
iunit_d9 source d9 2.75u
xcell10 high ck0 d10 outp outn vsw avdd dvdd 0 dac_cell
iunit_d10 source d10 2.75u
xcell11 0 ck0 d11 outp outn vsw avdd dvdd 0 dac_cell
iunit_d11 source d11 2.75u
xcell12 high ck0 d12 outp outn vsw avdd dvdd 0 dac_cell
iunit_d12 source d12 2.75u
xcell13 0 ck0 d13 outp outn vsw avdd dvdd 0 dac_cell
iunit_d13 source d13 2.75u
xcell14 high ck0 d14 outp outn vsw avdd dvdd 0 dac_cell
iunit_d14 source d14 2.75u
xcell15 0 ck0 d15 outp outn vsw avdd dvdd 0 dac_cell
iunit_d15 source d15 2.75u
xcell16 high ck15 d16 outp outn vsw avdd dvdd 0 dac_cell
iunit_d16 source d16 2.75u
xcell17 0 ck15 d17 outp outn vsw avdd dvdd 0 dac_cell
iunit_d17 source d17 2.75u
xcell18 high ck15 d18 outp outn vsw avdd dvdd 0 dac_cell
iunit_d18 source d18 2.75u
xcell19 0 ck15 d19 outp outn vsw avdd dvdd 0 dac_cell
iunit_d19 source d19 2.75u
xcell20 high ck15 d20 outp outn vsw avdd dvdd 0 dac_cell
iunit_d20 source d20 2.75u
xcell21 0 ck15 d21 outp outn vsw avdd dvdd 0 dac_cell
iunit_d21 source d21 2.75u
xcell22 high ck15 d22 outp outn vsw avdd dvdd 0 dac_cell
iunit_d22 source d22 2.75u
xcell23 0 ck15 d23 outp outn vsw avdd dvdd 0 dac_cell
iunit_d23 source d23 2.75u
xcell24 high ck15 d24 outp outn vsw avdd dvdd 0 dac_cell
iunit_d24 source d24 2.75u
xcell25 0 ck15 d25 outp outn vsw avdd dvdd 0 dac_cell
iunit_d25 source d25 2.75u
xcell26 high ck15 d26 outp outn vsw avdd dvdd 0 dac_cell
iunit_d26 source d26 2.75u
xcell27 0 ck15 d27 outp outn vsw avdd dvdd 0 dac_cell
iunit_d27 source d27 2.75u
xcell28 high ck15 d28 outp outn vsw avdd dvdd 0 dac_cell
iunit_d28 source d28 2.75u
xcell29 0 ck15 d29 outp outn vsw avdd dvdd 0 dac_cell
iunit_d29 source d29 2.75u
xcell30 high ck15 d30 outp outn vsw avdd dvdd 0 dac_cell
iunit_d30 source d30 2.75u
xcell31 0 ck15 d31 outp outn vsw avdd dvdd 0 dac_cell
iunit_d31 source d31 2.75u
* Each latch starts in the state that its bit gives.
.ic v(xcell0.latch_p)=0 v(xcell0.latch_n)={rail}
.ic v(xcell1.latch_p)={rail} v(xcell1.latch_n)=0
.ic v(xcell2.latch_p)=0 v(xcell2.latch_n)={rail}
.ic v(xcell3.latch_p)={rail} v(xcell3.latch_n)=0
.ic v(xcell4.latch_p)=0 v(xcell4.latch_n)={rail}
.ic v(xcell5.latch_p)={rail} v(xcell5.latch_n)=0
.ic v(xcell6.latch_p)=0 v(xcell6.latch_n)={rail}
.ic v(xcell7.latch_p)={rail} v(xcell7.latch_n)=0
.ic v(xcell8.latch_p)=0 v(xcell8.latch_n)={rail}
.ic v(xcell9.latch_p)={rail} v(xcell9.latch_n)=0
.ic v(xcell10.latch_p)=0 v(xcell10.latch_n)={rail}
.ic v(xcell11.latch_p)={rail} v(xcell11.latch_n)=0
.ic v(xcell12.latch_p)=0 v(xcell12.latch_n)={rail}
.ic v(xcell13.latch_p)={rail} v(xcell13.latch_n)=0
.ic v(xcell14.latch_p)=0 v(xcell14.latch_n)={rail}
.ic v(xcell15.latch_p)={rail} v(xcell15.latch_n)=0
.ic v(xcell16.latch_p)=0 v(xcell16.latch_n)={rail}
.ic v(xcell17.latch_p)={rail} v(xcell17.latch_n)=0
.ic v(xcell18.latch_p)=0 v(xcell18.latch_n)={rail}
.ic v(xcell19.latch_p)={rail} v(xcell19.latch_n)=0
.ic v(xcell20.latch_p)=0 v(xcell20.latch_n)={rail}
.ic v(xcell21.latch_p)={rail} v(xcell21.latch_n)=0
.ic v(xcell22.latch_p)=0 v(xcell22.latch_n)={rail}
.ic v(xcell23.latch_p)={rail} v(xcell23.latch_n)=0
.ic v(xcell24.latch_p)=0 v(xcell24.latch_n)={rail}
.ic v(xcell25.latch_p)={rail} v(xcell25.latch_n)=0
.ic v(xcell26.latch_p)=0 v(xcell26.latch_n)={rail}
.ic v(xcell27.latch_p)={rail} v(xcell27.latch_n)=0
.ic v(xcell28.latch_p)=0 v(xcell28.latch_n)={rail}
.ic v(xcell29.latch_p)={rail} v(xcell29.latch_n)=0
.ic v(xcell30.latch_p)=0 v(xcell30.latch_n)={rail}
.ic v(xcell31.latch_p)={rail} v(xcell31.latch_n)=0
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

* OUTPUT LOADS
rload_p outp 0 713
rload_n outn 0 713
cnext_p outp 0 1p
cnext_n outn 0 1p

.control
save v(clk) v(dvdd) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
save v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15)
let stop = 20n + captures*100n
tran 10p $&stop 0 100p
rusage totiter traniter tranpoints trancuriters

* PULSE WIDTHS
* Every row at half dvdd, from the first measured capture on
let middle = v(dvdd)[0]/2
let pulse_ns = 1
let pulse_longest_ns = 0
let missed = 0
let edge = lead_in + 1
while edge le captures
  let row = 0
  while row lt 16
    let pulse_start = -1
    let pulse_end = -1
    meas tran pulse_start when v(ck$&row)=$&middle rise=$&edge
    meas tran pulse_end when v(ck$&row)=$&middle fall=$&edge
    if (pulse_start lt 0) or (pulse_end lt 0)
      let missed = missed + 1
    end
    let width = pulse_end - pulse_start
    let pulse_ns = min(pulse_ns, width)
    let pulse_longest_ns = max(pulse_longest_ns, width)
    let row = row + 1
  end
  let edge = edge + 1
end
let pulse_ns = pulse_ns*1e9
let pulse_longest_ns = pulse_longest_ns*1e9
* A failed measurement keeps its old value, so a missed edge voids both figures.
if missed gt 0
  let pulse_ns = -1
  let pulse_longest_ns = -1
end
print pulse_ns pulse_longest_ns
.endc
.end
