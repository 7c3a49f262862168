# Surestair

Surestair is an 8-bit fully unary current-steering DAC hard macro on IHP SG13G2. Every code step is one of 255 equal 2.75 µA PMOS unit cells, all biased from one 22 µA reference, so the transfer is monotonic by construction and a major carry moves exactly one cell. The differential output current of 701 µA full scale flows into on-chip 713 Ω rsil loads, which gives 1 Vppd. The code is clocked at 10 MS/s on 1.2 V logic, and the analog supply is 3.3 V.

```
code,clk,en,pd --> decoder (SV) --t[254:0]--> 255 x dac_cell --> outp/outn --> load (2 x rsil)
clk,pd --> clock_driver --ck[15:0] (capture pulse)--^     ^ d[254:0]
iref,pd --> bias --vbp,vcp--> unit_array (16 x 16, dummy ring) --+
pd --> switch_rail --vsw--> latches and switch drivers of the cells and the replica
```

The decoder registers the code on the rising clock edge and turns it into a row and column thermometer. The clock driver makes a capture pulse of 3 to 5 ns after each falling edge, and each cell takes its bit only during that pulse, in a clocked cross-coupled latch that is also its level shifter. The latch is opaque when the decoder launches, so decoder hazards never reach the switches. Two inverters drive each PMOS switch gate from the latch, so the gate that falls follows the latch node that the write pulls down, and the gate that rises follows the latch's slower pull-up. The gates therefore cross low and both switches conduct through the transition, and a capture that changes no bit leaves the switch gates at the rails. The capture pulse ends when both an RC delay and a replica latch in the clock driver, written on every pulse, have finished. The replica's write is about 1.36 to 2.43 times slower than a cell's, so it ends the pulse where the write is slowest (ss_hot with fast passives) and the RC sets the floor elsewhere.

The latches and switch drivers of the cells and of the replica run from a switch rail `vsw` of 2.06 to 2.57 V, which `switch_rail` makes from avdd, so that no gate oxide sees more than the kit's 3.3 V when avdd is at 3.63 V. The switch's gate at vss turns it on, with the common node at 1.28 to 1.36 V, and at `vsw` turns it off. The rail is a PMOS pass device in a loop with a one-stage NMOS amplifier, set at 0.54 of avdd above a diode, with 48 pF of MIM decoupling that carries the charge of a full-scale capture. It is off in pd, with `vsw` clamped to vss. The bias's pd logic is cascoded and clamped for the same reason, and the `oxide` bench checks every hv device of the bias, the rail, the clock driver and one cell (see Gate oxide).

This is the third transistor-level cut. Every block is a hand-written SPICE schematic, and every analog leaf but the switch rail is drawn as well: the unit array, the load, the bias, the unit cell and the clock driver. The macro benches simulate the extractions of the array, the load, the bias and the clock driver (see Layout), and the schematics of the cell, whose extraction on every macro bench took CI past its time (see `signoff/pending`), and of the switch rail, with the kit's junction areas. The routes between the blocks and the rails of the cells' rows are estimated wire loads (`cw_*`) until the macro is assembled.

## Setup and use

The project needs these on the machine:

- `signoff`, the sign-off tool that judges every configuration in `signoff/`
- the IHP SG13G2 kit under `$PDK_ROOT`
- ngspice 45 with vlnggen, Verilator, Icarus Verilog, Magic, KLayout, Tcl, make and g++
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys
- gnuplot with its pngcairo terminal (Debian's `gnuplot-nox`), for `make plots` only

`bash .ci/run` sets up and tests in one go. It installs Debian's packages for any simulator or tool of the list that is missing, stops with a message when `signoff` is not installed or `$PDK_ROOT` or `$FLOW_HOME` does not hold the kit or the flow, and then runs `make test`. It never installs signoff, which comes with the machine.

The test command is `make test`. It writes the generated netlists again, builds the co-simulation library and the layouts of the drawn blocks, runs the measurement tests, and then runs `signoff run` on the seven configurations side by side. Each configuration gets its own share of runs (`SHARES` in the Makefile, passed as `signoff run -j N`), because signoff otherwise gives every run all the cores: 14 for `surestair`, 3 for `crossings` and 1 each for `unit_array`, `load`, `bias`, `dac_cell` and `clock_driver`. `surestair` gets more runs than the machine has cores, so that its long records start at once instead of queueing behind short runs in the order of its rows, and the machine shares its cores among them. The time-outs of the benches are wall-clock, so they are sized for that sharing. The console output of each run goes to `build/CONFIG.log`, and `make test` prints the seven logs and `signoff/pending` at the end. A configuration is signed off only when the last line of its run reads SIGNOFF PASS. SIGNOFF OPEN also exits with 0, so a `make test` that ends without error is not a sign-off by itself. The figures of a run are in `build/signoff/CONFIG/report.json` and its run folders.

`make netlists` only writes the generated netlists again. The check that every committed copy equals what its script writes is `make generated`, which `make test` runs first only when `CI=true`, so a generator can be edited and tried locally before its output is committed. The generated files must be committed with their generator, or CI fails.

| Command | What it does | CPU cost |
|---|---|---|
| `make test` | everything above, as CI runs it | 285 CPU-minutes and 38 min 53 s of wall time on 8 cores (`.ci/run` of b90e05b under `/usr/bin/time -v`), against 323 CPU-minutes and 43 min 22 s with the drawn cell on every macro bench (fe9e4e5) and 232 CPU-minutes and 32 min 14 s before the drawn leaves (867595c) |
| `make sine` | the main job: the whole macro's sine at tt (`signoff sim signoff/surestair.toml sine --corner tt`), after `make all`. It prints the simulated cycles once a minute. signoff runs in the background, and an interrupt (Ctrl-C) makes the recipe end signoff and every process below it (`tools/stop.tcl`) 995 CPU-seconds on two cores, two segments of 27.6 cycles (CI run of 867595c; 3016 at a930820) |
| `make step` | the whole macro's step at tt, stopped on an interrupt as `make sine` is | 316 CPU-seconds at tt in the CI run of 867595c, and 336 for the point at avdd 3.63 V that its crossing rows add (470 at tt at a930820) |
| `make decoder` | the decoder benches alone, in Icarus | |
| `make flow` | the decoder through the stock flow, in `build/flow` | 2.6 CPU-minutes and 2 min 14 s of wall time (`signoff sim signoff/surestair.toml flow` on commit 9cc4eee) |
| `make crossings` | each block's shortest bench once at every crossing of `signoff/crossings.toml`, outside CI, with its record in `doc/crossings.md` | |
| `make all` | `make netlists`, `make cosim` and `make layout` | no simulation |
| `make netlists` | writes every generated netlist again from its script | no simulation |
| `make generated` | `make netlists`, then fails if a committed copy differs | no simulation |
| `make cosim` | builds the decoder's co-simulation library in `build/cosim` | no simulation |
| `make layout` | draws every block that has a script in `layout/` into `build/layout/BLOCK.gds` (`DRAWN="load bias"` picks some) | no simulation, about 4 s |
| `make picture` | draws the blocks and renders `doc/BLOCK.png` of each with KLayout | no simulation |
| `make measurements` | the measurement tests alone (`tclsh tests/all.tcl`) | no simulation |
| `make plots` | draws the datasheet's plots into `doc/` from the records of earlier runs, outside CI | no simulation |
| `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` | one bench at one corner | see Simulation cost |
| `signoff extract signoff/BLOCK.toml BLOCK` | matches a drawn block's layout against its schematic while drawing, and writes `build/extracted/BLOCK.spice` | seconds |

signoff starts each bench command in a process group of its own, so a terminal's interrupt reaches signoff but never the deck runner or ngspice, and signoff did not end them. `make sine` and `make step` therefore start signoff in the background, and their recipe's shell ends signoff and every process below it on an interrupt, deepest first, with `tools/stop.tcl` (a terminate, then a kill after 50 polls of 100 ms). In a run of `make step` at tt on commit 96472cd, an interrupt sent to the job's process group 50 s after the start, as Ctrl-C does, left none of signoff, its two deck runners and their two ngspice runs 4 s later, and make exited with status 130. `tests/stop.test` starts a shell with a child in a session of its own and a grandchild, and checks that all three end.

Every whole-macro run starts by reading its netlist (about 18 s) and an operating point (about 36 s, hand runs of the `step` deck at tt, extracted array, schematic blocks, see Simulation cost). One simulated clock cycle then costs about 35 s of one core in the `step` and `glitch` decks, which keep a tight time step for settling and glitch impulse (316 CPU-seconds for the step's 7.6 cycles at tt), and about 16 to 18 s in the staircase and the sine, which judge settled levels and mean power only (493 to 499 CPU-seconds for each sine segment of 27.6 cycles at tt and 571 to 655 for each staircase segment of 34.6 cycles), all in the CI run of 867595c. The table of Simulation cost gives every bench.

## Results

Every figure below comes from the CI run of commit fe9e4e5 (`.ci/run` on a clean clone with an empty HOME, which runs `make test` and so `signoff run` on each configuration in `signoff/`), unless a line names another run. The unit array, the load, the bias, the cells and the clock driver are simulated from their extracted layouts (capacitance only) and the switch rail from its schematic, with the top level's estimates of the routes between the blocks, and the model rows come from the real-number model with parameters that the same run measured on those transistors. That run gave SIGNOFF PASS for `crossings`, `unit_array`, `load`, `bias`, `dac_cell` and `clock_driver`, and SIGNOFF FAIL for `surestair` on two items. The second staircase segment at ss_cold stopped with "timestep too small" at 1.554 µs, so `function_corners` and `model_agreement` have no figure there, and the planted fault `unit_source_default_size` redrew the bias with the fault's small units, whose drawing shorted `vbp` to avdd. That run simulated the drawn cell on every macro bench as well and took 43 min 22 s, so the commit after it takes the cell's extraction off `surestair` and `crossings` again and lets the fault redraw the array alone (see doc/failures.md and `signoff/pending`); the figures below are those of the drawn cell. Only SIGNOFF PASS is signed off. The figures of our own that stay open are listed in `signoff/pending`, the cost of a simulated cycle and CI's wall time among them.

The column before the status gives each row's worst figure in the CI run of 867595c, with every block but the array simulated from its schematic.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Worst, CI run of 867595c | Status |
|---|---|---|---|---|---|---|---|
| unit_mismatch, σ(ΔI/I), worst of 3 samples (%) | ≤ 1.0 | 0.569 | 0.633 | 0.49 | 0.508 | 0.608 | met |
| full_scale (%) | ±4 | 0.0608 | 0.0343 | 0.0388 | 0.0842 | 0.0842 | met |
| settling (ns) | ≤ 20 | 11.1 | 10.9 | 16.1 | 11.7 | 15 | met |
| glitch_63_64 | ≤ 2 | 0.967 | 0.958 | 0.958 | 0.977 | 0.964 | met |
| glitch_127_128 | ≤ 2 | 0.989 | 0.985 | 1 | 1 | 1.005 | met |
| power (mW) | ≤ 5.5 | 2.67 |  |  |  | 2.65 | met |
| function_typical, sine (LSB) | ≤ 0.5 | 0.00483 |  |  |  | 0.00229 | met |
| function_corners, staircase (LSB) | ≤ 0.5 | 0.00548 | stopped | 0.00672 | 0.00351 | 0.00115 | met at three corners, see above |
| inl, 99th percentile of 500 model instances, worse of 2 samples (LSB) | ≤ 0.5 | 0.139 | 0.155 | 0.119 | 0.124 | 0.155 | met |
| dnl, as inl (LSB) | ≤ 0.1 | 0.023 | 0.0256 | 0.0197 | 0.0205 | 0.0253 | met |
| sfdr, first percentile of 500 instances (stretch, dBc) | ≥ 48 | 64.7 | 64.7 | 64.7 | 64.7 | 64.69 | met |
| model_agreement, staircase (LSB) | ≤ 0.15 | 0.00585 | stopped | 0.00678 | 0.00413 | 0.00935 | met at three corners, see above |
| unit_current (own row, µA) | 2.7225 to 2.7775 | 2.752 | 2.751 | 2.751 | 2.752 | 2.752 | met |
| unit_current_mismatch, every one of 8 samples (own row, µA) | 2.7225 to 2.7775 | 2.742 to 2.767 | 2.740 to 2.768 | 2.743 to 2.764 | 2.744 to 2.766 | 2.740 to 2.772 | met |
| kick (own row, LSB) | ≤ 0.5 | 0.125 | 0.109 | 0.0824 | 0.145 | 0.0103 | met |
| wake (own row, µs) | ≤ 5 | 1.58 | 1.45 | 1.9 | 1.75 | 1.88 | met |
| launch_excursion (own row, LSB) | ≤ 0.5 | 0.0145 | 0.00931 | 0.00802 | 0.0191 | 0.00612 | met |
| retiming_rise (own row, ns) | ≤ 3 | 1.27 | 1.82 | 2.1 | 1.04 | 1.99 | met |
| retiming_fall (own row, ns) | ≤ 3 | 1.28 | 1.82 | 2.1 | 1.04 | 2.01 | met |
| capture_pulse, shortest (own row, ns) | 3 to 5 | 3.38 | 3.97 | 4.52 | 3.22 | 3.59 to 4.57 | met |
| capture_pulse_longest (own row, ns) | 3 to 5 | 3.38 | 3.97 | 4.53 | 3.23 | 4.57 | met |
| pulse_margin, pulse over write time (own row) | ≥ 1.5 | 5.41 | 4.63 | 3.86 | 5.97 | 3.99 | met |
| latch_flips (own row) | 1 | 1 | 1 | 1 | 1 | 1 | met |
| oxide_stress_v (own row, V) | ≤ 3.3 |  |  |  | 3.23 | 2.96 | met |
| pd_dvdd, dvdd in pd (own row, µA) | ≤ 1 | 0.0114 | -0.0894 | -0.0793 | 0.899 | 0.778 | met |
| pd_avdd, avdd in pd beyond iref (own row, µA) | ≤ 1 | 0.689 | 0.581 | 0.601 | 0.573 | 0.627 | met |
| pd_pulses (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| rail_level, vsw before the full-scale capture (own row, V) | 2.0 to 2.6 | 2.29 | 2.07 | 2.12 | 2.54 | 2.05 to 2.52 | met |
| rail_droop, at the full-scale capture (own row, mV) | ≤ 400 | 267 | 208 | 222 | 356 | 383 | met |
| rail_capture_recovery, left at the next capture (own row, mV) | ≤ 50 | 11.8 | 28.5 | 33.6 | 17.3 | 34.5 | met |

At ss_cold with avdd raised to 3.63 V while dvdd stays at 1.08 V, the own rows give a full-scale error of 0.0671 %, settling of 10.5 ns and a latch that flips in every cycle (`full_scale_crossing`, `settling_crossing`, `latch_flips_crossing`).

The switch rail's own rows on the `switch_rail` bench, which loads the rail alone with an 11 pC capture every 100 ns (rows at each corner, and at avdd 3.63 V where a row names it):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| rail_start, pd release until vsw stays within 20 mV (ns) | ≤ 1000 | 75.1 | 176 | 120 | 43.2 |
| rail_recovery, drop left 100 ns after a capture (mV) | ≤ 30 | 3.57 | 12.2 | 17.8 | 13.3 |
| rail_overshoot, rise above the level after a capture (mV) | ≤ 30 | 4.52 | 0 | 0 | 13.4 |
| rail_loaded, lowest vsw with a capture every cycle (V) | ≥ 1.7 | 2.07 | 1.87 | 1.91 | 2.31 |
| rail_pd_current, avdd in pd (nA) | ≤ 100 | 0.00361 | 0.000112 | 0.455 | 2.35 |
| rail_oxide, the rail's own hv devices at avdd 3.63 V (V) | ≤ 3.3 | 2.96 | 2.8 | 2.89 | 3.03 |

The staircase and sine errors are those of the nominal circuit, in which every unit is equal, so they show the settled output's bow and the measurement's floor rather than the effect of mismatch. Mismatch reaches the linearity rows through the model (see Model). The datasheet, `doc/datasheet.md`, gives every row with its worst corner, margin and source, the model's parameters at each corner, and the main curves.

### Full-scale step and supplies

The rail carries the drivers' charge at a full-scale capture from its own decoupling, and the gates swing to `vsw` rather than avdd, so the pre-shoot and the avdd spike fell. From the `step` bench (no rows), before in the CI run of 08c9b5f and after in the CI run of 867595c:

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_cold, avdd 3.63 V |
|---|---|---|---|---|---|
| Pre-shoot of the full-scale steps, before (LSB) | 79.9 | 75.6 | 46.8 | 85.4 | 91.7 |
| Pre-shoot, after (LSB) | 54.6 | 52.3 | 32.7 | 59 | 62.8 |
| Peak avdd current, before (mA) | 58.2 | 43.2 | 31.0 | 67.2 | 52.4 |
| Peak avdd current, after (mA) | 15.6 | 13.3 | 9.95 | 17.3 | 16.3 |
| avdd charge above the quiet draw, 10 ns after the capture, before (pC) | 28.1 | 21.8 | 24.0 | 36.9 | 31.6 |
| avdd charge, after (pC) | 1.18 | 0.523 | 0.528 | 2.48 | 0.967 |
| Peak dvdd current, before (mA) | 15.4 | 9.57 | 9.56 | 23.3 | 9.57 |
| Peak dvdd current, after (mA) | 14.3 | 9.52 | 9.36 | 22.2 | 9.64 |

The supply currents in each mode come from the `modes` bench of the same run. The avdd figures leave out the 22 µA reference. Before, in the hand runs at commit 262b53c that the datasheet gave, avdd drew 735.4 to 739.3 µA in normal operation and dvdd 48.3 to 72.0 µA, and in pd avdd 0.225 to 0.724 µA and dvdd 3.85 to 6.49 µA (190 to 290 ns after pd).

| Supply, mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| avdd, normal, code 255 (µA) | 786.4 | 787.9 | 797.3 | 787.3 |
| avdd, en low (µA) | 786.1 | 786.5 | 796.2 | 787.6 |
| avdd, pd, 1.19 to 1.29 µs after it rises (µA) | 0.521 | 0.608 | 0.627 | 0.352 |
| dvdd, normal, code 255 (µA) | 59.3 | 49.5 | 51.1 | 73.6 |
| dvdd, en low (µA) | 59.3 | 49.2 | 51.1 | 72.5 |
| dvdd, pd, 1.19 to 1.29 µs after it rises (µA) | 0.134 | -0.046 | -0.035 | 0.778 |

The negative dvdd figures in pd at ss_cold and ss_hot mean that dvdd took charge back within that window, in which clk runs again. Where the charge comes from was not traced. The same records read -0.017 µA at ss_cold and 0.87 µA at ff_hot 190 to 290 ns after pd rises, also with clk running, where the `modes` bench of commit f0cbc94, before the rail, read 0.0006 µA at ss_cold (means over that window taken by hand from the records of the CI run of 867595c, schematic with the extracted array).

avdd in normal operation is higher than before by the rail's quiet current (its amplifier's tail, which is also its least load) and by the cells' latches and drivers, which now draw their charge from avdd through the rail. The decoder's own power comes from the routed decoder (`flow` bench): 24.5 µW with the sine's activity and 7.29 µW in pd with the clock running (`power_uw`, `pd_power_uw`), against 24.5 µW with the sine's activity before.

### Crossings

`signoff/crossings.toml` holds the crossings of the supply, temperature and process ranges that the four corners do not reach: the supplies apart, and slow transistors against fast passives (res and cap bcs) or fast transistors against slow ones (wcs), hot and cold. Its rows ran in the CI run of fe9e4e5, with the drawn cells and clock driver (before: the CI run of 867595c, schematic blocks), on the `cell`, `oxide` and `switch_rail` benches at every crossing that they name and on the whole macro's `step` bench at ss_cold_fastpass (schematic cells, rail and clock driver; the `cell` bench's drains carry 99 fF, the heaviest array wire and the longest route). The before columns are the CI run of 08c9b5f.

| Crossing | Process, avdd, dvdd, temperature, passives | Retiming before, after (ns) | Pulse (ns) | Write (ns) | Pulse margin before, after | Replica ended the pulse | vsw (V) | Oxide (V) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_apart | ss, 3.63 V, 1.08 V, -40 C, wcs | 1.77, 1.84 | 3.96 | 0.898 | 4.28, 4.41 | 0 | 2.46 | 3.13 |
| ss_cold_fastpass | ss, 3.63 V, 1.08 V, -40 C, bcs | 1.77, 1.85 | 3.34 | 0.905 | 3.21, 3.69 | 1 | 2.50 | 3.20 |
| ss_hot_fastpass | ss, 3.63 V, 1.08 V, 105 C, bcs | 2.04, 2.12 | 4.55 | 1.25 | 3.28, 3.65 | 1 | 2.59 | 3.24 |
| ff_hot_low | ff, 2.97 V, 1.08 V, 105 C, bcs | 1.34, 1.39 | 3.26 | 0.779 | 4.67, 4.18 | 0 | 2.15 | |
| ff_cold_slowpass | ff, 3.63 V, 1.32 V, -40 C, wcs | 0.78, 0.823 | 3.70 | 0.357 | 11.8, 10.4 | 0 | 2.42 | 2.92 |
| ff_hot_slowpass | ff, 3.63 V, 1.32 V, 105 C, wcs | 0.977, 1.04 | 4.48 | 0.550 | 9.51, 8.14 | 0 | 2.48 | 3.22 |
| tt_apart_low | tt, 2.97 V, 1.32 V, 27 C | 1.04, 1.12 | 3.37 | 0.592 | 6.44, 5.70 | 0 | 2.09 | |

With 20 fixed-seed mismatch samples at each of ss_cold_fastpass and ss_hot_fastpass (`pulse_margin_mismatch`, `latch_flips_mismatch`, two captures a sample, which show a write each way in every watched cell), every watched cell flipped on every pulse, and the least pulse margin was 3.49 (ss_hot_fastpass cycles=2 sample 16) on the drawn cells, against 3.01 on the schematic cells in the CI run of 867595c. The kick at ss_cold_fastpass, where the output pole is fastest, was 0.131 LSB (`kick_crossing`) against 0.0068 LSB on the schematic cells; which coupling in the drawn cell gives it was not traced. The capture pulse holds 3 to 5 ns at every crossing, 3.26 to 4.55 ns (`capture_pulse_crossing`, `capture_pulse_longest_crossing`), where the schematic clock driver had given 5.22 ns at ff_hot_slowpass. The replica ends the pulse at ss_cold_fastpass and ss_hot_fastpass, where the write is slowest.

`make crossings` runs each block's shortest bench once at every crossing, outside CI, and writes `doc/crossings.md` (the record names the commit it ran on). The bias and the array keep their headroom there: the cascode keeps at least 0.92 V of source-drain voltage against a 0.16 V overdrive with the drain at 1.15 V, wake takes 1.28 to 1.71 µs, and σ(ΔI/I) stays within 0.45 to 0.66 % (extracted array).

### Gate oxide

The kit states its hv MOS at 3.3 V gate to source (SG13G2 Process Specification, sections 2.4 and 2.5), and avdd reaches 3.63 V. The `oxide` bench (`tools/oxide.tcl`) reads every hv MOS of the bias, the switch rail, the clock driver and cell 0 from the netlist that signoff gives, simulates the bias, the rail, the clock driver and one row of 16 cells on replica units through code 0, a full-scale step of the row each way, pd with clk running and its release, and prints the largest gate-to-source or gate-to-drain voltage over the record (`oxide_stress_v`), the same for each block, and the largest drain-to-source voltage. It writes a table of every device to the run folder (`oxide_devices.txt`). The row covers the whole-macro output levels only as far as the row's 16 cells move them, so the switches' gate-to-drain voltage during a full-scale pre-shoot is not in it. The tool's netlist reading and arithmetic have known-answer tests in `tests/oxide.test`.

| Where | Bias (V) | Rail (V) | Clock driver (V) | Cell (V) | Largest (V) | Drain to source (V) |
|---|---|---|---|---|---|---|
| First run, ff_hot, commit d8d4582 | 4.22 | | 3.89 | 3.82 | 4.22 | 4.22 |
| ff_hot | 2.86 | 2.94 | 2.96 | 2.96 | 2.96 | 3.64 |
| ss_cold_apart | 2.7 | 2.96 | 2.97 | 2.97 | 2.97 | 3.63 |
| ss_cold_fastpass | 2.7 | 3.03 | 3.04 | 3.04 | 3.04 | 3.63 |
| ss_hot_fastpass | 2.74 | 3.18 | 3.18 | 3.18 | 3.18 | 3.63 |
| ff_cold_slowpass | 2.81 | 2.52 | 2.54 | 2.57 | 2.81 | 3.64 |
| ff_hot_slowpass | 2.86 | 2.91 | 2.93 | 2.94 | 2.94 | 3.64 |

Every device stays within 3.3 V from gate to source and gate to drain at every corner and crossing with avdd at 3.63 V. The largest figures sit in the replica and the cells at the slow crossings, where `vsw` is highest, and in the bias's cascode-gate copy `xmn_cas` at the release of pd. The off devices whose drain-to-source voltage passes 3.3 V (the bias's `xmn_cas` in pd, 3.64 V, and at the slow crossings the level shifter's NMOS cascodes) are listed in the datasheet against the kit's BV_DSS of at least 5.3 V. The first run of the row, before the rail, read 4.22 V at ff_hot, 4.25 V at ss_cold_apart and 4.22 V at ff_hot_slowpass (see doc/failures.md).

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

The unit array is the drawn core. `layout/unit_array.tcl` draws it in Magic from the kit's `sg13_hv_pmos` generator and reads the unit's sizes from `spice/unit_sizes.tcl`, the file that the netlist generator reads too, so a change of size reaches the schematic and the extraction alike. `make layout` writes `build/layout/unit_array.gds`, and every configuration uses that GDS: `signoff/unit_array.toml` signs the array off alone on its extraction with resistance, and `signoff/surestair.toml` and `signoff/crossings.toml` simulate its extraction with capacitance only in every bench.

![The drawn unit array](doc/unit_array.png)

| Item | Drawing |
|---|---|
| Unit | source (2.5/4 µm) above its cascode (5/1 µm), each in its own guard ring, the unit's n-well tie, in one n-well at avdd |
| Pitch | 12.9 µm by 11.66 µm: the source's ring plus a channel of 16 drain tracks, and the two rings stacked with 0.6 µm between them |
| Grid | 18 by 18 units, the 16 by 16 array and a ring of dummies of the same drawing with every terminal at avdd; 232.2 µm by 209.9 µm |
| Drains | a Metal3 jog from each cascode to its own Metal2 track in the channel right of its physical column, down to a pin on the bottom edge |
| Gate lines | `vbp` and `vcp` in 0.3 µm Metal3, one each in every row, joined by Metal2 straps at both sides |
| avdd | the guard rings, bridged in Metal1 into a mesh, and a Metal2 strap at each side, 9.5 µm wide over the dummy column, fed at both ends from a 7 µm TopMetal1 ring over the dummy units through Via2 to TopVia1 stacks, with the one pin on the ring at mid-height on the left edge |
| vss | a p+ substrate tie ring 1 µm outside the n-well |

The placement table maps logical rows and columns to physical ones centre-out with alternating sides (logical 0 at physical 8, 1 at 7, 2 at 9 and so on), so a linear gradient becomes an error of alternating sign. Logical unit k = 16·row + column is port `dk`. The spare unit 255 sits at the bottom-left corner of the array, with its source gate and drain tied to avdd.

From the CI run of commit 08c9b5f (`signoff run signoff/unit_array.toml`), verdict SIGNOFF PASS with drc, lvs, pex, the rows and the planted fault (extracted layout, with resistance):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unit_mismatch, σ(ΔI/I), worst of 3 samples (%) | 0.569 | 0.632 | 0.491 | 0.509 |

The area is 52,499 µm², with the straps and the substrate tie, and the wiring capacitance is 8245 fF (`unit_array.wiring_fF`). In the extracted netlist a drain carries 5.9 to 67 fF (37 fF on average), `vbp` 438 fF and `vcp` 770 fF, against the 15 fF and 500 fF that the schematic had assumed. With the first cut's 12-device cell, the whole macro's `step` bench at tt gave a full-scale error of 0.077 % and settling of 8.90 ns on the extraction (`signoff sim signoff/surestair.toml step --corner tt`), against 0.077 % and 11.0 ns with the array's schematic and its estimated wire loads. `unit_op` takes its device probes from a replica unit (`benches/unit_replica.spice`, generated from the same size file) on the array's gate lines, because the extraction renumbers the array's devices.

### Supply of the array

The array draws 0.70 mA from avdd, and a unit's current moves by about 0.4 % for every millivolt that its source loses. The capacitance-only extraction of the macro benches cannot show that drop, so `signoff/unit_array.toml` extracts the array with resistance and holds two rows of our own on it, at every corner. The `array_supply` bench (`benches/array_supply.sp`, figures by `tools/supply.tcl`) solves one operating point of the bias and the array with every drain held at 1.15 V, beside a replica unit on `vbp` and `vcp` whose source sits at the avdd pin, where the bias's reference sources take their supply.

| Row | Figure | Limit | What it covers |
|---|---|---|---|
| `supply_ratio` | mean of the 255 unit currents over the replica's current, minus one | at least -0.25 % | the full-scale loss in the array's own avdd network |
| `systematic_inl` | endpoint INL of the 255 unit currents in code order | at most 0.02 LSB | the part of the drop that the placement carries into the transfer |

The supply limit keeps every source within 1 mV of the pin in silicon. Magic extracts with typical sheet values at 27 C, while the kit's metal is 1.275 times higher at 105 C and about 1.56 times higher with slow metal, so the extracted drop must stay within 0.64 mV, which is -0.25 % at 0.4 % a millivolt. The macro's model instances carry random mismatch only, so `systematic_inl` bounds the systematic part that they leave out. Both procedures have known-answer tests in `tests/supply.test`, which plant a linear and a quadratic gradient in code order. The macro benches keep the capacitance-only extraction, because the drop is static and the resistor network would slow every transient.

The first drawing took avdd through one pin at the foot of the left 0.3 µm Metal2 strap, and the mesh sat about 6 mV below it at tt, 2.1 % off full scale. The array was redrawn: the avdd straps now widen to 9.5 µm over the dummy columns and are fed at both ends from the TopMetal1 ring, and the one avdd pin sits on the ring at the bias's tap. The drain channels, gate lines, placement and pin order did not change, and the outline stays at 52,499 µm² (the bounding box of `build/layout/unit_array.gds` from `make layout` on e724d5b). From `signoff sim signoff/unit_array.toml array_supply --corner C` at commit 1281f09 for the first drawing and ae4517d for the redrawn array (array extracted with resistance, bias schematic):

| Corner | supply_ratio, first drawing (%) | systematic_inl, first drawing (LSB) | supply_ratio, redrawn (%) | systematic_inl, redrawn (LSB) |
|---|---|---|---|---|
| tt | -2.0829 | 0.000319 | -0.0982 | 0.000274 |
| ss_cold | -2.3342 | 0.000358 | -0.1103 | 0.000308 |
| ss_hot | -1.7547 | 0.000268 | -0.0825 | 0.000231 |
| ff_hot | -1.8369 | 0.000281 | -0.0864 | 0.000241 |

The CI run of 08c9b5f gave the same redrawn figures to the digits shown (SIGNOFF PASS, 6 passed), and its resistance extraction took 503 s of wall time while the other configurations shared the machine (95 s alone). Two points need care. Magic's extraction makes the Metal1 mesh stiffer than hand sheet values do (about 0.17 Ω from centre to edge against 1.4 Ω), so the margin of `supply_ratio` in silicon is thinner than the extraction shows. The ring puts TopMetal1 inside the macro, and the power plan of the chip that holds it must allow for that.

### Drawn leaves

The load, the bias, the unit cell and the clock driver are drawn as well, each by a short Magic script of its own in `layout/` from the kit's generators, with the shape helpers of `layout/draw.tcl`. `make layout` draws every block into `build/layout/` and `make picture` renders each into `doc/`. Each leaf is signed off alone in a configuration of kind analog (`signoff/load.toml`, `signoff/bias.toml`, `signoff/dac_cell.toml`, `signoff/clock_driver.toml`, with the four corners of `signoff/include/corners.toml`): DRC, LVS, extraction with capacitance only, the two layout rules of our own (see Layout rules) and rows of our own on that block alone. `signoff/surestair.toml`, `signoff/crossings.toml` and `signoff/unit_array.toml` hold the layout key of the array, the load, the bias and the clock driver, so their benches simulate those extractions. The drawn cell is simulated in `signoff/dac_cell.toml` and in the clock driver's row loads, while the macro benches take its schematic with the top level's estimates of its rows' wires: with its extraction on every macro bench, CI took 43 min 22 s and 323 CPU-minutes (CI run of fe9e4e5), past the 40 minutes that we hold it to, and `signoff/pending` keeps it open with that figure. The switch rail is not drawn yet.

| Block | Size (µm) | Drawing | Wiring (fF) |
|---|---|---|---|
| `load` | 56.96 by 29.08 | each side eight rsil segments of 2 by 24.42 µm in series, the sides interleaved ABBA ABBA ABBA ABBA with a dummy segment at each end, one orientation; neighbours join in 0.6 µm Metal2 and the links past the other side's pair in Metal3 on two Via2 cuts a head, for the 0.70 mA of full scale (section 2.7 of the Process Specification refers rsil's current to its contacts, 0.3 mA each in section 2.15, and each head has six) | 134 |
| `bias` | 193.17 by 142.52 | the eight reference units drawn as the array's unit from `spice/unit_sizes.tcl`, common-centroid in two rows with a ring of dummies at avdd; the NMOS diode and its copies interdigitated finger by finger; the MIMs in a column of their own; `vbp`, `vcp` and avdd on the side that faces the array | 1446 |
| `dac_cell` | 12.9 by 15.48 | the array's column pitch; the lv inverter on dvdd, the hv latch and drivers on `vsw` and the switch pair at avdd in their own wells; the switch pair in two fingers each, mirrored about the cell's axis; every rail across the full width, so that cells abut in a row, and rows alternate in y to share their avdd well; Metal1 to Metal3 only, so that Metal4 and Metal5 stay free for the assembly's feed-throughs | 18.9 |
| `clock_driver` | 52.23 by 247.68 | the 16 row drivers in a column at the cells' row pitch with `ckN` on the side of the cells; the delay line with its MIM above it, the pulse gate, the buffers and the replica latch, drawn as the cell's latch, beside the first row driver; EXTBlock added over the rppd by a KLayout step in the script, because Magic does not write it | 405 |

![The drawn load](doc/load.png)

![The drawn bias](doc/bias.png)

![The drawn unit cell](doc/dac_cell.png)

![The drawn clock driver](doc/clock_driver.png)

Each leaf's own rows, from the CI run of fe9e4e5 (extracted layouts):

| Configuration | Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| `load` | `side_p`, outp side at half of full scale (Ω) | 709.4 to 716.6 | 712.99 | | | |
| `load` | `side_n`, outn side at half of full scale (Ω) | 709.4 to 716.6 | 712.99 | | | |
| `load` | `side_difference`, the sides' difference over their mean (%) | ±0.1 | 0.0000 | | | |
| `bias` | `reference_current`, mean unit current of the array fed by the drawn bias (µA) | 2.7225 to 2.7775 | 2.752 | 2.751 | 2.751 | 2.752 |
| `bias` | `wake`, pd release until vbp is within 0.5 mV (µs) | ≤ 5 | 1.58 | 1.45 | 1.90 | 1.75 |
| `dac_cell` | `write_time`, ck at half dvdd to the latch nodes' crossing, one cell in a row of 16 (ns) | ≤ 2 | 0.616 | 0.804 | 1.14 | 0.553 |
| `dac_cell` | `gate_crossing`, ck at half dvdd to the switch gates' crossing (ns) | ≤ 2 | 0.624 | 0.840 | 1.12 | 0.538 |
| `clock_driver` | `capture_pulse`, shortest pulse over the 16 row clocks (ns) | 3 to 5 | 3.33 | 3.91 | 4.47 | 3.18 |
| `clock_driver` | `capture_pulse_longest`, longest pulse over the 16 row clocks (ns) | 3 to 5 | 3.38 | 3.96 | 4.53 | 3.22 |

The unit count of the bias's reference lives in `spice/unit_sizes.tcl` beside the unit's sizes. `spice/bias.tcl` types out `spice/bias.spice` from it and `layout/bias.tcl` draws that many units, so the planted fault `bias_seven_units` patches that one line and draws the bias again (`signoff/bias.toml`, row `reference_current`). `unit_source_default_size` now remakes every netlist and layout, because the bias's reference takes the unit's sizes from the same file.

What the drawings changed, each found on the extraction and fixed in the schematic as well (doc/failures.md gives the runs):

- The cells' wiring and junctions raised a full-scale capture's charge from `vsw` from 11 pC to about 12 pC at tt and 16 pC at ff_hot, and the rail's droop at ff_hot to 424 mV against 400 mV. The rail has a fifth MIM (48 pF), a tail 1.5 times stronger and an input pair 1.5 times wider.
- The clock driver's wire lengthened the capture pulse to 6.7 ns at ss_hot. The sense inverter's NMOS is 1.5/0.5 µm, the pulse gate and buffers are three times wider, and the replica's MIM is 4.2 µm square. The pulse now holds 3 to 5 ns at the seven crossings too, which `capture_pulse_crossing` and `capture_pulse_longest_crossing` hold in `signoff/crossings.toml`.
- The latch nodes carry 2.8 fF of wire against the 1 fF planned (see `signoff/pending`), and a cell's write at tt takes 0.628 ns against 0.578 ns on the schematic.
- `modes` and `unit_op` take node voltages instead of device probes, because the extractions number their devices afresh.

The planted fault `bias_seven_units` failed `reference_current` at every corner in the same run. LU.b reads 0 µm on the load (it has no N+ area), 4.44 µm on the bias, 3.5 µm on the cell and 4.67 µm on the clock driver, and no block has a wide-line violation. The wiring column is `BLOCK.wiring_fF` of the same run, and the sizes are the outlines that `make layout` prints.

## Blocks

| Block | File | Content |
|---|---|---|
| `bias` | `spice/bias.spice`, generated by `spice/bias.tcl` with the reference's unit count and sizes from `spice/unit_sizes.tcl` | cascoded NMOS input diode and copies (32/16 µm), eight-unit PMOS reference with cascodes, cascode-gate branch, a level shifter cascoded at dvdd and at a clamp level about three PMOS thresholds below avdd, cut switches at the copies' sources, pull-ups driven low only to the clamp level, MIM decoupling |
| `switch_rail` | `spice/switch_rail.spice` | rhigh divider at 0.54 of avdd onto a diode, NMOS amplifier whose feedback device draws its tail from `vsw`, PMOS pass mirror of 40 times the diode with a cascode at dvdd, 48 pF of MIM, enables cascoded at dvdd and a clamp of `vsw` in pd |
| `unit_array` | `spice/unit_array.spice`, generated by `spice/unit_array.tcl` | 255 source and cascode pairs, the spare unit 255 (off) and 68 dummies; sizes in `spice/unit_sizes.tcl`, drawn by `layout/unit_array.tcl` |
| `dac_cell` | `spice/dac_cell.spice` | lv input inverter, clocked level-shifting latch on `vsw` with its data devices next to the latch nodes, two inverters on `vsw` for each switch gate, PMOS switch pair with its n-well at avdd, 20 devices |
| `clock_driver` | `spice/clock_driver.spice` | RC delay line with rppd and MIM whose input is NAND(clk, not pd), replica latch on `vsw` with a 27 fF MIM and its drawn wire on its written node and a done inverter, reset by clk high, pulse gate that ends the pulse when both have finished, with a keeper, buffers, 16 row drivers (PMOS at 7/0.15 µm for less leakage in pd) and the replica's own row driver with a MIM row load |
| `load` | `spice/load.spice` | two sides of eight rsil segments in series, each 2 µm by 24.42 µm, 713 Ω a side at tt with the segments' heads |
| `surestair` | `spice/surestair.spice`, generated by `spice/surestair.tcl` | top level, 255 cells, the switch rail, wire estimates at the drawn row width (311 fF on `vsw` and on each output bus, 76 fF on each row clock, 30 fF on each thermometer bit, a route of 2.1 to 25.3 fF on each drain at the drawn cell's row height), the 16 row clocks held high through the operating point |
| `decoder` | `rtl/decoder.sv` | code register with synchronous clear by en and asynchronous clear by pd released through two flops, row and column thermometer |

The pins are listed in the datasheet. The decoder is co-simulated in ngspice through d_cosim and Verilator (`benches/decoder_cosim.sv`, built by `make cosim`). Its outputs change 0.3 ns after the clock edge and leave through 200 ps bridges and 2 kΩ, and a bench-side `hazard` input shows the code of the old row and the new column for 1 ns after a carry's launch edge. vlnggen cannot build a 255-bit port, so the wrapper's output is eight words of at most 32 bits, whose order the Makefile checks.

## Benches

Every macro deck feeds the clock and the code through 50 Ω with 200 ps edges, loads each output with 1 pF, draws the 22 µA reference from avdd with 100 MΩ beside it, and uses `{vdd}` and `{dvdd}`. Each starts with pd low and the 16 row clocks held high through the operating point, so every latch is open and takes code 0 as at a capture, and the clock driver pulls the rows low as the transient starts. The decoder's pd release keeps code 0 for the first two edges, which serve as lead-in cycles. Figures are taken from the third cycle on. The measurements are Tcl procedures in `tools/measure.tcl` and `tools/post.tcl`, with known-answer tests in `tests/measure.test` on synthetic records written by `tests/cases/records.tcl`.

The arithmetic of the model's linearity runs is in `tools/transfer.tcl`, with known-answer tests in `tests/transfer.test`, and the agreement, the draws and the sine codes of `tools/linearity.tcl` are tested in `tests/linearity.test`. INL is taken against the line through codes 0 and 255 and DNL is each step in that LSB minus one. Percentiles interpolate between order statistics. SFDR takes a coherent record of a power of two of at least 1024 samples through a periodic 4-term Blackman-Harris window and a radix-2 FFT, and compares the tone's bin with the largest bin outside DC and the tone, each excluded over 4 bins either side (the window's main lobe). Tone and spur are read as single bins, which is exact for a coherent record. Instances are drawn from a seeded Gaussian source (splitmix64, xorshift64* and Box-Muller in Tcl's exact integers), so every Tcl version gives the same draws. 500 SFDR figures of 2048 samples took 3.6 to 4.0 s of one core in a hand-timed loop on this machine.

| Bench | Kind | What it prints |
|---|---|---|
| `mismatch` | deck, bias and array, one `.op` with the drains held at 1.15 V; in `signoff/bias.toml` too | `sigma_pct` of the 255 drain currents, `unit_ua` (their mean) |
| `wake` | deck, bias and array, pd release; in `signoff/bias.toml` too | `wake_us` |
| `unit_op` | deck, bias and array | the unit's operating point |
| `cell` | deck, switch rail, clock driver, row 0 with 16 real cells (three watched), other rows lumped | `delay_rise_ns`, `delay_fall_ns`, `pulse_ns` (shortest), `pulse_longest_ns`, `write_ns` (ck edge at half dvdd to the slowest watched latch's crossing), `pulse_margin` (`pulse_ns` over `write_ns`), `flipped` (judged against `vsw`), `replica_ns` and `replica_ratio` (the replica's write, and over a cell's), `replica_ended` (1 where the replica and not the RC ended every pulse) |
| `step` | whole macro, codes 0, 255, 0 | `fs_error_pct`, `settle_ns`, `kick_lsb` (largest excursion within 20 ns of the captures that change no bit, at code 0 and at code 255), `vsw_v`, `vsw_droop_mv` and `vsw_residual_mv` (the rail before the full-scale capture, its largest drop at the capture, and what is left of the drop at the next capture), and with no row `preshoot_lsb` (the largest swing against a full-scale step after its capture), `avdd_peak_ma`, `dvdd_peak_ma` and `avdd_charge_pc` |
| `glitch` | whole macro, codes 62 to 65 and 126 to 129: four one-LSB steps, one large step and the carries 63 to 64 and 127 to 128 with the hazard | `ratio_63_64`, `ratio_127_128`, `excursion_lsb` |
| `sine` | whole macro, 50 samples of a full-scale sine at fs/50 | `error_lsb`, `power_mw` |
| `linearity` | command, the model's parameter decks, then the whole macro's 64-code staircase (plain runs) or 500 model instances (seeded runs) | plain: `error_lsb`, `agreement_lsb`; seeded: `inl_p99_lsb`, `dnl_p99_lsb`, `sfdr_dbc`; both: the model's parameters (see Model) |
| `decoder` | command, Icarus, the decoder with the model beside it | `failures`, `reset_unknowns` |
| `flow` | command, the stock OpenROAD flow on the decoder | `violations`, `setup_slack_ns`, `hold_slack_ns`, and with no row `power_uw`, the routed decoder's power at typical with the sine's activity (see Decoder flow) |
| `modes` | whole macro through normal operation at code 255, `en` low, `pd` high with clk running and then held low, and release | the mean avdd, dvdd and iref currents in each mode (`pd_dvdd_ua` 190 to 290 ns after pd rises with clk running, `pd_avdd_ua` 1.19 to 1.29 µs after it), `pd_pulses` (capture pulses in pd or after release before clk has been high once) and the output levels at codes 0 and 255 (see the datasheet) |
| `oxide` | command, `tools/oxide.tcl`: bias, switch rail, clock driver and row 0 with 16 real cells on replica units, through code 0, a full-scale step of the row each way, pd with clk running and its release, 1.6 µs | `oxide_stress_v` (largest \|Vgs\| or \|Vgd\| of every hv MOS of the bias, the rail, the clock driver and cell 0), the same for each block, `oxide_ds_v` and `oxide_ds_over` (devices above 3.3 V drain to source), and a table of every device in the run folder |
| `switch_rail` | deck, the rail alone with an 11 pC capture load every 100 ns (the schematic cells' charge, see `signoff/pending`), pd and its release | `vsw_v`, start-up time, recovery and overshoot after a capture, the lowest `vsw` under load, pd current and the rail's own oxide figure |
| `array_supply` (`signoff/unit_array.toml`) | deck, bias, the array extracted with resistance and a replica unit at the avdd pin, one `.op` with the drains held at 1.15 V | `ratio_pct`, `inl_lsb` (see Layout) |
| `rules` (every drawn block's configuration) | command, KLayout, the drawn block `build/layout/BLOCK.gds` | `lub_worst_um`, `wide_space_violations` and the figures of Layout rules |
| `load` (`signoff/load.toml`) | deck, the load alone with half of full scale (0.35 mA) into each side, one `.op` | `rp_ohm`, `rn_ohm`, `difference_pct` (the sides' difference over their mean) |
| `dac_cell` (`signoff/dac_cell.toml`) | deck, one row driver with the clock driver's sizes driving 16 cells and its feed, a 3 ns capture pulse every 20 ns, cell 0 written each way, `vsw` from a source at the rail's level at each corner | `write_ns` (ck at half dvdd to the latch nodes' crossing, the slower direction), `crossing_ns` (the same to the crossing of the switch gates), `crossing_v` |
| `pulse` (`signoff/clock_driver.toml`) | deck, the clock driver with rows 0 and 15 driving 16 cells each and the other rows their lumped ck input, `vsw` from a source, two lead-in and two measured captures | `pulse_ns`, `pulse_longest_ns` over the 16 row clocks |

The whole-macro decks run through `tools/run_deck.tcl` as command benches. The staircase of `linearity` and the sine each run as two segments side by side, each from its own operating point and lead-in, and the figures are taken over the joined levels (`schedule::segments` in `benches/schedule.tcl`, `deck::start_segments` in `tools/run_deck.tcl`). Each ngspice run of these decks starts under a shell that passes an interrupt on to it, because ngspice in batch mode ignores one, and writes the run's CPU time beside the deck. The segments run with signoff's ngspice start-up file less its `norefvalue`, so they report their simulated time, which `tools/progress.tcl` reads for `make sine`. With a `.param` after the kit's `.lib` lines, as every deck run of signoff has, ngspice 45 leaves the kit's sg13_lv devices without current below a subcircuit of about 90 ports or more, and the top level has 264. The command's own deck has no such line.

Settling is taken from the falling clock edge that updates the output to the next clock edge, half a period later. The glitch impulse is the area of the output's difference from a single-pole reference step, which starts at the median gate-crossing delay of the run's one-LSB steps and follows the time constant fitted to its large step.

## Model

`model/surestair.sv` is a real-number SystemVerilog model with the macro's pins and its outputs as reals. It holds the decoder of `rtl/decoder.sv`, takes the thermometer at each falling clock edge unless pd is high, and moves the switches one latency later. The output of each side is R · Σ I_k·s_k / (1 + R · Σ g_k·s_k) over the units steered to it, and it settles to that level as a single pole of time constant τ. pd takes the current away at once, and the first capture after its release brings it back. The wake-up of the bias is not modelled, and its own row holds it on transistors.

The parameters are plain inputs of the model, and the `linearity` command (`tools/linearity.tcl`) measures them at its own corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with no cache and no file of another bench:

| Parameter | Deck | How |
|---|---|---|
| τ, latency, common node | `benches/model_row.sp`: clock driver, row 0 with 16 real cells fed by 2.75 µA each, the other rows lumped, `load`, the 311 fF bus estimate, 54 fF on each drain and 1 pF on each side | a 360 ns transient in which every cell of the row turns off and on again. τ is fitted on the side that loses the current, the latency is the differential output's half-way crossing after the falling edge less τ·ln 2, and the common node is the settled drain of an on cell |
| I_k, g_k | `benches/model_units.sp`: `bias` and the extracted `unit_array`, every drain held by a source | one `.op` with the drains at the common node and one 0.1 V above it; I_k from the first, g_k from the difference |
| R_p, R_n | the same deck, `load` with half the full-scale current in each side | the same first `.op` |

A plain run (the nominal array) then simulates the whole macro's 64-code staircase on transistors (`error_lsb`), runs the model once over the same codes, and prints `agreement_lsb`, the largest settled difference of the two differential outputs code by code in the transistors' LSB. A seeded run skips the staircase. It takes its own mismatch sample of the array, draws 500 instances of the 255 unit currents from a Gaussian with the sample's mean and σ(ΔI/I) (seeded by `SIGNOFF_SEED`, with the generator of `tools/transfer.tcl`), and runs each through the 256 codes and a coherent full-scale sine of 41 cycles in 2048 samples (near fs/50). Every output is sampled 45 ns after its capture edge. It prints the 99th percentiles over the instances of the largest |INL| and |DNL| (`inl_p99_lsb`, `dnl_p99_lsb`), the SFDR that 99 of 100 instances reach (`sfdr_dbc`, the first percentile), and the worst and median figures beside them. The model and its bench (`benches/model_tb.sv`) are built with Verilator in the run folder. A build took about 10 s and 500 instances of 2304 codes ran in 3.2 s (a `signoff sim` of `linearity` at tt, model log), and every seeded run of the CI run of 77709d6 took 42 to 45 s in all.

The decoder's bench (`benches/decoder_tb.sv`) holds the model with equal units and no output conductance beside the decoder, and checks the settled output just ahead of every rising edge against the code that the cells took, in LSB, or against zero after pd, besides its checks of the thermometer.

## Decoder flow

The decoder goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 (`$FLOW_HOME`), from RTL to a routed GDS. `flow/run.tcl` runs `make finish drc` from the flow's Makefile with `flow/config.mk`, on two threads, in the bench's run folder (in `build/flow` when run by hand with `make flow`). It removes the flow's earlier results first, so every step runs again, and then reads the final reports. The flow and the scripts it is given:

| Setting | Value | Reason |
|---|---|---|
| Front end | slang | the RTL is SystemVerilog |
| `CORNERS` | `slow fast` (1.08 V 125 C, 1.32 V -40 C) | the flow repairs and reports both corners, not the typical library alone |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold is repaired to 0.1 ns at both corners, not only to zero |
| Derate | `set_timing_derate` early 0.95, late 1.05 | 5 % on every cell and net delay, clock paths included |
| Clock | `clk`, 100 ns | 10 MS/s |
| Inputs | `en`, `pd`, `code`: 30 ns late, 0 ns early, 0.2 ns transition | pd is in the list, so the recovery and removal of the clears that it releases are timed; an early delay of 0 is the hardest hold case |
| Outputs | `therm`: 50 ns output delay, 35 fF | the cells capture after the falling edge, and each output drives its 30 fF wire and one cell |
| Floorplan | die 140 µm, core 100 µm, `PLACE_DENSITY` 0.5 | the power ring sits in the 17.5 µm margin and wants a core of 100 µm or more |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 (`flow/tracks.tcl`), global routing adjustment 0.3 (`flow/fastroute.tcl`) | the platform's tracks miss the cells' grid |
| Clock tree | `CTS_CLUSTER_SIZE` 8, `CTS_BUF_DISTANCE` 100 µm | Liberty's fanout limit of 8 binds the tree too |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | no decap cells |

The SDC is `flow/decoder.sdc`. Its period is set as `clk_period`, because the platform takes the synthesis target from a line of that name, and a period given through another variable reads as 0 ps. `flow/corner_slack.tcl` runs at the end of the flow's final report, with the routed design and its extracted parasitics loaded, and writes the worst setup and hold slack of each corner to `6_corner_slack.rpt`. The flow's own final report gives the worst setup slack over all corners only, and the script fails if the two differ by more than the report's rounding.

The bench prints four figures:

| Figure | What it is |
|---|---|
| `violations` | the detailed router's count after its last iteration, the antenna check after routing, the final report's slew, capacitance, fanout, setup and hold violation counts, and the items of the flow's KLayout deck (`sg13g2_minimal`) on the final GDS outside its density rules |
| `setup_slack_ns` | worst setup or recovery slack over the slow and fast corners, with the derate |
| `hold_slack_ns` | worst hold or removal slack over the slow and fast corners, with the derate |
| `power_uw` | the routed decoder's power at the typical corner, with the activity of one period of the sine bench's codes at 10 MHz |

The decoder's power is read from a gate-level run of the routed netlist (`flow/sine_activity_tb.sv` in Icarus), whose VCD OpenSTA reads with the typical library and the routed parasitics. Icarus cannot read the specify blocks of the kit's cell models, so the bench writes a copy of them with zero delay, and it fails unless the record annotates the routed netlist's pins. Glitches of the thermometer logic are not counted. The CI run of 08c9b5f gave 24.5 µW (12.6 µW internal, 11.9 µW switching, 0.09 µW leakage), which the datasheet adds to the sine's figure.

The deck's fifteen rules of global density and of coverage in 800 µm windows (AFil, GFil, Mn.j/k, MnFil.h/k, TMn.c/d) flag the 140 µm block, 13 of them even after the flow's metal fill, and the fill of the chip that holds the macro meets them. They are counted apart and printed as `density_items`, which gates nothing. FLOW_HOME unset, a tool missing, a failed make, a missing report and a line that cannot be read all exit with 1 and print no figure. The parsing procedures are in `flow/reports.tcl`, tested in `tests/flow.test` on reports in `tests/cases/flow/`.

From `signoff sim signoff/surestair.toml flow` on commit 9cc4eee (routed layout, parasitics from OpenRCX):

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 47.018 | 0.299 |
| fast | 48.781 | 0.125 |

The routed decoder has 10 flip-flops, 359 logic gates, 17 inverters, 357 buffers (the port buffers, fanout repair and 17 hold buffers) and 3 clock buffers. The worst setup path ends at a thermometer output, which settles 2.98 ns after the rising edge against its 50 ns. The worst hold path is the second release flop's data input at the fast corner. The recovery of the release flops' clear by pd has 69.2 ns of slack, and the removal of the code register's clear 0.26 ns at the fast corner. The detailed router needed four iterations to reach no violation. The bench took 2 min 14 s of wall time and 2.6 CPU-minutes (user and system time, `/usr/bin/time -v`), most of it in detailed routing, which took twice as long with the platform's own tracks.

## Layout rules

Beside the kit's DRC deck, which signoff runs, two of the kit's rules are measured by our own script. `tclsh layout/rules.tcl LAYOUT.gds CELL` runs `layout/rules.drc` in KLayout and prints its figures (`-layers FILE` before the layout names another layer map). The `rules` bench of each drawn block's configuration runs it on the block that `make layout` writes, and its rows are `lub` (at most 20 µm) and `wide_space` (no violation), at tt only because a layout has no corner. A missing layout fails the bench. The drawn array has no N+ area outside its n-well (its only N+ is the well ties), so on it the script reads `lub_areas = 0` and `lub_worst_um = 0`. Its wide lines on the checked layers are the 9.5 µm avdd straps (the kit's deck has no wide-line rule for the TopMetal1 ring), and the only wide-line pairs are 4 Mn.e pairs at 0.250 µm, against the rule's 0.24 µm, so `wide_space_violations` reads 0 and both rows are met (`signoff run signoff/unit_array.toml` at commit ae4517d, redrawn array). The tests show the script on layouts with N+ areas far from their ties and with spaces under the rules.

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

One clock cycle of the whole macro costs about 35 s of one core at tt in the `step` and `glitch` decks, and 16 to 18 s in the staircase and the sine, against our target of 16 s at the slowest corner (CI run of 867595c). The target is not met, and it stands in `signoff/pending`. A hand run of the `step` deck at tt (`rusage all` after the `tran`, extracted array, 20-device cell, one `.ic` a latch) took 401 s: the operating point took about 86 s in 344 iterations, and the transient 304 s in 2008 time points (23 % rejected) and 7385 iterations of 41 ms each. The first cut's iterations cost 27 ms, and the ratio follows the device count, which the switch drivers raised by half. Device evaluation takes most of every iteration, and ngspice evaluates every device in every iteration.

These changes were kept, each checked against the `step` figures at tt to three digits (doc/failures.md gives the runs):

- One `.ic` node a latch instead of two. ngspice enforces each `.ic` node in every operating-point iteration against every node of the circuit, so the first cut's operating point fell from 95 s to 71 s. The row clocks below replaced these lines.
- `set xtrtol=2` in the step, glitch and modes decks (the staircase and the sine take 7, see below). The decoder's XSPICE devices make ngspice cut trtol to 1 for the whole circuit, and 2 saves 12 % of the transient iterations with settling within 0.05 ns.
- Four one-LSB steps, the two carries and one large step in the `glitch` schedule, 10.6 cycles against 15.6.
- The 16 row clocks held high through the operating point instead of an `.ic` on each of the 255 latches (`spice/surestair.tcl`). The latches are open through the operating point and take code 0 as at a capture, and the 17 `.ic` nodes left (the row clocks and the replica latch) cost far less than 255. The operating point of the `step` deck fell from about 100 s to about 36 s in the runs of the table below.

The step figures at tt with and without the row clocks, from hand runs of the `step` deck at tt with and without the change of commit bb2f7ba (extracted array, capacitance only, schematic blocks):

| Figure | `.ic` on every latch | Row clocks held high |
|---|---|---|
| `fs_error_pct` (%) | 0.0766305 | 0.0766323 |
| `settle_ns` (ns) | 9.33873 | 9.33873 |
| `kick_lsb` (LSB) | 0.00202793 | 0.00202775 |

Nodesets, a deck with no latch `.ic` at all, other operating-point methods, a looser `reltol`, `vntol` and `abstol`, and `bypass` were tried and not kept. Nodesets and a deck without the latch `.ic` leave every latch metastable, and the rest gained 4 % or less.

The staircase, the sine and the `modes` bench judge settled levels and mean currents only, so their decks let the time step follow the circuit more loosely. The charge tolerance is 0.1 pC (`option chgtol=1e-13`, against ngspice's 0.01 pC), the step may grow to 10 ns between edges (`tran 2n STOP 0 10n`), and the staircase and the sine take ngspice's own trtol of 7 (`set xtrtol=7`). The `step` and `glitch` decks take only the 10 ns step, because settling and glitch impulse follow the edges closely. A hand run of the `step` deck at tt with `rusage all` (the deck of commit 0e45de8, schematic blocks with the extracted array) spent 281 of 326 s in device evaluation over 8211 iterations with 24 % of its time points rejected. The same deck with the charge tolerance took 5499 iterations and with trtol 7 as well 3173, and a reference run at `reltol=1e-4` took 18344. The figures of those runs:

| Figure | Tight steps, as kept for step and glitch | chgtol 0.1 pC | chgtol 0.1 pC and trtol 7 | reltol 1e-4 |
|---|---|---|---|---|
| `fs_error_pct` (%) | 0.0609473 | 0.0609395 | 0.061197 | 0.0609321 |
| `settle_ns` (ns) | 10.2186 | 9.73139 | 8.78238 | 10.4186 |
| `kick_lsb` (LSB) | 0.00658322 | 0.00628271 | 0.00620937 | 0.00684329 |
| `preshoot_lsb` (LSB) | 54.6391 | 54.4795 | 50.8157 | 54.6732 |

The settled level holds to 1e-4 % of full scale while the edges move, so the loose step serves the settled records and not the step. On the staircase at tt it moved the error from 0.00095376 to 0.00096705 LSB and the model agreement from 0.0066256 to 0.0066755 LSB, and on the sine the error from 0.0022854 to 0.0022931 LSB with the power at 2.6533 mW both times (`signoff sim` of `linearity --samples 0` and `sine` at tt on 0e45de8 and with the change, schematic blocks with the extracted array). The charge tolerance alone moved the glitch impulses by 15 %, so the `glitch` deck keeps the default.

### Cost of CI

CI ran in 74 min 43 s and 333 CPU-minutes at commit 77709d6, in 44 min 25 s and 325 CPU-minutes at 08c9b5f, and in 65 min 34 s and 479 CPU-minutes at a930820, once the switch rail and the new rows' benches were in. At commit 867595c, `.ci/run` on a clean clone with an empty HOME took 32 min 14 s and 232 CPU-minutes (user 13858 s and system 90 s, `/usr/bin/time -v`), and 33 min 49 s and 244 CPU-minutes on 51f7d44. The looser step control of the settled records cut the staircases from 14354 to 5276 CPU-seconds, the sine from 3016 to 995 and the `modes` bench from 2558 to 1158.

With the drawn leaves and their four configurations, and the drawn cell on every macro bench, `.ci/run` on fe9e4e5 took 43 min 22 s and 323 CPU-minutes (user 19236 s, system 133 s), past the 40 minutes that we hold CI to. The 255 extracted cells made every macro deck dearer: the staircases took 6948 CPU-seconds (without the ss_cold segment that stopped), the glitch 2490, the step 2283 and the sine 1364, against 5276, 1747, 1576 and 995 at 867595c. The macro benches therefore take the cell's schematic again (`signoff/pending`). `.ci/run` on b90e05b, with the cell as a schematic and the other drawn leaves extracted, took 38 min 53 s and 285 CPU-minutes (user 17011 s, system 117 s, exit status 0). The table gives the CI run of fe9e4e5.

| Run | Part | Bench | Runs | ngspice runs | ngspice CPU (s) | Wall, summed over runs (s) |
|---|---|---|---|---|---|---|
| surestair | faults/decoder_column_off_by_one/run/spec | decoder | 1 | 0 | - | 3 |
| surestair | spec | cell | 5 | 0 | - | 705 |
| surestair | spec | decoder | 1 | 0 | - | 9 |
| surestair | spec | flow | 1 | 0 | - | 533 |
| surestair | spec | glitch | 4 | 4 | 2490 | 7258 |
| surestair | spec | linearity | 12 | 32 | 6948 | 10236 |
| surestair | spec | mismatch | 36 | 0 | - | 412 |
| surestair | spec | modes | 4 | 4 | 1647 | 3074 |
| surestair | spec | oxide | 1 | 1 | 102 | 306 |
| surestair | spec | sine | 1 | 2 | 1364 | 1928 |
| surestair | spec | step | 5 | 5 | 2283 | 6494 |
| surestair | spec | switch_rail | 8 | 0 | - | 14 |
| surestair | spec | wake | 4 | 0 | - | 375 |
| crossings | spec | cell | 47 | 0 | - | 3699 |
| crossings | spec | oxide | 5 | 5 | 508 | 1430 |
| crossings | spec | step | 1 | 1 | 497 | 1123 |
| crossings | spec | switch_rail | 7 | 0 | - | 15 |
| unit_array | spec | array_supply | 4 | 0 | - | 210 |
| unit_array | spec | mismatch | 12 | 0 | - | 731 |
| unit_array | spec | rules | 1 | 0 | - | 41 |
| load | spec | load | 1 | 0 | - | 24 |
| load | spec | rules | 1 | 0 | - | 33 |
| bias | faults/bias_seven_units/run/spec | mismatch | 4 | 0 | - | 74 |
| bias | spec | mismatch | 4 | 0 | - | 504 |
| bias | spec | rules | 1 | 0 | - | 334 |
| bias | spec | wake | 4 | 0 | - | 775 |
| dac_cell | spec | dac_cell | 4 | 0 | - | 248 |
| dac_cell | spec | rules | 1 | 0 | - | 58 |
| clock_driver | spec | pulse | 4 | 0 | - | 1375 |
| clock_driver | spec | rules | 1 | 0 | - | 194 |

The CPU of the macro decks (staircase, sine, glitch, step and modes) is ngspice's own user and system time, which the shell that starts each deck writes beside it (`BENCH.cpu`); `tclsh tools/cost.tcl build/signoff/CONFIG ...` with every configuration's folder tabulates it. The deck benches that signoff runs itself (`cell`, `mismatch`, `wake`, `switch_rail`, `array_supply`, `load`, `dac_cell`, `pulse`) leave no CPU time, and the table gives their summed wall time with every run sharing the machine. The `modes` bench's pd part holds clk low until shortly before its pd window, because a pd cycle with clk running still cost about 28 s of one core at ff_hot, and that took a run from 694 to 554 CPU-seconds.

At 08c9b5f, the segments and the row-clock operating point added about 58 s a run (netlist and operating point) plus 2.6 lead-in cycles for each extra segment, so the staircases and the sine cost 934 CPU-seconds more than before, and the step runs that the bias fault no longer needs saved about 1200. Every other move was small. The long records start at once because `surestair` may start 14 runs, and the machine shares its cores among them: at 08c9b5f the eight staircase segments and the two sine segments ran from the fourth to the 43rd minute, and the planted faults took the last 101 s.

What changed, each kept only where the figures at tt held to three digits (doc/failures.md gives the runs):

- The three configurations run side by side, each with its own share of runs (see Setup and use), instead of one after another with every core each.
- The staircase of `linearity` and the sine each run as two segments side by side (see Benches). Each segment starts at code 0, so its first code arrives as one large step and reads slightly off for a few cycles, in proportion to 2k - 255. The boundaries at codes 130 and 120 sit near mid-scale, where that is nearly zero, and four segments, with boundaries at codes 65 and 194, moved the staircase error at tt from 0.00095 to 0.0030 LSB.
- The operating point of every macro run holds the row clocks high instead of setting each latch, as above.
- The mismatch samples of the `cell` bench (`pulse_margin_mismatch`, `latch_flips_mismatch`) run two captures instead of five (`at = {cycles = 2}`), which still show a write each way in every watched cell.
- The staircase, the sine and the `modes` bench take a charge tolerance of 0.1 pC and steps of up to 10 ns between edges, and the staircase and the sine trtol 7, and the `step` and `glitch` decks the 10 ns step alone (see Simulation cost). This one was judged on the figures that each deck's rows read rather than to three digits: at tt the staircase error and the model agreement moved by 1.3e-5 and 5e-5 LSB, the sine's power held to four digits, and the pd currents moved by 1 % or less.
- The planted fault `bias_seven_units` is aimed at the own row `unit_current`, the mean unit current of the `mismatch` bench's operating point against 2.75 µA within the mirrors' 1 % budget (2.7225 to 2.7775 µA), so it no longer reruns the `step` bench at four corners.

A cycle's time points sit at its edges whether or not a bit changes: in the `step` deck at tt, about 51 accepted points in the 10 ns after the rising edge, 112 in the 12 ns after the falling edge and 42 in the other 78 ns, of about 205. A capture that changes no bit still takes about 100 points at 20 to 50 ps while the capture pulse rises and falls in 16 rows and 255 write stacks. These follow the circuit's own edges, and a looser `xtrtol` or charge tolerance moved settling, so the `step` and `glitch` decks keep them.

## Datasheet plots

`tools/plots.tcl` draws the datasheet's plots from the records that earlier runs left in their folders, and `make plots` runs it (`PLOTS="step glitch"` picks some). Every record is read and checked before gnuplot starts, so a missing or garbled record fails with a message and leaves `doc/` as it was. The run folders default to those of `signoff sim signoff/surestair.toml BENCH --corner tt` and of a seeded `linearity` run (`tt_sample_1`), and `-step`, `-glitch` and `-model` name others, for example `build/signoff/surestair/spec/step/tt` after a whole `signoff run`. Each title takes the source and the corner from the run folder's `header.spice` and `cells.spice`.

| Plot | Record | Content |
|---|---|---|
| `doc/step.png` | `step.txt` | differential output and clock over the 0 to 255 and 255 to 0 steps, in LSB of the settled full-scale swing over 255, and the error from the final value against the 0.5 LSB band |
| `doc/glitch.png` | `glitch.txt` | the 62 to 63 step and the carries 63 to 64 and 127 to 128, each in LSB from its level before the update, from the falling clock edge |
| `doc/linearity.png` | `model_levels.txt` | INL and DNL of the instance with the largest error, and the 50th and 99th percentiles of the magnitude at each code |
| `doc/spectrum.png` | `model_levels.txt` | spectrum of the sine of the instance with the median SFDR, in dBc |

The model record has the columns `sample`, `code` and `i0` onwards, one for each instance. Its first 256 rows are the codes 0 to 255, and the 2048 rows after them are a coherent sine of 41 cycles. The procedures that turn records into series are tested in `tests/plots.test`.

## Documents

- [`doc/datasheet.md`](doc/datasheet.md): pins, modes, every row with its worst corner, margin and source, the model's parameters, and the main curves.
- `doc/design_review.rst`: the findings of the three design reviews, each with its failing case, fix and covering run.
- `doc/failures.md`: the design failures met so far, with their causes and fixes.
- `doc/crossings.md`: the record of the last `make crossings`, misses included.
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
