Surestair output time constant and latency, clock driver, one row of cells and the load

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 {vdd}
vpd pd 0 0

* SWITCH RAIL
xrail pd vsw avdd dvdd 0 switch_rail

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} 10n 200p 200p 49.8n 100n)
rclk clk_source clk 50

* THERMOMETER BIT
* Every cell of row 0 turns on at the captures at 60 and 260 ns and off at 160 ns.
vt t_source 0 pulse(0 {dvdd} 10.3n 200p 200p 99.8n 200n)
rt t_source t 2k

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

* ROW 0
xcell0 t ck0 d0 outp outn vsw avdd dvdd 0 dac_cell
xcell1 t ck0 d1 outp outn vsw avdd dvdd 0 dac_cell
xcell2 t ck0 d2 outp outn vsw avdd dvdd 0 dac_cell
xcell3 t ck0 d3 outp outn vsw avdd dvdd 0 dac_cell
xcell4 t ck0 d4 outp outn vsw avdd dvdd 0 dac_cell
xcell5 t ck0 d5 outp outn vsw avdd dvdd 0 dac_cell
xcell6 t ck0 d6 outp outn vsw avdd dvdd 0 dac_cell
xcell7 t ck0 d7 outp outn vsw avdd dvdd 0 dac_cell
xcell8 t ck0 d8 outp outn vsw avdd dvdd 0 dac_cell
xcell9 t ck0 d9 outp outn vsw avdd dvdd 0 dac_cell
xcell10 t ck0 d10 outp outn vsw avdd dvdd 0 dac_cell
xcell11 t ck0 d11 outp outn vsw avdd dvdd 0 dac_cell
xcell12 t ck0 d12 outp outn vsw avdd dvdd 0 dac_cell
xcell13 t ck0 d13 outp outn vsw avdd dvdd 0 dac_cell
xcell14 t ck0 d14 outp outn vsw avdd dvdd 0 dac_cell
xcell15 t ck0 d15 outp outn vsw avdd dvdd 0 dac_cell
.ic v(xcell0.latch_p)={rail} v(xcell0.latch_n)=0
.ic v(xcell1.latch_p)={rail} v(xcell1.latch_n)=0
.ic v(xcell2.latch_p)={rail} v(xcell2.latch_n)=0
.ic v(xcell3.latch_p)={rail} v(xcell3.latch_n)=0
.ic v(xcell4.latch_p)={rail} v(xcell4.latch_n)=0
.ic v(xcell5.latch_p)={rail} v(xcell5.latch_n)=0
.ic v(xcell6.latch_p)={rail} v(xcell6.latch_n)=0
.ic v(xcell7.latch_p)={rail} v(xcell7.latch_n)=0
.ic v(xcell8.latch_p)={rail} v(xcell8.latch_n)=0
.ic v(xcell9.latch_p)={rail} v(xcell9.latch_n)=0
.ic v(xcell10.latch_p)={rail} v(xcell10.latch_n)=0
.ic v(xcell11.latch_p)={rail} v(xcell11.latch_n)=0
.ic v(xcell12.latch_p)={rail} v(xcell12.latch_n)=0
.ic v(xcell13.latch_p)={rail} v(xcell13.latch_n)=0
.ic v(xcell14.latch_p)={rail} v(xcell14.latch_n)=0
.ic v(xcell15.latch_p)={rail} v(xcell15.latch_n)=0
.ic v(xdriver.replica_a)=0 v(xdriver.replica_rise)={rail}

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
* Drain wire, an estimate until the rows are drawn: the mean extracted array wire (37 fF)
* and the mean route to a cell over the 16 rows (17.3 fF), since the model's figures
* stand for every cell.
cw_d0 d0 0 54f
cw_d1 d1 0 54f
cw_d2 d2 0 54f
cw_d3 d3 0 54f
cw_d4 d4 0 54f
cw_d5 d5 0 54f
cw_d6 d6 0 54f
cw_d7 d7 0 54f
cw_d8 d8 0 54f
cw_d9 d9 0 54f
cw_d10 d10 0 54f
cw_d11 d11 0 54f
cw_d12 d12 0 54f
cw_d13 d13 0 54f
cw_d14 d14 0 54f
cw_d15 d15 0 54f

* OUTPUT LOADS
* The output bus carries the top level's wire estimate, 311 fF for rows of 206 um. The
* drains of the other 239 cells are left out.
xload outp outn 0 load
cw_outp outp 0 311f
cw_outn outn 0 311f
cnext_p outp 0 1p
cnext_n outn 0 1p

.control
save v(clk) v(outp) v(outn) v(d0)
tran 20p 360n 0 100p

set wr_singlescale
set wr_vecnames
wrdata model_row.txt v(clk) v(outp) v(outn) v(d0)
.endc
.end
