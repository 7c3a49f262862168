# Surestair

Surestair is an 8-bit fully unary current-steering DAC hard macro on IHP SG13G2. Every code step is one of 255 equal 2.75 µA PMOS unit cells, all biased from one 22 µA reference, so the transfer is monotonic by construction and a major carry moves exactly one cell. The differential output current of 701 µA full scale flows into on-chip 713 Ω rsil loads, which gives 1 Vppd. The code is clocked at 10 MS/s on 1.2 V logic, and the analog supply is 3.3 V.

```
code,clk,en,pd --> decoder (SV) --t[254:0]--> 255 x dac_cell --> outp/outn --> load (2 x rsil)
clk,pd --> clock_driver --ck[15:0] (capture pulse)--^     ^ d[254:0]
iref,pd --> bias --vbp,vcp--> unit_array (16 x 16, dummy ring) --+
```

The decoder registers the code on the rising clock edge and turns it into a row and column thermometer. The clock driver makes a capture pulse of 3 to 5 ns after each falling edge, and each cell takes its bit only during that pulse, in a clocked cross-coupled latch that is also its level shifter. The latch is opaque when the decoder launches, so decoder hazards never reach the switches. Two inverters drive each PMOS switch gate from the latch, so the gate that falls follows the latch node that the write pulls down, and the gate that rises follows the latch's slower pull-up. The gates therefore cross low and both switches conduct through the transition, and a capture that changes no bit leaves the switch gates at the rails. The capture pulse ends when both an RC delay and a replica latch in the clock driver, written on every pulse, have finished, so the pulse follows the cells' write time at slow transistors and the RC sets its floor.

This is the second transistor-level cut. Every block is a hand-written SPICE schematic, simulated with junction areas from the kit's models and estimated wire loads (`cw_*`), except the unit array, which is drawn and simulated from its extraction (see Layout).

## Results

### Second cut, switch drivers and replica pulse

The table below comes from single runs of `signoff sim` at each corner (schematic). The whole-macro benches of the second cut ran at tt, ss_hot and ss_cold_fastpass only, and the four-corner table that follows is still that of the first cut's CI run.

| Figure | Bench, corner | Value | Limit |
|---|---|---|---|
| fs_error_pct | `step`, tt | 0.077 % (0.106 % at avdd 3.63 V) | ±4 % |
| settle_ns | `step`, tt | 9.35 ns (9.21 ns at avdd 3.63 V) | ≤ 20 ns |
| kick_lsb | `step`, tt | 0.0017 LSB (0.0015 LSB at avdd 3.63 V) | ≤ 0.5 LSB |
| kick_lsb, fs_error_pct, settle_ns | `step`, ss_hot (`tools/run_deck.tcl step` on the corner's header, by hand) | 0.0011 LSB, 0.040 %, 14.45 ns | ≤ 0.5 LSB, ±4 %, ≤ 20 ns |
| kick_lsb, fs_error_pct, settle_ns | `step`, ss_cold_fastpass (`signoff/crossings.toml`) | 0.00082 LSB, 0.089 %, 6.59 ns | ≤ 0.5 LSB, ±4 %, ≤ 20 ns |
| ratio_63_64, ratio_127_128 | `glitch`, tt | 0.980, 1.005 | ≤ 2 |
| median one-LSB impulse, median crossing delay, τ | `glitch`, tt | 6.13 pV·s, 1.29 ns, 0.957 ns | |
| excursion_lsb | `glitch`, tt | 0.0011 LSB | ≤ 0.5 LSB |

The `cell` bench at the four corners and at the crossings of `signoff/crossings.toml`:

| Corner | Retiming rise / fall (ns) | Pulse (ns) | Write (ns) | Pulse margin | Flipped |
|---|---|---|---|---|---|
| tt | 1.19 / 1.19 | 3.58 | 0.82 | 4.39 | 1 |
| ss_cold | 1.82 / 1.82 | 3.94 | 1.20 | 3.27 | 1 |
| ss_hot | 2.06 / 2.06 | 4.60 | 1.55 | 2.97 | 1 |
| ff_hot | 0.94 / 0.94 | 3.67 | 0.72 | 5.08 | 1 |
| ss_cold_fastpass | 2.09 / 2.09 | 2.94 | 1.38 | 2.14 | 1 |
| ss_hot_fastpass | 2.37 / 2.39 | 3.43 | 1.74 | 1.97 | 1 |
| ss_cold_apart | 2.09 / 2.09 | 3.92 | 1.38 | 2.85 | 1 |
| ff_hot_low | 1.33 / 1.33 | 3.60 | 1.02 | 3.54 | 1 |
| ff_cold_slowpass | 0.75 / 0.75 | 4.13 | 0.47 | 8.80 | 1 |
| ff_hot_slowpass | 0.95 / 0.95 | 5.21 | 0.72 | 7.22 | 1 |
| tt_apart_low | 0.98 / 0.98 | 3.66 | 0.74 | 4.97 | 1 |

With mismatch, 20 fixed-seed samples at each of ss_cold_fastpass and ss_hot_fastpass (`signoff sim signoff/crossings.toml cell --corner ss_cold_fastpass,ss_hot_fastpass --samples 20`), every watched cell flipped on every pulse in all 40 samples:

| Corner | Pulse (ns) | Write (ns) | Pulse margin | Retiming (ns) |
|---|---|---|---|---|
| ss_cold_fastpass | 2.90 to 3.03 | 1.33 to 1.43 | 2.06 to 2.22 | 1.95 to 2.13 |
| ss_hot_fastpass | 3.40 to 3.50 | 1.70 to 1.80 | 1.90 to 2.02 | 2.36 to 2.45 |

At ff_hot_slowpass the RC floor alone gives 5.21 ns, above the 3 to 5 ns window of the four corners. The window has no row at the crossings, and the pulse still ends about 45 ns before the next launch edge.

### First cut, CI run

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| unit_mismatch, σ(ΔI/I), worst of 3 samples | ≤ 1.0 % | 0.563 | 0.627 | 0.483 | 0.502 | met |
| full_scale | ±4 % | 0.077 | 0.025 | 0.040 | 0.124 | met |
| settling | ≤ 20 ns | 11.0 | 10.6 | 15.2 | 12.1 | met |
| glitch_63_64 | ≤ 2 | 1.85 | 1.90 | 1.84 | 1.82 | met |
| glitch_127_128 | ≤ 2 | 0.27 | 0.29 | 0.23 | 0.24 | met |
| power | ≤ 5.5 mW | 2.58 | | | | met |
| function_typical (sine) | ≤ 0.5 LSB | 3.1e-5 | | | | met |
| function_corners (staircase) | ≤ 0.5 LSB | 7.9e-6 | 7.5e-6 | 1.2e-5 | 3.8e-5 | met |
| inl, dnl, sfdr, model_agreement | | | | | | open, model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | | open, flow not built |
| wake (own row) | ≤ 5 µs | 1.45 | 1.35 | 1.72 | 1.59 | met |
| launch_excursion (own row) | ≤ 0.5 LSB | 0.0056 | 0.0045 | 0.0033 | 0.018 | met |
| retiming_rise, retiming_fall (own rows) | ≤ 3 ns | 1.36 | 1.89 | 2.41 | 1.19 | met |
| capture_pulse (own row) | 3 to 5 ns | 3.50 | 3.88 | 4.46 | 3.61 | met |
| latch_flips (own row) | 1 | 1 | 1 | 1 | 1 | met |

At ss_cold with avdd raised to 3.63 V while dvdd stays at 1.08 V, where the latch's write devices have the least drive against its PMOS loads, the own rows give a full-scale error of 0.089 %, settling of 9.94 ns in both code directions, a retiming delay of 2.01 ns and a latch that flips in every cycle (`full_scale_crossing`, `settling_crossing`, `latch_flips_crossing`).

The staircase and sine errors are those of the nominal circuit, in which every unit is equal, so they show the settled output's bow and the measurement's floor rather than the effect of mismatch. Mismatch reaches the linearity rows through the model, which is not built yet.

The table comes from the CI run of this landing (`signoff run signoff/surestair.toml`, every bench at every corner of its row), and every figure is from the schematic. The verdict of that run was SIGNOFF OPEN: every miss stands in `signoff/pending`. Only SIGNOFF PASS is signed off.

### Unit operating point

From `signoff sim signoff/surestair.toml unit_op --corner C` (schematic), with the unit's drain held at 1.15 V:

| Item | tt | ss_cold | ss_hot |
|---|---|---|---|
| Source overdrive / Vsd (V) | 0.525 / 0.902 | 0.474 / 0.992 | 0.615 / 0.889 |
| Cascode overdrive / Vsd (V) | 0.162 / 1.248 | 0.158 / 0.828 | 0.177 / 0.931 |
| Unit current (µA) | 2.7521 | 2.7507 | 2.7511 |
| Overdrives + 0.4 V against avdd − drain (V) | 1.086 / 2.15 | 1.031 / 1.82 | 1.190 / 1.82 |
| Least output impedance, drain 0.9 to 1.4 V (MΩ) | 49994 | 45389 | 30266 |

In the cell the common node sits at the on switch's |Vgs| with body effect, 1.36 V at ss_cold and 1.29 V at ss_hot (schematic, a hand DC sweep of one cell with 2.75 µA, run outside signoff and not kept as a bench), a little above the 1.15 V of this table. The cascode keeps about 0.46 V above its overdrive there.

## Layout

The unit array is the drawn core. `layout/unit_array.tcl` draws it in Magic from the kit's `sg13_hv_pmos` generator and reads the unit's sizes from `spice/unit_sizes.tcl`, the file that the netlist generator reads too, so a change of size reaches the schematic and the extraction alike. `make layout` writes `build/layout/unit_array.gds`, and every configuration uses that GDS: `signoff/unit_array.toml` signs the array off alone, and `signoff/surestair.toml` simulates its extraction (capacitance only) in every bench.

![The drawn unit array](doc/unit_array.png)

| Item | Drawing |
|---|---|
| Unit | source (2.5/4 µm) above its cascode (5/1 µm), each in its own guard ring, the unit's n-well tie, in one n-well at avdd |
| Pitch | 12.9 µm by 11.66 µm: the source's ring plus a channel of 16 drain tracks, and the two rings stacked with 0.6 µm between them |
| Grid | 18 by 18 units, the 16 by 16 array and a ring of dummies of the same drawing with every terminal at avdd; 232.2 µm by 209.9 µm |
| Drains | a Metal3 jog from each cascode to its own Metal2 track in the channel right of its physical column, down to a pin on the bottom edge |
| Gate lines | `vbp` and `vcp` in 0.3 µm Metal3, one each in every row, joined by Metal2 straps at both sides |
| avdd | the guard rings, bridged in Metal1 into a mesh, and Metal2 straps at both sides |
| vss | a p+ substrate tie ring 1 µm outside the n-well |

The placement table maps logical rows and columns to physical ones centre-out with alternating sides (logical 0 at physical 8, 1 at 7, 2 at 9 and so on), so a linear gradient becomes an error of alternating sign. Logical unit k = 16·row + column is port `dk`. The spare unit 255 sits at the bottom-left corner of the array, with its source gate and drain tied to avdd.

From `signoff run signoff/unit_array.toml`, verdict SIGNOFF PASS (drc, lvs, pex, spec and the planted fault, extracted layout):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unit_mismatch, σ(ΔI/I), worst of 3 samples (%) | 0.569 | 0.632 | 0.491 | 0.509 |

The area is 52,499 µm², with the straps and the substrate tie, and the wiring capacitance is 8245 fF (`unit_array.wiring_fF`). In the extracted netlist a drain carries 5.9 to 67 fF (37 fF on average), `vbp` 438 fF and `vcp` 770 fF, against the 15 fF and 500 fF that the schematic had assumed. On the extraction, the whole macro's `step` bench at tt gives a full-scale error of 0.077 % and settling of 8.90 ns (`signoff sim signoff/surestair.toml step --corner tt`), against 0.077 % and 11.0 ns on the schematic. That run took 5 min 53 s of one thread at tt and 4 min 27 s more for its row at avdd 3.63 V, with four ngspice runs sharing the machine. `unit_op` takes its device probes from a replica unit (`benches/unit_replica.spice`, generated from the same size file) on the array's gate lines, because the extraction renumbers the array's devices.

## Blocks

| Block | File | Content |
|---|---|---|
| `bias` | `spice/bias.spice` | cascoded NMOS input diode and copies, eight-unit PMOS reference with cascodes, cascode-gate branch, pd level shifter, cut switches and pull-ups, MIM decoupling |
| `unit_array` | `spice/unit_array.spice`, generated by `spice/unit_array.tcl` | 255 source and cascode pairs, the spare unit 255 (off) and 68 dummies; sizes in `spice/unit_sizes.tcl`, drawn by `layout/unit_array.tcl` |
| `dac_cell` | `spice/dac_cell.spice` | lv input inverter, clocked level-shifting latch with its data devices next to the latch nodes, two inverters for each switch gate, PMOS switch pair with its n-well at avdd, 20 devices |
| `clock_driver` | `spice/clock_driver.spice` | RC delay line with rppd and MIM, replica latch reset by clk high, pulse gate that ends the pulse when both have finished, with a keeper, buffers, 16 row drivers and the replica's own row driver with a MIM row load |
| `load` | `spice/load.spice` | two rsil resistors, 2 µm by 204.45 µm |
| `surestair` | `spice/surestair.spice`, generated by `spice/surestair.tcl` | top level, 255 cells, output bus, row clock and thermometer wire loads, `.ic` for every latch |
| `decoder` | `rtl/decoder.sv` | code register with synchronous clear by en and asynchronous clear by pd released through two flops, row and column thermometer |

The ports are those of the architecture. The decoder is co-simulated in ngspice through d_cosim and Verilator (`benches/decoder_cosim.sv`, built by `make cosim`). Its outputs change 0.3 ns after the clock edge and leave through 200 ps bridges and 2 kΩ, and a bench-side `hazard` input shows the code of the old row and the new column for 1 ns after a carry's launch edge. vlnggen cannot build a 255-bit port, so the wrapper's output is eight words of at most 32 bits, whose order the Makefile checks.

## Benches

Every macro deck feeds the clock and the code through 50 Ω with 200 ps edges, loads each output with 1 pF, draws the 22 µA reference from avdd with 100 MΩ beside it, and uses `{vdd}` and `{dvdd}`. Each starts with pd low and every latch set by `.ic`, and the decoder's pd release keeps code 0 for the first two edges, which serve as lead-in cycles. Figures are taken from the third cycle on. The measurements are Tcl procedures in `tools/measure.tcl` and `tools/post.tcl`, with known-answer tests in `tests/measure.test` on synthetic records written by `tests/cases/records.tcl`.

| Bench | Kind | What it prints |
|---|---|---|
| `mismatch` | deck, bias and array, one `.op` with the drains held at 1.15 V | `sigma_pct` of the 255 drain currents |
| `wake` | deck, bias and array, pd release | `wake_us` |
| `unit_op` | deck, bias and array | the unit's operating point |
| `cell` | deck, clock driver, row 0 with 16 real cells (three watched), other rows lumped | `delay_rise_ns`, `delay_fall_ns`, `pulse_ns` (shortest), `pulse_longest_ns`, `write_ns` (ck edge at half dvdd to the slowest watched latch's crossing), `pulse_margin` (`pulse_ns` over `write_ns`), `flipped` |
| `step` | whole macro, codes 0, 255, 0 | `fs_error_pct`, `settle_ns`, `kick_lsb` (largest excursion within 20 ns of the captures that change no bit, at code 0 and at code 255) |
| `glitch` | whole macro, eight one-LSB steps, two large steps and the carries 63 to 64 and 127 to 128 with the hazard | `ratio_63_64`, `ratio_127_128`, `excursion_lsb` |
| `sine` | whole macro, 50 samples of a full-scale sine at fs/50 | `error_lsb`, `power_mw` |
| `linearity` | command, whole macro, 64-code staircase | `error_lsb` |
| `decoder` | command, Icarus | `failures`, `reset_unknowns` |
| `rules` (`signoff/unit_array.toml`) | command, KLayout, the drawn array `build/layout/unit_array.gds` | `lub_worst_um`, `wide_space_violations` and the figures below |

The whole-macro decks run through `tools/run_deck.tcl` as command benches. With a `.param` after the kit's `.lib` lines, as every deck run of signoff has, ngspice 45 leaves the kit's sg13_lv devices without current below a subcircuit of about 90 ports or more, and the top level has 264. The command's own deck has no such line.

Settling is taken from the falling clock edge that updates the output to the next clock edge, half a period later. The glitch impulse is the area of the output's difference from a single-pole reference step, which starts at the median gate-crossing delay of the run's one-LSB steps and follows the time constant fitted to its two large steps.

## Layout rules

Beside the kit's DRC deck, which signoff runs, two of the kit's rules are measured by our own script. `tclsh layout/rules.tcl LAYOUT.gds CELL` runs `layout/rules.drc` in KLayout and prints its figures (`-layers FILE` before the layout names another layer map). The `rules` bench runs it on the array that `make layout` writes, and its rows are `lub` (at most 20 µm) and `wide_space` (no violation), at tt only because a layout has no corner. Both rows stay pending until the array is drawn, and until then the bench fails on the missing file.

The GDS layers are looked up by name in the kit's layer properties (`libs.tech/klayout/tech/sg13g2.lyp`). The derived layers follow the kit's deck (`libs.tech/klayout/tech/drc/ihp-sg13g2.drc`) and the SG13G2 Layout Rules, section 4.2 (Special Layer Configuration).

| Layer | GDS | Use |
|---|---|---|
| Activ | 1/0 | N+ and P+ areas |
| GatPoly | 5/0 | taken out of ties |
| Cont | 6/0 | a tie must hold one |
| nSD:block | 7/21 | no N+ under it |
| pSD | 14/0 | Activ under it is P+, the rest N+ |
| NWell | 31/0 | N+ areas and ties lie outside it |
| PWell:block | 46/21 | N+ areas and ties lie outside it |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | wide-line spacing |
| TopMetal2 | 134/0 | wide-line spacing |

### LU.b

LU.b (Layout Rules, section 7.2.2) limits the distance from any part of N+ Activ in PWell to a substrate tie to 20 µm. An N+ area is a merged piece of Activ that lies outside pSD, nSD:block, NWell and PWell:block. A substrate tie is Activ under pSD outside NWell and PWell:block, without GatPoly, and it must hold a contact. The kit's deck takes any P+ Activ in PWell as a tie, so ours is the stricter of the two.

The worst distance is the smallest offset of the ties that covers every N+ area, found by bisection to 1 nm. The offset is a 360-sided polygon inscribed in the circle, so the figure errs high by 2 nm at most. Every part of an area counts, whereas the kit's deck flags only areas that lie wholly beyond 20 µm. The search stops at 100 µm. An area with any part farther than that from every tie, and every area of a layout with no tie at all, is counted in `lub_untied_areas` and makes `lub_worst_um` read 100, which fails the row. A layout with no N+ area reads `lub_areas = 0` and `lub_worst_um = 0`.

| Figure | Meaning |
|---|---|
| `lub_areas` | N+ areas checked |
| `lub_far_areas` | areas with a part more than 20 µm from every tie |
| `lub_untied_areas` | areas with a part more than 100 µm from every tie |
| `lub_worst_um` | largest distance from any part of an N+ area to its nearest tie, capped at 100 |

### Wide-line spacing

| Kit rule | Layers | Line wider than | Parallel run over | Least space | Figures |
|---|---|---|---|---|---|
| M1.e | Metal1 | 0.30 µm | 1.0 µm | 0.22 µm | `m1_e_*` |
| Mn.e | Metal2 to Metal5 | 0.39 µm | 1.0 µm | 0.24 µm | `mn_e_*` |
| M1.f | Metal1 | 10 µm | 10 µm | 0.60 µm | `m1_f_*` |
| Mn.f | Metal2 to Metal5 | 10 µm | 10 µm | 0.60 µm | `mn_f_*` |
| TM2.bR | TopMetal2 | 5 µm | 50 µm | 5.00 µm | `tm2_br_*` |

A line is wide where an opening by half the width leaves it, as in the kit's deck. Every space or notch of the merged layer up to four times the rule is found, and a pair counts when one of its edges runs along the outline of a wide part and faces the other edge for longer than the run. Each family prints the pairs that count (`_pairs`), the least space among them (`_space_um`, only when there is a pair) and the spaces under the rule as merged markers (`_violations`). `wide_space_violations` is the sum over the families. TM2.bR is one of the kit's recommended rules, which its deck checks only when they are switched on.

A missing or empty layout file, a cell without shapes, a missing layer map or a layer missing from it, any KLayout error and, under signoff, a netlist that does not define the cell measured all exit with 1 and print no figure. signoff requires a command bench with a cell to read `$SIGNOFF_NETLIST`, so the script checks that the netlist defines the cell. The tests in `tests/rules.test` write small layouts with known distances through `tests/cases/gds.tcl`. On the kit's two-port 64x32 SRAM macro, with 3164 N+ areas, a run takes about 1 min of one core.

## Simulation cost

One clock cycle of the whole macro costs about 35 s at ss_hot (`signoff sim signoff/surestair.toml step --corner ss_hot`: 7.6 cycles in about 4.4 min of one thread, with `method=gear reltol=1e-3 klu` and a 2 ns print step). That is about twice the go figure of 18 s a cycle. The first cut took 57 s a cycle with `reltol=1e-4` and a 0.2 ns print step; the change left the `step` figures at tt equal to four digits. The cell already has 12 devices, and the two lead-in cycles are those of the pd release, so the next remedies are fewer one-LSB steps in the glitch bench and a shorter staircase record.

The second cut costs more. Its cell has 20 devices against 12, and one `step` run took about 12 min at tt and at ss_cold_fastpass and one `glitch` run 17 min at tt, each beside one other macro run on a shared machine, so a cycle now costs about 95 s of wall time. A profile of the `step` deck at tt (`rusage all`, run by hand beside one other macro run) put 227 s in the operating point (441 iterations, about as many as the first cut's 424) and 397 s in the transient (2581 time points, 26 % rejected, 3.4 iterations each, 344 s of it in device evaluation). Each iteration thus cost about 2.4 times the first cut's, against 1.55 times the devices of the whole macro. The switch drivers are the price of the quiet gates, so the next remedies are a cheaper operating point and fewer devices a cell.

Run times in the first of two CI runs of the first landing, with eight runs sharing the 8 cores, one thread each (the second gave the same figures):

| Bench | Cycles | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `step` | 7.6 | 313 s | 318 s (255 s at avdd 3.63 V) | 272 s | 225 s |
| `glitch` | 15.6 | 502 s | 520 s | 473 s | 407 s |
| `sine` | 52.6 | 1406 s | | | |
| `linearity` (staircase) | 66.6 | 1761 s | 1708 s | 1583 s | 1564 s |
| `cell` | 5.6 | 5 s | 5 s | 5 s | 5 s |
| `wake`, `mismatch` | | under 30 s a run | | | |

The whole CI run took 38 min 28 s and 35 min 22 s on 8 cores in the two runs, 5 to 8.5 min over the 30-minute aim. The staircase at tt is the longest single run, so the wall time follows its 29 minutes plus the planted faults that run after it. Fewer one-LSB steps in the glitch bench would not shorten that path; a shorter cycle cost or a staircase split over two runs would.

## Setup and use

The project needs the `signoff` command installed on the machine, with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with vlnggen, Verilator, Icarus Verilog, Magic, KLayout and Tcl. `.ci/run` installs Debian's packages for any of the simulators that is missing.

| Command | What it does |
|---|---|
| `make sine` | builds the co-simulation library and runs the whole macro at typical: the sine bench at tt |
| `make layout` | draws the unit array into `build/layout/unit_array.gds` |
| `make picture` | draws the array and renders `doc/unit_array.png` with KLayout |
| `make test` | what CI runs: regenerates every generated netlist and checks it equals the committed one, builds the co-simulation library and the array's layout, runs the measurement tests (`tclsh tests/all.tcl`), then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`make step` runs the step bench at tt, and `make decoder` runs the decoder benches alone. A run of one bench at one corner is `signoff sim signoff/surestair.toml BENCH --corner CORNER`. While drawing, `signoff extract signoff/unit_array.toml unit_array` matches the layout against the schematic in seconds.

## Documents

- `doc/design_review.rst`: the review findings on the plan, each with its failing case, fix and covering run.
- `doc/failures.md`: the design failures met so far, with their causes and fixes.
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
