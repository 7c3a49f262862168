Surestair 64-code full-scale staircase
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/staircase_codes.spice

.control
* The decoder's XSPICE devices make ngspice cut trtol from 7 to 1. At 2 the step
* figures hold to three digits with 12 % fewer iterations.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk)
tran 2n 6660n
wrdata staircase.txt v(outp) v(outn) v(clk)
.endc
.end
