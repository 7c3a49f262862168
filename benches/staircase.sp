Surestair 64-code full-scale staircase
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/staircase_codes.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk)
tran 2n 6660n
wrdata staircase.txt v(outp) v(outn) v(clk)
.endc
.end
