Surestair full-scale sine of 50 samples at fs/50
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sine_codes.spice

.control
* The decoder's XSPICE devices make ngspice cut trtol from 7 to 1. At 2 the step
* figures hold to three digits with 12 % fewer iterations.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(avdd) v(dvdd) vavdd#branch vdvdd#branch
tran 2n 5260n
let power = -v(avdd)*vavdd#branch - v(dvdd)*vdvdd#branch
wrdata sine.txt v(outp) v(outn) v(clk) power
.endc
.end
