Gate oxide stress of the bias, the switch rail, the clock driver and one row of cells through every mode
.include $ROOT/benches/unit_replica.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} 10n 200p 200p 49.8n 100n)
rclk clk_source clk 50

* POWER-DOWN
* pd is held from 400 to 900 ns with clk running, then released.
vpd pd_source 0 pwl(0 0 400n 0 400.2n {dvdd} 900n {dvdd} 900.2n 0)
rpd pd_source pd 50

* THERMOMETER BITS
* Every cell of the row turns on at the capture of 160 ns and off at 260 ns, a
* full-scale step of the row each way. Before and after, the row holds code 0, as
* it does with en low.
vt t_source 0 pwl(0 0 110.3n 0 110.5n {dvdd} 210.3n {dvdd} 210.5n 0)
rt t_source t 2k

* REFERENCE
iin avdd iref dc 22u
rshunt avdd iref 100meg

* BIAS
xbias iref pd vbp vcp avdd dvdd 0 bias
* The other 239 units of the array as the gate capacitance of their sources and
* cascodes and the extracted gate-line wire, an estimate.
cgate_bp vbp avdd 8.4p
cgate_cp vcp avdd 4.8p

* SWITCH RAIL
xrail pd vsw avdd dvdd 0 switch_rail

* CLOCK DRIVER
.param rail = {0.55*vdd + 0.5}   ; near vsw at each corner
.param cell_ck = 8f   ; ck input of one cell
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
cload_ck15 ck15 0 {16*cell_ck}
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
* Cell 0 is the cell whose devices are watched.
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
xunit0 d0 vbp vcp avdd unit_replica
xunit1 d1 vbp vcp avdd unit_replica
xunit2 d2 vbp vcp avdd unit_replica
xunit3 d3 vbp vcp avdd unit_replica
xunit4 d4 vbp vcp avdd unit_replica
xunit5 d5 vbp vcp avdd unit_replica
xunit6 d6 vbp vcp avdd unit_replica
xunit7 d7 vbp vcp avdd unit_replica
xunit8 d8 vbp vcp avdd unit_replica
xunit9 d9 vbp vcp avdd unit_replica
xunit10 d10 vbp vcp avdd unit_replica
xunit11 d11 vbp vcp avdd unit_replica
xunit12 d12 vbp vcp avdd unit_replica
xunit13 d13 vbp vcp avdd unit_replica
xunit14 d14 vbp vcp avdd unit_replica
xunit15 d15 vbp vcp avdd unit_replica
* Heaviest array wire and longest route to a cell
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
rload_p outp 0 713
rload_n outn 0 713
cnext_p outp 0 1p
cnext_n outn 0 1p

.save @nodes

.control
tran 20p 1600n 0 200p
set wr_singlescale
set wr_vecnames
wrdata oxide.txt @nodes
.endc
.end
