Surestair full-scale sine of 50 samples at fs/50
.include $ROOT/spice/surestair.spice
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sine_codes.spice

.control
* Settled levels and mean power only, so the time step may follow them loosely:
* ngspice's own trtol of 7 (its XSPICE devices would cut it to 1), a charge
* tolerance of 0.1 pC and steps of up to 10 ns between edges. The step and glitch
* decks keep the tight steps that settling and glitch impulse need.
set xtrtol=7
option chgtol=1e-13
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(avdd) v(dvdd) vavdd#branch vdvdd#branch
tran 2n 5260n 0 10n
let power = -v(avdd)*vavdd#branch - v(dvdd)*vdvdd#branch
wrdata sine.txt v(outp) v(outn) v(clk) power
.endc
.end
