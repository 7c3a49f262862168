# Design failures

Each failure met while building the first transistor-level cut, with its cause and its fix. Figures come from the schematic, and each names the run that showed it.

## Bias and array

- **Source margin too thin at ss_hot.** With the upper cascode-gate diode made of 32 unit sources (an eighth of the unit's current density), the unit source kept only 0.204 V above its overdrive at ss_hot (`unit_op` at ss_hot), because its Vth falls with heat while its overdrive rises. The diode now has 20 units, a fifth of the density, which gives 0.274 V, and the reference cascode keeps at least 0.13 V above its Vdsat.
- **Drains held on the wrong side.** The mismatch deck first held the drains at avdd minus 1.15 V. The on switch has its gate at vss, so the common node sits at the switch's |Vgs| above vss, and that hold left the stack only 1.15 V. The decks now hold the drains 1.15 V above vss.
- **`wrdata` after `.op` wrote one line.** The operating point's scale is one point long. The currents are copied into a new plot whose scale is a 255-point index vector.
- **Unbraced vector name in a control loop.** `i(vd$&k)` quietly evaluated to k, so the currents read 0, 1, 2 and so on. The loop uses `i(vd{$&k})`.

## Cell and clock driver

- **The first capture pulse spread too widely.** It ran from 3.83 ns at ff_hot to 7.03 ns at ss_cold (`cell` bench), because the rppd and MIM corners move with the MOS corners and a weak ramp driver with a mid-threshold sense inverter added to the spread. A strong ramp driver, a sense inverter dominated by its PMOS (which trips earlier at the slow corners) and a shorter resistor give 3.52 to 4.46 ns.
- **rsil could not set the pulse.** Its 3100 ppm/K coefficient alone moves it by a factor of 1.57 from -40 to 105 C. The delay resistor is rppd.
- **The ck load was underestimated.** 4 fF per cell was assumed and 8 fF was measured from the charge of one ck edge at tt. The high-voltage write gate turns on only near the top of the ck edge, so the delay at ss_cold grew by 0.17 ns. Wider row drivers brought it back to 1.85 ns.
- **The common node is higher than budgeted.** With 2.75 µA, the on switch's |Vgs| with body effect puts the common node at 1.36 V at ss_cold and 1.29 V at ss_hot for a 4/0.4 µm switch (hand DC sweep of one cell, not kept as a bench), against 1.2 and 1.1 V in the budget. The unit stack still keeps 0.46 V above the cascode's overdrive at ss_cold (`unit_op`), and the switch stays saturated up to 1 V out.

## Decoder and co-simulation

- **vlnggen cannot build a 255-bit port.** Its shim passes a wide port to a four-argument macro as five arguments, and it tests bits with an `int` shift. The thermometer leaves the wrapper in eight words of at most 32 bits, and the Makefile checks their order in the generated headers.
- **vlnggen named the library `.so`.** It takes the name from the first source ending in `.v`. The wrapper is linked into `build/cosim` as `decoder_cosim.v`.
- **The first reset test missed a broken design.** With en and code known from time 0, a register with no pd clear still reported no unknowns. The test holds en and code at x while pd is high, so that design now reports 153000 unknown bits.
- **Icarus 12 rejects an array literal assignment** that Icarus 13 accepts. The carry codes are assigned one by one.
- **ngspice 45 crashed at ss_cold only.** A use-after-free when `save` runs inside a control `while` loop made the crash depend on memory layout. The saved nodes are listed on a `.save` line.
- **The first hazard check watched the wrong unit.** At code 64 unit 63 is the one that turns on, so a check of t64 could not fail. The check watches t63 and t127, and a run with the hazard moved late showed that it fails.

## Decoder flow

Figures in this section come from the flow's routed layout, with parasitics from OpenRCX.

- **Synthesis aimed at a clock of 0 ps.** The platform takes the synthesis target from a `set clk_period` line or a numeric `-period` in the SDC, and the first SDC gave the period as `-period $period`, so the synthesis log read "Setting clock period to 0" (first hand run of the flow with `flow/config.mk`). The SDC now names the value `clk_period`, and the log reads 100000 ps. The slack of that run was the same as now, 47.02 ns for setup and 0.125 ns for hold.
- **The layout deck flags density on its own.** The flow's KLayout deck gave 15 items on the final GDS, every one a rule of global density or of coverage in 800 µm windows, and 13 of them remained with the flow's metal fill (`USE_FILL=1`, hand run). The fill of the chip that holds the macro meets those rules, so the bench counts them apart, and the flow runs without metal fill.
- **Routing took twice as long on the platform's tracks.** With the platform's own track file and a layer adjustment of 0.05, the detailed router began at 559 violations and needed five iterations, and the flow took 249 s of wall time against 122 s with 0.48 by 0.42 µm tracks and an adjustment of 0.3 (hand runs, both with no violation left and with slack within 0.1 ns of each other).

## Whole macro

- **Latches started metastable.** The operating point of the whole macro does not converge directly, so ngspice falls back to gmin stepping, which drops every `.nodeset`. At ss_hot every latch started with both gates at 0.83 V and all of them fell the same way, so the first run of the `step` bench read full scale before any capture. The generated top level sets the latch nodes with `.ic`, which holds through the transient's operating point.
- **Every lv device of the macro was dead under signoff's decks.** With a `.param` after the kit's `.lib` lines, as every deck run of signoff has, ngspice 45 left each sg13_lv device below a subcircuit of about 90 ports or more without current (the cells' input inverters and the clock driver read exactly 0 V out). Hand runs placed the threshold between 88 and 108 ports, and one extra `.param` ahead of the `.lib` lines cleared it. The top level has 264 ports, so the macro decks (`step`, `glitch`, `sine`, and the staircase of `linearity`) run as command benches whose own deck has no such line. The decks stay plain ngspice decks in benches/, and tools/run_deck.tcl writes them out with the corner's header.
- **Launch edges reached the outputs.** The first cell put the data devices next to the latch nodes, so every t edge at the launch edge coupled into the weakly held gates. The `step` bench at tt showed 13 to 50 mV of output disturbance at the rising edge after the update, and the settling figure read 154 and 207 ns. The clocked write devices now sit next to the latch nodes, with the data devices below them, at 12 devices a cell.
- **Settling read feedthrough of later edges.** The first settling measurement searched the whole cycle, so disturbances at the next clock edges counted as settling. It now searches from the update edge to the next clock edge, half a period later, against the level just before that edge; feedthrough is judged by the glitch bench and its excursion row.
- **One clock cycle cost 57 s at ss_hot.** The first `step` run took 7 min 12 s for 7.6 cycles with `reltol=1e-4` and a 0.2 ns print step, which also caps the time step. A 2 ns print step with `reltol=1e-3` and KLU halved the cost at tt with the same figures to four digits.
- **Capture feedthrough.** Every capture pulse kicked each cell's on-side output through the clocked write devices, even when no bit changed. At code 0 the `glitch` bench at tt showed peaks of +2.3 and -3.4 LSB within 4 ns of the falling edge and none near mid-scale, where the kicks of the two sides cancel. The kick was part of every one-LSB impulse (13.5 pV·s median at tt), so the carry ratios read 1.82 to 1.85 at 63 to 64 and 0.23 to 0.27 at 127 to 128 (CI run of the first landing). Switch drivers now sit between the latch and the switch gates (see below), and the `step` bench at tt reads a kick of 0.0017 LSB at codes 0 and 255 (schematic).
- **Smaller clocked devices did not write in the macro.** As a first attempt at the feedthrough, clocked write devices of 1.5 µm with 1 µm keepers were tried. The `cell` bench at ss_cold with avdd 3.63 V still flipped, in 2.69 ns, but in the `glitch` bench at tt cell 61 never flipped, so the cell bench's ck edge is kinder than the real row clock. The 3 µm devices stay, and the cell bench's ck drive should be brought closer to the macro's before the next sizing round. The cell bench now loads row 0 with 16 real cells.

## Layout

Figures in this section come from the extracted layout unless a line says otherwise.

- **Magic's technology file alone has no device generators.** `magic -T ihp-sg13g2.tech` loads the layers but not the kit's generators, which its `.magicrc` sources, so `gencell` stopped with "No import routine for sg13g2 library cell sg13_hv_pmos". The layout script sources the kit's `ihp-sg13g2.tcl` itself.
- **Via pads closed the drain-track spacing.** The first drawing put the same 0.3 µm Metal2 pad around every Via2, so on a drain track it stuck out across the 0.42 µm track pitch and left 0.17 µm to the next track. The kit's DRC found 239 M2.b errors (`signoff run signoff/unit_array.toml --only drc,lvs,pex`). Each metal around a via now runs along its own wire, 0.21 µm across the track, which leaves 0.215 µm.
- **unit_op could not probe the extracted array.** The extraction renumbers the devices, so `@n.xarray.xsrc0.nsg13_hv_pmos[vgs]` no longer existed and the run stopped (`signoff sim signoff/surestair.toml unit_op --corner tt`). The bench probes a replica unit, generated from the same size file, on the array's gate lines, and at tt it gives the overdrives, voltages and current that the old deck gave for the schematic's unit 0, to five digits.
- **The wire loads were estimated low.** The extracted drains carry 5.9 to 67 fF, 37 fF on average, against 15 fF assumed, mostly from the neighbouring tracks of each channel, and `vcp` carries 770 fF against 500 fF.

## Layout rules

- **Two wide lines too close were missed.** The first cut of the wide-line check took a two-layer separation between Metal1 and its own wide part, as the kit's deck writes M1.e. Two 0.5 µm Metal1 lines 0.21 µm apart gave no pair (test `m1e-both-wide`). The kit's deck, run on two such lines with a narrow line 0.21 µm beyond them, flagged only the space beside the narrow line. The script takes the single-layer space check and keeps the pairs with an edge along a wide part. Figures are from the test layouts.

## Switch drivers and replica pulse

- **One inverter per switch gate turned the old switch off first.** The first switch drivers were single inverters fed from the opposite latch node. The gate that must fall then waited for the latch's weak pull-up to raise the other node, while the gate that must rise followed the fast write, so both switches were off for 1.7 ns in each transition, and the retiming delay read 2.38 ns at tt and 3.55 ns at ss_hot_fastpass (`cell` bench, schematic). Each gate now has two inverters, so the falling gate follows the node that the write pulls down, and the delay reads 1.19 ns at tt and 2.39 ns at ss_hot_fastpass. The cell has 20 devices.
- **The falling gate waited on the write stack's middle node.** With the clocked devices next to the latch nodes, the rising node also had to charge the channel of its own clocked device and the middle node below it. The data devices now sit next to the latch nodes, where a launch edge can only move the latch node, which the drivers keep off the switch gates.
- **A replica on a row of real cells stalled KLU.** With the replica's clocked device on ck15 beside 15 real cells, the cell bench took 10 Newton iterations a time point and 200 s a run, against 2.3 iterations and 31 s with the replica on a lumped row, and 2.3 iterations without KLU (hand runs of the cell bench at tt, schematic). The replica has its own row driver, loaded by a MIM capacitor of about one row (200 fF).
- **The switch drivers raised the cycle cost.** With 20 devices a cell, one `step` run at tt took about 12 min beside one other macro run, against 313 s for the first cut in CI. A hand run of the `step` deck at tt on an idle machine (`rusage all`, extracted array, one `.ic` a latch) took 401 s: 7385 transient iterations at 41 ms each, against 27 ms for the first cut, which follows the 1.5 times larger device count. The cycle target of 16 s is not met (40 s a cycle at tt), and it stays listed in `signoff/pending`.

## Simulation cost

Each profile below is a hand run of the `step` deck written by `signoff sim signoff/surestair.toml step --corner tt`, with `rusage all` after the `tran`. The first-cut runs used the schematic of every block; the second-cut runs used the 20-device cell and the extracted array.

- **Every `.ic` line made each operating-point iteration dearer.** The operating point took 95 s of a 290 s run in 424 iterations, 0.24 s each against 0.035 s for a transient iteration. Without the 510 `.ic` lines the same operating point cost 0.023 s an iteration, and with one line a latch 0.136 s. ngspice clears the row of each `.ic` node against every node of the circuit in every iteration, so the cost grows with both counts. The top level now sets one node of each latch, which brought the operating point from 95 s to 71 s.
- **`.nodeset` instead of `.ic` left every latch metastable.** With nodesets, and also with `.option copynodesets`, the operating point took 8 s but every latch sat at 0.856 V on both nodes, as in the first cut. The `.ic` lines stay.
- **Other operating-point options were slower or failed.** Direct iteration stops on a singular matrix at an internal node of the bias's `xmn_en`, with or without `gshunt`. `noopiter` changed nothing, `gminfactor=100` took 688 iterations, fixed gmin steps failed and fell back to source stepping, source stepping alone took 912 iterations, and `optran` with a 1 ns step stopped with a time step too small.
- **The decoder's XSPICE devices forced trtol to 1.** ngspice lowers trtol from 7 to 1 for the whole circuit when any A device is present. `set xtrtol` restores it: at 7 the transient took 5430 iterations against 7624, but settling moved from 10.99 to 11.54 ns; at 3, 11.09 ns; at 2, 6730 iterations and 11.04 ns with the full-scale error unchanged to four digits. The macro decks use 2.
- **A longer maximum step and looser tolerances gained little.** A maximum step of 10 ns instead of the 2 ns print step saved 4 % of the iterations (second cut, 7112 against 7385), and `vntol=1e-5 abstol=1e-10` 3.5 % (first cut). `bypass=1` changed no count. None is kept.

## Model and linearity

Figures in this section come from the model with parameters measured on the schematic blocks and the extracted array, each in a `signoff sim` run of the `linearity` command at tt on a development configuration, unless a line says otherwise.

- **Icarus was too slow for 500 instances.** The model bench in Icarus took 132 s for 500 instances of the 256-code transfer alone, so the 2048-sample sine would have taken about 20 min a seeded run (hand run). The `linearity` command builds the same sources with Verilator, which takes about 10 s to build and 3 s to run 500 instances of 2304 codes. The decoder bench keeps Icarus, with one instance.
- **A sample at the rising edge read code 0 throughout.** Sampled exactly at the rising clock edge after each capture, the Verilator build read the level of code 0 at every code, and the run stopped with "transfer curve has no span", while Icarus read the right levels. The bench samples 45 ns after the capture edge, 5 ns ahead of the rising edge.
- **A mismatch sample against the nominal staircase read 1.12 LSB.** The first agreement check took the model's currents from a seeded run, whose bias mismatch moves every unit by about 0.9 %, and compared it with the nominal staircase. Plain runs compare the nominal array with the nominal staircase, which reads 0.0011 LSB at tt.
- **The differential tail gave half the output pole.** See finding R19 of the design review. The fit on the side that loses the current gives 0.74 ns at tt against 0.39 ns from the difference.
- **The planted size reaches every figure of the array.** With the unit source at 0.3/0.4 µm, σ(ΔI/I) reads 4.2 to 4.4 %, the unit current 5.8 µA, and the 99th percentiles 1.06 to 1.16 LSB of INL and 0.176 to 0.180 LSB of DNL (two seeded runs at tt of a patched copy), so dnl fails as the fault needs. The layout at that size fails the kit's DRC (found when the array was first drawn), which the fault does not reach because `surestair` is of kind models and runs no DRC.

## Supply of the array

Figures in this section come from the array extracted with resistance (`signoff sim signoff/unit_array.toml array_supply --corner C -j 1` at commit 1281f09 for the first drawing and ae4517d for the redrawn array).

- **The first supply drawing lost 2.1 % of full scale.** The whole 0.70 mA came in through one pin at the foot of the left 0.3 µm Metal2 strap and one Via1 cut a row into the mesh. The mean unit current sat 2.08 % below the replica at the tap at tt (1.75 to 2.33 % over the corners), while the spread across the array was only about 0.1 mV, so the endpoint INL stayed at 0.0003 LSB. Solving the extracted avdd network alone put about 5.8 mV of the 6.1 mV in the strap and its cuts next to the pin. The straps now widen to 9.5 µm over the dummy columns with a row of Via1 cuts along each edge link, and they are fed at both ends from a 7 µm TopMetal1 ring with a single avdd pin at its tap, mid-height on the left edge. This gives -0.08 to -0.11 % over the corners.

## Operating point of the macro

Figures in this section come from hand runs of the `step` deck at tt, with the extracted array (capacitance only) and every other block's schematic.

- **The latch `.ic` lines still set the cost of the operating point.** ngspice enforces each `.ic` node in every operating-point iteration against every node of the circuit, so even one `.ic` node a latch, 255 in all, kept the operating point of a whole-macro run at about 100 s. The top level now holds the 16 row clocks high through the operating point instead, so every latch is open and takes code 0 as at a capture, and the operating point takes about 36 s. The full-scale error, settling and kick at tt held to three digits.
- **Dropping the latch `.ic` altogether moved the figures.** With no `.ic` on the latches and the row clocks left alone, the latches started at their metastable point and resolved at the first capture. That moved `vbp` by 0.036 mV at the first figure cycle and the step's kick at code 0 from 0.0020 to 0.032 LSB at tt, so it was not kept.

## Segments of the long records

- **Four staircase segments read high or low at their first codes.** Every segment starts at code 0, because the decoder holds code 0 through the two lead-in cycles, so its first figure code arrives as one large step. With four segments the first codes read +0.0030 LSB at code 194 and -0.0021 LSB at code 65, and the error decayed over about three cycles. It follows 2k - 255 as the capture kick does. The staircase error at tt rose from 0.00095 to 0.0030 LSB and the model agreement from 0.0011 to 0.0027 LSB (`signoff sim signoff/surestair.toml linearity --corner tt --samples 0`, schematic blocks with the extracted array). Two segments put the only boundary at code 130, near mid-scale, and gave 0.00095 and 0.0011 LSB again. The sine's boundary, at its sample 25, sits at code 120. Two segments also cost two operating points and lead-ins less at each corner.
- **The time points of a cycle sit at its edges, whether or not a bit changes.** In the `step` deck at tt a cycle takes about 205 accepted time points: 51 in the 10 ns after the rising edge, 112 in the 12 ns after the falling edge and 42 in the rest, where the 2 ns print step sets the pace. A capture that changes no bit still takes about 100 points at 20 to 50 ps while the capture pulse rises and falls in 16 rows and 255 write stacks, and the rising edge takes about 50 while the clock driver resets its replica. These follow the circuit's own edges, not the sources' breakpoints. `set xtrtol` at 4 and at 7 cut the transient iterations by 9 % and 29 % and moved settling from 9.34 ns to 9.24 and 9.05 ns, so neither is kept (hand runs of the `step` deck with the row clocks held high).
## Power-down

Figures in this section come from the `modes` bench at tt (`signoff sim signoff/surestair.toml modes --corner tt`, schematic blocks with the extracted array).

- **The delay line kept running in pd.** dvdd drew 4.40 µA in pd at tt, against 58.1 µA in normal operation, because pd gated the capture pulse after the clock driver's delay line, so clk kept charging the RC ramp and tripped the sense inverter every cycle (4.47 µA in the delay-line inverter, the sense inverter and its follower). The delay line's input is now NAND(clk, not pd), so pd holds the ramp charged, one PMOS stays in its charging path and no pulse can fire before clk has been high once after release. dvdd in pd fell to 0.012 µA at tt, and the capture pulse moved by 2 ps or less at the four corners and at ff_hot_slowpass (`signoff sim signoff/surestair.toml modes --corner tt` and `cell` at each corner, commit f0cbc94 against d8d4582).
- **The first NAND moved the pulse by 10 ps.** With its pd input next to the output and 2 µm devices, the longest pulse at ss_hot went from 4.5973 to 4.6072 ns, because the stack node charged with the output. The clk device next to the output, with both at 1 µm, gave 4.5991 ns.
- **A NOR gate fires at release.** NOR(clk, pd), tried by hand on a copy, gave a capture pulse at once when pd was released with clk low (`pd_pulses` = 1 at tt). The NAND form reads 0.
- **Leakage is left on dvdd in pd at ff_hot.** With the delay line held, dvdd still draws 1.136 µA in pd at ff_hot against the 1 µA row (0.0005 to 0.022 µA at the other corners). A hand operating point of the pd state at ff_hot put 0.71 µA in the off 6 µm PMOS of the 17 row drivers, about 0.1 µA in the sense inverter and buffers, and 0.28 µA in the 255 cells' input inverters. A 6 µm lv PMOS leaks 41.8 nA at L = 0.13 µm and 22.1 nA at 0.15 µm there, so the row drivers' PMOS are now 7/0.15 µm. dvdd in pd then read 0.873 µA at ff_hot, and the retiming delay at ss_hot rose from 1.96 to 2.01 ns (`modes` and `cell` benches, schematic).
- **The pd current on avdd does not settle within the run.** The pull-ups finish charging the gate lines' decoupling in subthreshold, so the avdd current falls as about 1/t, from 0.75 µA 120 to 140 ns after pd to 0.30 µA 280 to 300 ns after it (20 ns means), and the figure is the mean over one period ending 290 ns after pd. It is the charge of the decoupling and not a DC current.
## Step excursions

- **The full-scale step starts the wrong way.** At the 0 to 255 capture the 255 switch gates fall together, and their gate overlap couples the edge into the side that is about to take the current. The differential output first swings 79.9 LSB the wrong way for under 1 ns at tt (87.5 LSB with avdd at 3.63 V), and the 255 to 0 step does the same upward. avdd draws a spike of 58.2 mA about 0.1 ns wide as the 255 switch drivers switch together (64.5 mA at 3.63 V), 28.1 pC above its quiet draw in the 10 ns after the edge, and dvdd draws 15.4 mA while the capture pulse writes the latches (`signoff sim signoff/surestair.toml step --corner tt` at commit 809106c, extracted array, other blocks from their schematics). Settling still meets its row. Not fixed: the `step` bench now prints the pre-shoot and the peak supply currents, so a change to the gate edges or swing can be judged against them. The fast falling edge is what makes the gates cross low (see Switch drivers and replica pulse), so a slower one must be checked against retiming and glitch at every corner.
- **A slower falling gate edge did not reduce the pre-shoot.** With the pull-down of each switch driver halved to 0.5/0.45 µm, the `step` bench at tt read 79.0 LSB of pre-shoot against 79.9, a peak avdd current of 47.4 mA against 58.2 mA and 26.8 pC against 28.1 pC, with settling of 9.79 ns, and the `cell` bench at ss_hot_fastpass read a retiming delay of 2.20 ns and a pulse margin of 1.97 (`signoff sim` of each, one corner each, commit 86ce6c8 with the patched cell, schematic cells). The pre-shoot seems to follow the charge that the gate swing couples rather than the edge rate, so a smaller gate swing is the next thing to try. The 1 µm pull-down stays, because glitch, sine and the other corners were not rerun.

## Decoder power

- **Icarus cannot read the kit's cell models.** Icarus stops on the specify blocks of `sg13g2_stdcell.v` ("ifnone with an edge-sensitive path is not supported"), and the flops' `delayed_` inputs are driven only by `$setuphold` inside those blocks, so removing the blocks alone leaves every flop at x. The flow bench writes a copy with the specify blocks removed and each `delayed_X` assigned from its pin `X`, a zero-delay model, and checks through OpenSTA's `report_activity_annotation` that the record annotates the routed netlist's pins (2354 annotated, none left, in `signoff sim signoff/surestair.toml flow` at commit c2d6194). Glitches of the thermometer logic are not counted.

## Cell bench load

- **The kit's rsil load slowed the cell bench twelvefold.** With the `load` block on its outputs instead of two 713 Ω resistors, one capture of the `cell` deck at tt took 148 s instead of 12 s: 94,427 transient iterations for 2548 time points, about 37 a point, against 3877 for 1686. Current into both outputs, as the other cells of a mid-scale code would give, changed nothing, nor did a 20 ps print step. The row bench of the model carries the same block and runs in about 17 s, so it is the cell deck's operating range, not the block, that the r3_cmc model dislikes; the cause was not found. The watched figures moved little: delay 1.1955 against 1.1954 ns, write 0.8179 against 0.8179 ns, pulse margin 4.392 against 4.386 (hand runs of one capture of the `cell` deck written by `signoff sim signoff/surestair.toml cell --corner tt`, schematic). The bench keeps the resistors, and the load block stays an open item.

## Gate oxide

- **Every gate that swings to avdd passed the kit's 3.3 V.** The first run of the `oxide` bench on the cut of commit d8d4582 read 4.22 V at ff_hot, 4.25 V at ss_cold_apart and 4.22 V at ff_hot_slowpass (`signoff sim signoff/surestair.toml oxide --corner ff_hot` and `signoff sim signoff/crossings.toml oxide --corner ss_cold_apart,ff_hot_slowpass`, schematic). 61 hv devices were watched in the bias, the clock driver and one cell, and 34 of them passed 3.3 V from gate to source or drain at ff_hot. The cells' latches, pre-drivers and switch drivers and the replica swing from vss to avdd, so they saw 3.63 to 3.89 V. The bias's level shifter saw the most, because its cross-coupled nodes ring about 0.6 V past the rails at the pd edges. Lengthening devices lowers no voltage.

## Interrupts

- **An interrupt did not stop `make sine`.** signoff starts the bench command in a process group of its own, so a terminal's interrupt reached signoff but not the deck runner or ngspice, and 35 s later all of them still ran while make waited (a run of `make sine` at tt on commit d8d4582). The recipes of `make sine` and `make step` now start signoff in the background and, on an interrupt, end every process below it with `tools/stop.tcl`, deepest first.

## Switch rail and replica

Figures in this section come from the `switch_rail`, `cell` and `step` benches on the schematic blocks with the extracted array, on branch commits of the rail's first cut (`signoff sim` of one bench at one corner).

- **A source follower cannot make the rail at low avdd.** An hv NMOS follower with its gate 0.2 V under avdd gave 1.77 V at ss, -40 C and 2.97 V, against about 2.0 V that the off switch and the pre-drivers want, because its threshold rises with the body effect. The rail is a PMOS pass device in a loop.
- **The first rail loop recovered slowly.** With a plain diode load on the pass mirror, 84 of 284 mV of droop was still missing 100 ns after an 11 pC capture at tt, because recycling the amplifier's tail into `vsw` left its input pair unbalanced at the quiet point. A 400 kΩ rhigh on the pass gate and a pass mirror of 40 times the diode leave 1 to 23 mV over the corners.
- **A capacitor from `vsw` to the pass gate made recovery worse** (58 against 35 mV at tt), because it pushed the gate back up while `vsw` recovered. It was removed.
- **The avdd-sized latch pull-ups were too weak on `vsw`.** With 0.3/3 µm pull-ups the write took 1.01 ns at tt against 0.82 ns on avdd, because their overdrive fell from about 2.6 to 1.6 V. At 0.3/1.5 µm the write takes 0.62 ns and still wins at ss with avdd 3.63 V and dvdd 1.08 V in every mismatch sample.
- **The replica's rising node on `vsw` stretched the pulse.** Driving the pulse gate from it added 0.2 ns at ss_hot (4.80 against 4.60 ns), and an inverter on dvdd drove too weakly. A done inverter on `vsw`, tripping on the falling node, gives 4.54 ns.
- **A weaker write stack slowed the replica unevenly.** A 1.6 µm data device slowed it 1.4 times at ff_hot but 2.6 times at ss_cold_fastpass, because with 1.08 V on its gate it sits near threshold. A third series device or a larger drain junction did not slow it, because the crossing is set by the pull-up phase. A 38 fF MIM on the falling node is used, which gives 1.35 to 2.71 times a cell's write over the corners and crossings.
- **A negative recovery figure would meet a lone maximum.** signoff rejects a figure that meets a lone maximum only by being negative, so the recovery figures are magnitudes and the overshoot is clipped at 0.

## Bias pd logic and mirror

Figures in this section come from the bias's schematic with the extracted array, in `signoff sim` runs of one bench at one corner and in hand transients of the bias and the array, on the branch commits of the bias's redesign.

- **The copy's node floated when the copy was cut at its source.** In pd `nr` had no path, and at the release the copy's channel charge drove it to 7.3 V at ff_hot, 6.5 V gate to drain on `xmn_ref`. A 2 pF MIM on `nr` holds the rise to about 0.3 V.
- **Cutting the copy at its gate was no better.** Without the capacitor `nr` still rose to 4.7 V, and with it the full-swing pass gate saw 3.33 V gate to drain at the release, because its gate started at 0 V while it shared charge with nb. The copies are cut at their sources by switches that swing only to dvdd.
- **A separate well on the level shifter's PMOS cascode pulled its low node down.** With the well tied to the latch node, the well's junction leakage pulled the node below dvdd at 105 C (0.76 V at ss_hot). The wells sit at avdd.
- **A clamp level based on dvdd starved the pull-ups.** They had under 0.2 V of overdrive at ss_cold, and vbp had only reached 2.05 V 200 ns after pd. The clamp level is three PMOS diodes below avdd.
- **Pull-up gates on the latch node itself kept the latch from flipping back.** The deeper low level made the latch PMOS strong, and at ss_cold vbp stayed at avdd after the release. A driver stage of its own takes the pull-up gates.
- **PMOS cascodes gated at dvdd slowed the wake.** The level shifter's node fell only to 2.29 V at ss_cold, which left the release device nearly off, and the wake took 1.89 µs. With the cascodes on the clamp level it takes 1.47 µs.
- **The output impedance sweep read an artefact at reltol 1e-3.** Its first point kept the operating point's solution with vbp about 10 µV off, so a few picoamperes over the sweep read 86 MΩ at ff_hot. The sweep is solved to 1e-6.
- **The bias's mirror moved full scale by up to 2.2 % under mismatch.** The input diode and its copy were 32 µm² at a gm/Id of 8.4, which gave a σ of the mean unit current of 0.95 to 1.27 % over eight samples at each corner. At 512 µm² (32/16 µm) and a gm/Id of 4.6 it is 0.30 to 0.40 %, and the worst of the 32 samples is +0.81 % (ss_cold, sample 7). In hand runs at ss_cold the diode and its copy now give 0.15 % and the eight reference sources 0.21 %, which the 8-unit reference fixes.
- **The pd avdd current did not settle 290 ns after pd.** With the stronger pull-ups, the 2 pF on `nr` and the rail's gate node, the `modes` bench read 1.56 µA beyond iref 190 to 290 ns after pd at ff_hot, where the old window sat, and the tail fell only as about 1/t (3.2 µA 190 ns after pd, 2.4 µA 290 ns after it). The avdd window now sits 1.19 to 1.29 µs after pd, and clk is held low between the dvdd window and it, because the clock's edges set the time points of a pd cycle (28 s of one core a cycle with clk running). At ff_hot it reads 0.376 µA.

## Operating point at ff_hot

- **The macro's operating point at ff_hot needed source stepping and sometimes failed.** With the switch rail in place, direct Newton and both kinds of gmin stepping failed at ff_hot in every macro deck, source stepping passed in three runs and failed in two, and the transient operating point that followed then stopped with "timestep too small" (`signoff sim signoff/surestair.toml modes --corner ff_hot` on the merged rail, bias and clock driver). The rail alone failed source stepping too, and the bias alone needed it. With ideal resistors in place of the rail's rhigh divider and gain resistor, gmin stepping passed, so the r3_cmc resistor model's start (it warns that V(i1,c) passes its vmax) is what stalls Newton. `rshunt=1e12` in the configurations' simulator options lets dynamic gmin stepping finish at once. It adds 1 TΩ from every node to ground, a few picoamperes a node, far below any current that a row judges.
- **The level shifter's low nodes were held by leakage alone.** Once a PMOS cascode has pulled a latch node or `pull_gate` down to its own level it turns off, and the node is left to leakage. With `rshunt=1e12` in the simulator options, 1 TΩ to ground outweighed the femtoamperes at -40 C, so `ls_top2` sat at 1 mV and the PMOS on it saw 3.72 V from gate to source at ss_cold_apart and ss_cold_fastpass (`oxide` bench in an interrupted `.ci/run` of commit a948293), while without it the node sat at 1.81 V, and at 0.73 V with 1e15. An NMOS follower from `clamp_b` on each of the three nodes now holds them above about clamp_b - Vtn (1.19 V at ss, -40 C and 3.63 V), and the bias reads 2.70 V at both crossings.
- **1 TΩ to ground outweighed the leakage of every floating node at -40 C.** With `rshunt=1e12`, the rail's `pass_drain`, left between its off pass device and its off cascode in pd, fell to 0 V in the rail bench's pd operating point, so the pass device read 3.60 V from gate to drain at ss with avdd 3.63 V and -40 C (`rail_oxide` and `rail_oxide_crossing` in the `.ci/run` of a930820). In silicon the node sits near dvdd plus the cascode's threshold. At 1e15 the rail reads 2.82 V there, the oxide bench reads as it did, and the macro's operating point at ff_hot still finishes in dynamic gmin stepping (`signoff sim` of `switch_rail` at ss_cold_apart and ss_cold_fastpass, `oxide` at ss_cold_apart and ss_hot_fastpass, and the start of `modes` at ff_hot, on the commit that sets it).

## CI time with the switch rail

- **CI took 65 to 68 minutes once the switch rail was in.** The new benches (modes at four corners, oxide, the rail, eight mismatch samples) and a whole-macro cycle that cost about half as much again took `.ci/run` of a930820 to 65 min 34 s and 479 CPU-minutes, and the landing of 0e45de8 to 4104 s. A hand run of the `step` deck of 0e45de8 at tt with `rusage all` (schematic blocks with the extracted array, as every figure of this note) spent 281 of 326 s in device evaluation over 8211 iterations, 24 % of its time points rejected, and the same deck with an ideal source in place of the rail took 314 s, so the rail itself is not the cost. The staircase, sine and modes decks judge settled levels and mean currents only, so they now let the time step follow them more loosely: a charge tolerance of 0.1 pC (`chgtol`), steps of up to 10 ns between edges, and for the staircase and the sine ngspice's own trtol of 7. A staircase run at tt took 1226 instead of 2890 CPU-seconds with its error moving from 0.00095376 to 0.00096705 LSB and the model agreement from 0.0066256 to 0.0066755 LSB, and the sine 1005 instead of 2370 with its error at 0.0022931 against 0.0022854 LSB and its power at 2.6533 mW in both (`signoff sim signoff/surestair.toml linearity --corner tt --samples 0` and `sine --corner tt` with and without the change, sharing the machine). The step and glitch decks keep trtol 2 and the default charge tolerance, because a charge tolerance of 0.1 pC moved settling from 10.22 to 9.73 ns against 10.42 ns at `reltol=1e-4`, and the glitch impulses by 15 %. They take steps of up to 10 ns between edges only, which moved settling by 0.01 ns and the glitch ratios by 0.4 % or less (hand runs of both decks at tt). `.ci/run` on a clean clone of the commit that made the change (867595c) took 32 min 14 s and 232 CPU-minutes, with every row met.

## Drawn leaves

Figures in this section come from the extracted layouts unless a line says otherwise.

- **Via fields too thin for Magic's cuts.** The load's first drawing gave its Via1 and Via2 fields 0.19 µm across, one cut's width, and Magic wrote no cut into them ("no room for contacts"), so every jump and every dummy stayed open and LVS counted 11 resistors against 2. The fields are 0.2 µm across.
- **The bias's right-hand straps landed on the capacitor column.** They were placed from the block's origin instead of the reference's, so the avdd pad and its via stack shorted avdd to vss (LVS). The straps are placed from the reference.
- **The reference's middle node was split.** Each reference unit was first drawn with its own source-to-cascode node, as in the array, while the bias's schematic shares one node `pm`. A Metal3 line in each unit row's gap, joined in Metal4, makes it one node.
- **Metal1 pads under the minimum area.** The kit generator's gate contact bars at L ≤ 0.6 µm are 0.0896 µm², and the single-contact strips of 0.15 to 0.3 µm wide devices are also under M1.d's 0.09 µm², in the bias and in the cell. The bars and strips get pads.
- **The cell's lv PMOS source was open.** Its source strap started above the contact strip, so the inverter had no dvdd (LVS). The strap starts on the strip.
- **Thick-oxide marker short of the cell's side.** The kit's DRC flagged TGO.e between neighbouring cells, because the marker stopped 0.35 to 0.39 µm short of the cell's side. Every hv diffusion now stays at least 0.7 µm inside the sides.
- **Output rails coupled to each other.** In the cell's first drawing `outp` and `outn` ran 0.3 µm apart with the gate routes beside `outn`, which gave 3.20 and 3.34 fF with 2.0 fF between them. They are 1.1 µm apart with the gate routes crossing both at right angles, 1.83 and 1.84 fF.
- **Latch nodes heavier than planned.** `latch_p` and `latch_n` carry 2.80 and 2.81 fF of wiring against the 1 fF planned, of which about 1.5 fF is in the kit's devices themselves (contact strips and poly heads), measured by extracting the devices with no routing. The write at tt takes 0.628 ns against 0.578 ns on the schematic.
- **The switch rail drooped past its row with the drawn cells.** Their extraction adds wiring and junctions to every switch gate and driver node, so a full-scale capture took about 12 pC at tt and 16 pC at ff_hot from `vsw` instead of 11 pC, and the droop at ff_hot read 424 mV against 400 mV (`step` at ff_hot, 38 pF of MIM). A fifth MIM (48 pF) brings it to 355 mV. The larger capacitance slowed the loop, and the rail bench's residual 100 ns after its capture load read 36.6 mV at ss_hot against 30 mV, so the tail is 1.5 times stronger (24/2 µm). That raised the rail at ss_hot_fastpass to 2.627 V against 2.6 V, because the input pair left weak inversion, and the pair is 1.5 times wider (15/1 µm) for the same current density: 2.592 V there and a residual of 17.8 mV at ss_hot (`switch_rail` at the four corners and the seven crossings, schematic rail).
- **The drawn clock driver made the capture pulse too long.** Its first drawing routed every net along trunks across the block, which put 16 to 31 fF of wire on the replica's nodes, on `ck_replica` and on `ramp`, and the pulse read 6.41 ns at ss_cold (clock driver bench, schematic cells). Local links at the replica's axis and the delay MIM over the delay line cut those nodes to 5 to 21 fF, and the pulse read 4.59 to 6.70 ns over the four corners, still with 20 to 24 fF on `late`, `late_b`, `pulse`, `pulse_inv` and `pulse_buf`. Three times wider devices in the pulse gate and the buffer chain gained only 0.2 to 0.3 ns (4.44 to 6.42 ns), because the delay sat in the sense inverter's weak NMOS, which must pull `late` and its 24 fF down once the ramp trips it. At 1.5/0.5 µm instead of 0.3/0.5 µm it does so at once and trips slightly earlier, and the replica's MIM, which now carries 12 fF of wire beside it, is 4.2 µm square instead of 5 µm. The pulse reads 3.19 to 4.53 ns over the four corners (clock driver bench, drawn cells) and 3.26 to 4.55 ns at the seven crossings (cell bench, drawn cells, no mismatch), so the crossings now hold the 3 to 5 ns window as well.
- **256 real cells made the clock driver's own bench cost 24 minutes of one core at tt** and over 45 at ss_cold. Rows 0 and 15, at both ends of the `pulse_b` trunk, carry 16 real cells each and the other rows the lumped ck input of 16 cells, as the cell bench does, and a corner costs about a minute.
- **Magic merged a gate via at the middle of a multi-finger device with a source or drain strip**, which shorted `pulse_buf`, `pulse_b` and vss in the clock driver's first extraction. Every gate now rises in Metal1 to a Via1 above the device.
- **256 latches set with `.ic` stopped the clock driver's bench.** The operating point needed gmin stepping and the transient on the extracted driver stopped within 10 ps (timestep too small at clk). With 32 real cells the `.ic` on each latch serves, as in the cell bench.
- **The drawn cells took CI past its time.** With the extraction of every leaf on every macro bench, `.ci/run` took 43 min 22 s and 323 CPU-minutes on fe9e4e5 against 32 to 34 minutes before, beyond the 40 minutes that we hold CI to. A hand run of the `step` deck at tt with `rusage all` took 8326 Newton iterations with the drawn cells against 8505 with the schematic cells, but 524 s against 437 s (the same machine load), so each of the 255 extracted cells, with its 106 capacitors and its junction areas, raised the cost of an iteration by 22 %. The macro benches simulate the cell's schematic again, with the top level's estimates of its rows' wires, until the cycle cost is cut (`signoff/pending`), while `signoff/dac_cell.toml` and `signoff/clock_driver.toml` keep the drawn cell.
- **A staircase segment stopped at ss_cold on the drawn cells.** The second segment of the ss_cold staircase stopped with "timestep too small" at 1.554 µs in the same CI run, so `function_corners` and `model_agreement` gave no figure there.
- **The planted unit size broke the bias's drawing.** `unit_source_default_size` redrew every block, and with units of 0.3/0.4 µm the bias's avdd pin stack landed on a gate line and shorted `vbp` to avdd, so the fault's `dnl` runs gave no figure. The fault redraws the array alone again, and the bias keeps the committed sizes (`signoff/pending`).
