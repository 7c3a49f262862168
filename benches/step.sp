Surestair full-scale step, codes 0 to 255 and back
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/step_codes.spice

* REPLICA LOAD
* The ideal full-scale current, 255 x 22 uA / 8, into a second copy of the load gives the
* voltage against which each output's full-scale swing is judged.
xreplica replicap replican 0 load
ireplicap 0 replicap dc 701.25u
ireplican 0 replican dc 701.25u

.control
* The decoder's XSPICE devices make ngspice cut trtol from 7 to 1. At 2 the step
* figures hold to three digits with 12 % fewer iterations. Steps of up to 10 ns
* between edges move settling by 0.01 ns at tt.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(replicap) v(replican) v(xbench.xdut.vbp) vavdd#branch vdvdd#branch v(xbench.xdut.vsw)
tran 2n 760n 0 10n
wrdata step.txt v(outp) v(outn) v(clk) v(replicap) v(replican) v(xbench.xdut.vbp) vavdd#branch vdvdd#branch v(xbench.xdut.vsw)
.endc
.end
