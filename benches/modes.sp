Surestair supply currents and output levels in normal operation, en low and pd, and the first capture after release
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/modes_codes.spice

.control
* The decoder's XSPICE devices make ngspice cut trtol from 7 to 1. At 2 the step
* figures hold to three digits with 12 % fewer iterations.
set xtrtol=2
* Mean currents only: a charge tolerance of 0.1 pC and steps of up to 10 ns
* between edges move the pd currents by 1 % or less.
option chgtol=1e-13
set wr_singlescale
set wr_vecnames

* Currents of the branches that can still conduct in pd: the input diode and the
* mirror copies of the bias, the delay line of the clock driver (clk keeps running),
* and the latch pull-up and input inverter of one cell. Row clock 0 shows the capture
* pulses around the release.
save v(outp) v(outn) v(iref) v(dvdd) v(xbench.xdut.ck0) vavdd#branch vdvdd#branch @iin[c] @rshunt[i]
+ @n.xbench.xdut.xbias.xmn_in.nsg13_hv_nmos[ids]
+ @n.xbench.xdut.xbias.xmn_ref.nsg13_hv_nmos[ids]
+ @n.xbench.xdut.xbias.xmn_cas.nsg13_hv_nmos[ids]
+ @n.xbench.xdut.xclock.xdelay_p.nsg13_lv_pmos[ids]
+ @n.xbench.xdut.xclock.xdelay_hold_p.nsg13_lv_pmos[ids]
+ @n.xbench.xdut.xclock.xsense_p.nsg13_lv_pmos[ids]
+ @n.xbench.xdut.xclock.xlate_p.nsg13_lv_pmos[ids]
+ @n.xbench.xdut.xcell0.xpull_p.nsg13_hv_pmos[ids]
+ @n.xbench.xdut.xcell0.xinv_p.nsg13_lv_pmos[ids]
tran 2n 2165n 0 10n

* The bench's reference source hangs from avdd, so its current is taken out of the
* avdd figure and reported on its own.
let iref_current = @iin[c] + @rshunt[i]
let avdd_current = -vavdd#branch - iref_current
let dvdd_current = -vdvdd#branch
let diode = abs(@n.xbench.xdut.xbias.xmn_in.nsg13_hv_nmos[ids])
let copies = abs(@n.xbench.xdut.xbias.xmn_ref.nsg13_hv_nmos[ids]) + abs(@n.xbench.xdut.xbias.xmn_cas.nsg13_hv_nmos[ids])
let delay_line = abs(@n.xbench.xdut.xclock.xdelay_p.nsg13_lv_pmos[ids]) + abs(@n.xbench.xdut.xclock.xdelay_hold_p.nsg13_lv_pmos[ids]) + abs(@n.xbench.xdut.xclock.xsense_p.nsg13_lv_pmos[ids]) + abs(@n.xbench.xdut.xclock.xlate_p.nsg13_lv_pmos[ids])
let cell_avdd = abs(@n.xbench.xdut.xcell0.xpull_p.nsg13_hv_pmos[ids])
let cell_dvdd = abs(@n.xbench.xdut.xcell0.xinv_p.nsg13_lv_pmos[ids])
let row_clock = v(xbench.xdut.ck0) / v(dvdd)
wrdata modes.txt v(outp) v(outn) v(iref) avdd_current dvdd_current iref_current diode copies delay_line cell_avdd cell_dvdd row_clock
.endc
.end
