Surestair glitch impulse of the row carries against one-LSB steps
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/glitch_codes.spice

.control
* The decoder's XSPICE devices make ngspice cut trtol from 7 to 1. At 2 the step
* figures hold to three digits with 12 % fewer iterations. Steps of up to 10 ns
* between edges move the glitch ratios by 0.4 % or less at tt.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk)
+ v(xbench.xdut.xcell62.gp) v(xbench.xdut.xcell62.gn) v(xbench.xdut.xcell63.gp) v(xbench.xdut.xcell63.gn)
+ v(xbench.xdut.xcell64.gp) v(xbench.xdut.xcell64.gn) v(xbench.xdut.xcell126.gp) v(xbench.xdut.xcell126.gn)
+ v(xbench.xdut.xcell127.gp) v(xbench.xdut.xcell127.gn) v(xbench.xdut.xcell128.gp) v(xbench.xdut.xcell128.gn)
tran 2n 1060n 0 10n
wrdata glitch.txt v(outp) v(outn) v(clk)
+ v(xbench.xdut.xcell62.gp) v(xbench.xdut.xcell62.gn) v(xbench.xdut.xcell63.gp) v(xbench.xdut.xcell63.gn)
+ v(xbench.xdut.xcell64.gp) v(xbench.xdut.xcell64.gn) v(xbench.xdut.xcell126.gp) v(xbench.xdut.xcell126.gn)
+ v(xbench.xdut.xcell127.gp) v(xbench.xdut.xcell127.gn) v(xbench.xdut.xcell128.gp) v(xbench.xdut.xcell128.gn)
.endc
.end
