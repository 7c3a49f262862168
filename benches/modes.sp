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

* Row clock 0 shows the capture pulses around the release. Device currents are not
* probed, because the drawn blocks' extractions number their devices afresh.
save v(outp) v(outn) v(iref) v(dvdd) v(xbench.xdut.ck0) vavdd#branch vdvdd#branch @iin[c] @rshunt[i]
tran 2n 2165n 0 10n

* The bench's reference source hangs from avdd, so its current is taken out of the
* avdd figure and reported on its own.
let iref_current = @iin[c] + @rshunt[i]
let avdd_current = -vavdd#branch - iref_current
let dvdd_current = -vdvdd#branch
let row_clock = v(xbench.xdut.ck0) / v(dvdd)
wrdata modes.txt v(outp) v(outn) v(iref) avdd_current dvdd_current iref_current row_clock
.endc
.end
