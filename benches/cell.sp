Capture latch and clock driver

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 {vdd}
vpd pd 0 0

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

* CLOCK DRIVER AND ROW LOADS
.param cell_ck = 8f   ; ck input of one cell, from the charge of one ck edge in a tt schematic run
xdriver clk pd ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 dvdd 0 clock_driver
cload_ck0 ck0 0 {13*cell_ck}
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
cload_ck15 ck15 0 {16*cell_ck}
cw_ck0 ck0 0 70f   ; row wire, estimate
cw_ck1 ck1 0 70f   ; row wire, estimate
cw_ck2 ck2 0 70f   ; row wire, estimate
cw_ck3 ck3 0 70f   ; row wire, estimate
cw_ck4 ck4 0 70f   ; row wire, estimate
cw_ck5 ck5 0 70f   ; row wire, estimate
cw_ck6 ck6 0 70f   ; row wire, estimate
cw_ck7 ck7 0 70f   ; row wire, estimate
cw_ck8 ck8 0 70f   ; row wire, estimate
cw_ck9 ck9 0 70f   ; row wire, estimate
cw_ck10 ck10 0 70f   ; row wire, estimate
cw_ck11 ck11 0 70f   ; row wire, estimate
cw_ck12 ck12 0 70f   ; row wire, estimate
cw_ck13 ck13 0 70f   ; row wire, estimate
cw_ck14 ck14 0 70f   ; row wire, estimate
cw_ck15 ck15 0 70f   ; row wire, estimate

* CELLS
xcell0 t0 ck0 d0 outp outn avdd dvdd 0 dac_cell
xcell1 t1 ck0 d1 outp outn avdd dvdd 0 dac_cell
xcell2 t2 ck0 d2 outp outn avdd dvdd 0 dac_cell
* Held with .ic rather than .nodeset because the operating point falls back to gmin
* stepping, which drops nodesets and leaves every latch at its metastable point.
.ic v(xcell0.gp)={vdd} v(xcell0.gn)=0
.ic v(xcell1.gp)=0 v(xcell1.gn)={vdd}
.ic v(xcell2.gp)={vdd} v(xcell2.gn)=0

* UNIT SOURCES
iunit0 source d0 2.75u
iunit1 source d1 2.75u
iunit2 source d2 2.75u
cw_d0 d0 0 15f   ; drain wire, estimate
cw_d1 d1 0 15f
cw_d2 d2 0 15f

* OUTPUT LOADS
rload_p outp 0 713
rload_n outn 0 713
cnext_p outp 0 1p
cnext_n outn 0 1p

.control
save v(clk) v(ck0) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
save v(xcell0.gp) v(xcell0.gn) v(xcell1.gp) v(xcell1.gn) v(xcell2.gp) v(xcell2.gn)
tran 10p 560n 0 100p

let high = v(avdd)[0]
let middle = v(dvdd)[0]/2
let cross0 = v(xcell0.gp) - v(xcell0.gn)
let cross1 = v(xcell1.gp) - v(xcell1.gn)

* DELAYS
let delay_rise_ns = 0
let delay_fall_ns = 0
let edge = 1
while edge le 5
  meas tran clock_fall when v(clk)=$&middle fall=$&edge
  meas tran switch0 when cross0=0 td=$&clock_fall cross=1
  meas tran switch1 when cross1=0 td=$&clock_fall cross=1
  let delay0 = (switch0 - clock_fall)*1e9
  let delay1 = (switch1 - clock_fall)*1e9
  if edge - 2*floor(edge/2) eq 1
    let delay_rise_ns = max(delay_rise_ns, delay0)
    let delay_fall_ns = max(delay_fall_ns, delay1)
  else
    let delay_rise_ns = max(delay_rise_ns, delay1)
    let delay_fall_ns = max(delay_fall_ns, delay0)
  end
  let edge = edge + 1
end

* PULSE
meas tran pulse_start when v(ck0)=$&middle rise=3
meas tran pulse_end when v(ck0)=$&middle fall=3
let pulse_ns = (pulse_end - pulse_start)*1e9

* STATES
let flipped = 1
let edge = 1
while edge le 5
  let check = edge*100n + 55n
  meas tran gp0 find v(xcell0.gp) at=$&check
  meas tran gn0 find v(xcell0.gn) at=$&check
  meas tran gp1 find v(xcell1.gp) at=$&check
  meas tran gn1 find v(xcell1.gn) at=$&check
  meas tran gp2 find v(xcell2.gp) at=$&check
  meas tran gn2 find v(xcell2.gn) at=$&check
  let one = (gn0 - gp0) gt 0.9*high
  let zero = (gp1 - gn1) gt 0.9*high
  if edge - 2*floor(edge/2) eq 0
    let one = (gp0 - gn0) gt 0.9*high
    let zero = (gn1 - gp1) gt 0.9*high
  end
  let quiet = (gp2 - gn2) gt 0.9*high
  let flipped = flipped*one*zero*quiet
  let edge = edge + 1
end

* SUPPLY
meas tran current_avdd avg i(vavdd) from=60n to=560n
meas tran current_dvdd avg i(vdvdd) from=60n to=560n
let supply_ua = -(current_avdd + current_dvdd)*1e6
let power_mw_cells = -(current_avdd*high + current_dvdd*2*middle)*1e3

print delay_rise_ns delay_fall_ns pulse_ns flipped supply_ua power_mw_cells
.endc
.end
