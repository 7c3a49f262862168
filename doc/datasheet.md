# Surestair datasheet

Surestair is an 8-bit fully unary current-steering DAC hard macro on IHP SG13G2. Each of the 255 code steps is one 2.75 µA PMOS unit cell, and all units share one bias mirrored from a 22 µA reference, so the transfer is monotonic by construction and a major carry moves exactly one cell. The differential output current of 701 µA full scale flows into two on-chip 713 Ω rsil loads, which gives 1 Vppd. The code is registered at up to 10 MS/s on 1.2 V logic, and every cell retimes its bit in a latch that is clocked by a short capture pulse after the falling clock edge.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `code[7:0]` | input | dvdd | code, registered on the rising edge of `clk` |
| `clk` | input | dvdd | sample clock, 10 MHz |
| `en` | input | dvdd | low clears the code register at the next rising edge |
| `pd` | input | dvdd | high powers the macro down at once |
| `iref` | input | avdd | 22 µA reference current, sunk by the macro |
| `outp`, `outn` | output | avdd | differential output, loaded on chip by 713 Ω each, 0 to 0.5 V on each side (0.71 V at the highest rsil value) |
| `avdd` | supply | | 3.3 V analog supply |
| `dvdd` | supply | | 1.2 V logic supply |
| `vss` | ground | | common ground |

## Operating conditions

| Item | Range |
|---|---|
| avdd | 2.97 to 3.63 V |
| dvdd | 1.08 to 1.32 V, independent of avdd |
| Temperature | -40 to 105 C |
| Reference | 22 µA into `iref` |
| Clock | 10 MHz, 50 % duty cycle |
| External load | 1 pF on each output |

## Pin ranges

The recommended ranges are those over which the figures of this datasheet hold. The kit gives no absolute maximum rating. The SG13G2 Process Specification (Rev. 1.2, section 2, Process Control Parameters) gives for each MOS class the gate voltage at which it is specified and its drain breakdown voltage, and the headers of the kit's ngspice MOS model libraries give a maximum drain-source voltage for each class. We list those for the devices that each pin reaches, as the limits that must not be exceeded.

| Pin | Recommended range | Devices on the pin | Rating of that device class in the kit |
|---|---|---|---|
| `avdd` | 2.97 to 3.63 V | thick-oxide (hv) MOS, MIM, rsil | V_GS up to 3.3 V at 27 C (sections 2.4 and 2.5, HV-NMOS at L ≥ 0.6 µm, HV-PMOS at L ≥ 0.5 µm), BV_DSS at least 5.3 V (same sections), maximum drain-source voltage 3.3 V (hv model library) |
| `dvdd` | 1.08 to 1.32 V | thin-oxide (lv) MOS | V_GS up to 1.65 V at 125 C (sections 2.1 and 2.2), BV_DSS at least 2.0 V (NMOS) and 2.2 V (PMOS), maximum drain-source voltage 1.5 V (lv model library) |
| `code[7:0]`, `en` | 0 V and dvdd, full swing | lv gates of the decoder | as dvdd |
| `clk` | 0 V and dvdd, full swing, 10 MHz, 50 % duty cycle | lv gates of the decoder and the clock driver, one hv NMOS gate in the clock driver's replica | as dvdd |
| `pd` | 0 V and dvdd, full swing | lv gates of the decoder, the clock driver and the switch rail, lv inverter and hv NMOS gates of the bias's level shifter and pull-up driver, the hv NMOS clamp of `vsw` | as dvdd |
| `iref` | 22 µA sunk, pin at 1.84 V (ff_hot) to 2.19 V (ss_cold) | hv NMOS diode and cascode diode | as avdd |
| `outp`, `outn` | driven by the macro, 0 to 0.71 V (ss_hot), 1 pF load each | hv PMOS switch drains, rsil loads | as avdd |

The specification's avdd range reaches 3.63 V, 0.33 V above the 3.3 V at which the kit specifies its hv devices. No hv gate sees more than 3.3 V: the latches and switch drivers of the cells and of the replica run from the switch rail `vsw` (2.06 to 2.57 V), and the bias's level shifter, pull-ups and cut switches swing over limited ranges (see Gate oxide). Sections 2.4 and 2.5 state the 3.3 V maximum for L ≥ 0.6 µm (HV-NMOS) and L ≥ 0.5 µm (HV-PMOS). The bias and the rail keep to those lengths, while the cells and the replica have hv NMOS at 0.45 µm (keepers, write stacks, driver pull-downs) and hv PMOS at 0.4 µm (the switch pair) and 0.45 µm (pre-drivers), for which the kit states no rating at any voltage. The models hold no reliability limit, so the figures at 3.63 V show function only. dvdd at 1.32 V stays within the lv rating.

The logic inputs drive the decoder, which the benches co-simulate from its RTL with input bridges that switch at dvdd/2, so no input threshold of the routed decoder is given here. The reference source must keep its own headroom above the `iref` pin voltage, which is given for each corner under Supply currents.

## Modes

- **Normal.** The decoder registers `code` on the rising edge, and the cells take the thermometer bits in the capture pulse after the next falling edge. Code k steers k units to `outp` and 255 − k to `outn`, so the differential output is (2k − 255) · 2.75 µA · 713 Ω, from −0.5 V to +0.5 V with typical loads.
- **`en` low.** The code register clears at the next rising edge, so all current flows to `outn` (code 0). Bias and clock keep running.
- **`pd` high.** The code clears at once, the clock driver's delay line is held with its ramp charged so the capture pulse stops, the switch rail turns off and clamps `vsw` to vss, the gate lines are pulled to avdd and the mirror copies are cut at their sources. `iref` stays a low-impedance sink, and the outputs carry leakage only. The latches lose their state with the rail.
- **`pd` release.** No capture pulse fires before clk has been high once. The code register leaves its clear after two rising edges, the rail comes up within 0.3 µs and the first captures write every latch with code 0 again, and the bias recharges the gate lines within 5 µs (1.36 to 1.76 µs over the four corners, schematic with the extracted array, in the CI run below).

## Supply currents and output range

The `modes` bench runs the whole macro through four modes in one transient: normal operation at code 255, `en` low, `pd` high (with `en` high again and code 255 at the inputs, so pd alone holds the macro down) and the first capture after pd is released. clk is held low from 340 ns after pd rises until 100 ns before the pd window, because its edges set the time points of the record and nothing is watched in between. Each current is the mean over one whole clock period at 10 MHz with 1 pF on each output, so the clocked currents are counted in full. The avdd figures leave out the 22 µA reference, which enters at `iref` and is listed on its own. The pd figures of both supplies are taken 1.19 to 1.29 µs after pd rises, with clk running.

Every figure in this section comes from the `modes` bench of the CI run of commit fe9e4e5, with the unit array, the load, the bias, the cells and the clock driver simulated from their extracted layouts (capacitance only) and the switch rail from its schematic. The corners are tt (tt MOS, avdd 3.3 V, dvdd 1.2 V, 27 C, typical passives), ss_cold (ss MOS, 2.97 V, 1.08 V, -40 C, slow passives), ss_hot (ss MOS, 2.97 V, 1.08 V, 105 C, slow passives) and ff_hot (ff MOS, 3.63 V, 1.32 V, 105 C, fast passives).

| Supply | Mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| avdd (µA) | normal, code 255 | 799.4 | 797.9 | 812.2 | 803.4 |
| avdd (µA) | en low | 798.9 | 795.1 | 810.0 | 804.0 |
| avdd (µA) | pd, 1.19 to 1.29 µs after it rises | 0.689 | 0.581 | 0.601 | 0.573 |
| dvdd, cells, clock driver, rail and bias (µA) | normal, code 255 | 52.0 | 42.2 | 44.3 | 67.2 |
| dvdd, cells, clock driver, rail and bias (µA) | en low | 52.0 | 42.2 | 44.1 | 66.1 |
| dvdd, cells, clock driver, rail and bias (µA) | pd, 1.19 to 1.29 µs after it rises | 0.011 | -0.089 | -0.079 | 0.899 |
| iref (µA) | normal | 22.01 | 22.01 | 22.01 | 22.02 |
| iref pin voltage (V) | every mode | 2.021 | 2.186 | 2.102 | 1.842 |
| Capture pulses in pd and before clk has been high after release | | 0 | 0 | 0 | 0 |

The negative dvdd figures in pd at ss_cold and ss_hot mean that dvdd took charge back within that window, in which clk runs again. Where the charge comes from was not traced. The records of the CI run of 867595c read -0.017 µA at ss_cold and 0.87 µA at ff_hot 190 to 290 ns after pd rises, also with clk running, where the `modes` bench of commit f0cbc94, before the rail, read 0.0006 µA at ss_cold (means over that window taken by hand from the records of the CI run of 867595c, schematic with the extracted array).

The decoder is co-simulated from its RTL, and its bridges drive the thermometer lines from ideal levels, so neither the decoder's own dvdd current nor the charge of the thermometer lines is in the dvdd figures above. Its power comes from the routed decoder instead: the `flow` bench runs one period of the sine bench's codes at 10 MHz through the routed netlist in Icarus, with zero-delay cell models, and OpenSTA reads that activity with the typical library and the routed parasitics (`power_uw`, 24.5 µW). A second testbench holds pd high with the clock running and code 255 at the inputs for 20 cycles (`pd_power_uw`, 7.29 µW, about 6.1 µA at 1.2 V), because the decoder's flops and clock tree stay clocked in pd. Both come from the `flow` bench of the same CI run. In pd the decoder therefore draws far more from dvdd than the analog blocks do, and gating its clock in pd would be the next saving. Glitches of the thermometer logic are not counted. With the sine's 2.65 mW on avdd and the cells' dvdd (`power` row of the same run), the macro draws about 2.68 mW at tt with the decoder.

In normal operation avdd carries the 255 units (701 µA), the bias's PMOS reference of eight units (22 µA), its cascode-gate branch (11 µA) and its clamp branch (0.1 µA), the rail's quiet current (its amplifier's tail, 24 times the rail's bias diode and so 1.5 times the 9 to 30 µA that the 16-times tail drew over the corners before the fifth MIM, which is also the rail's least load) and the charge that the latches and drivers of the cells and the replica draw through the rail in every cycle. The current does not depend on the code, because every unit steers its current to one side or the other. With `en` low the macro sits at code 0 with bias and clock running, so its currents match normal operation closely.

Three currents in pd are above leakage:

- **`iref`, 22 µA.** The reference keeps flowing into the bias's input diode, which stays in place so that `iref` remains a low-impedance sink. To save it, the reference itself must be turned off with pd.
- **avdd, a decaying tail.** The pull-ups finish charging the gate lines and their decoupling, and the bias's floating copy node and the rail's pass gate settle, so the avdd current falls as about 1/t: at ff_hot 3.2 µA 190 ns after pd and 2.4 µA 290 ns after it, in an earlier run of the bench at commit 497bbd7. The figure in the table is an upper bound on the DC current, which is the bias's clamp branch (about 0.1 to 0.16 µA) and leakage.
- **dvdd, leakage.** The delay line is held, so dvdd carries only the leakage of the clock driver's row drivers and buffers and of the cells' input inverters, largest at ff_hot.

The output levels are the settled single-ended voltages at codes 0 and 255. The side that carries no current sits at the leakage of its switches into its load.

| Corner | outp at code 255 (V) | outn at code 0 (V) | Differential full scale (Vpp) |
|---|---|---|---|
| tt | 0.5004 | 0.5003 | 1.0007 |
| ss_cold | 0.4498 | 0.4498 | 0.8996 |
| ss_hot | 0.7049 | 0.7048 | 1.4097 |
| ff_hot | 0.5396 | 0.5396 | 1.0793 |

The range follows the rsil corner and temperature. It is widest at ss_hot, where the loads are highest.

### Supply transients and decoupling

When all 255 cells switch at one capture (code 0 to 255 or back), the 255 switch gates fall together and their overlap capacitance couples the edge into the side that is about to take the current. The differential output first moves against the step for under 1 ns, avdd draws a spike while the switch drivers switch, and dvdd a spike while the capture pulse writes the latches. The drivers' charge now comes from the switch rail's own 48 pF, which droops by up to 356 mV and recovers before the next capture, so avdd sees only what the rail's pass device draws back. The gates swing to `vsw` instead of avdd, so the coupled charge and the pre-shoot are smaller too.

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_cold, avdd 3.63 V | ss_cold_fastpass |
|---|---|---|---|---|---|---|
| Pre-shoot of the full-scale steps (LSB) | 37.4 | 36.3 | 22.9 | 39.8 | 43.7 | 56.5 |
| Peak avdd current (mA) | 13.2 | 11.4 | 8.38 | 14.8 | 14.0 | 14.2 |
| avdd charge above the quiet draw, 10 ns after the capture (pC) | 1.55 | 0.741 | 0.648 | 3.09 | 1.32 | 2.45 |
| Peak dvdd current (mA) | 14.6 | 9.66 | 9.35 | 22.1 | 9.64 | 9.67 |
| vsw droop at the capture (mV) | 267 | 208 | 222 | 356 | 262 | 317 |

These come from the `step` bench (`preshoot_lsb`, `avdd_peak_ma`, `avdd_charge_pc`, `dvdd_peak_ma`, `vsw_droop_mv`) in the CI run of fe9e4e5, extracted array, load, bias, cells and clock driver with the rail's schematic; ss_cold_fastpass is the crossing of `signoff/crossings.toml` (ss, 3.63 V, 1.08 V, -40 C, fast passives). Before the rail, the same bench gave at tt a pre-shoot of 79.9 LSB, a peak avdd current of 58.2 mA and 28.1 pC of avdd charge (CI run of 08c9b5f). No package supply can deliver the dvdd spike, so decoupling must sit next to the macro on chip. dvdd draws about 7.8 pC at tt (taken by hand from a record of the bench before the rail; the dvdd path did not change), so at least 0.65 nF from dvdd to vss holds its droop below 12 mV (1 %). The avdd charge is now 3.09 pC at most, so 0.1 nF from avdd to vss holds that droop near 1 %; the chip's own avdd decoupling serves.

## Gate oxide

The kit states its hv MOS at 3.3 V gate to source at 27 C (SG13G2 Process Specification, sections 2.4 and 2.5), the header of its hv corner library gives a maximum drain-source voltage of 3.3 V, and the hv model cards carry safe-operating-area limits of 3.0 V from gate to source, drain and bulk and from drain to source, behind a switch that is off by default. Their 1.6 V limits from drain and source to bulk would flag every PMOS in a well at avdd with its drain near ground, so they are not read as ratings. The `oxide` bench takes the largest gate-to-source and gate-to-drain voltage of every hv MOS of the bias, the switch rail, the clock driver and one cell, over normal operation, a full-scale step of a row of 16 cells each way, pd with clk running and its release.

| Corner | avdd (V) | Largest Vgs or Vgd (V) | Margin to 3.3 V | Against 3.0 V | Largest Vds (V) |
|---|---|---|---|---|---|
| tt | 3.3 | 2.67 | 0.63 V | within, by 0.33 V | 3.31 |
| ss_cold | 2.97 | 2.57 | 0.73 V | within, by 0.43 V | 2.97 |
| ss_hot | 2.97 | 2.54 | 0.76 V | within, by 0.46 V | 2.97 |
| ff_hot | 3.63 | 3.23 | 0.07 V | above, by 0.23 V | 3.63 |
| ss_cold_apart | 3.63 | 3.13 | 0.17 V | above, by 0.13 V | 3.63 |
| ss_cold_fastpass | 3.63 | 3.20 | 0.10 V | above, by 0.20 V | 3.63 |
| ss_hot_fastpass | 3.63 | 3.24 | 0.06 V | above, by 0.24 V | 3.63 |
| ff_cold_slowpass | 3.63 | 2.92 | 0.38 V | within, by 0.08 V | 3.63 |
| ff_hot_slowpass | 3.63 | 3.22 | 0.08 V | above, by 0.22 V | 3.63 |

ff_hot and the crossings come from the CI run of fe9e4e5 (rows `oxide_stress_v` and `oxide_stress_v_crossing`, extracted bias, cell and clock driver with the rail's schematic), and tt, ss_cold and ss_hot, which no row names, from `signoff sim signoff/surestair.toml oxide --corner tt,ss_cold,ss_hot` at commit a930820 on schematics. The largest figure sits in the drawn clock driver at every corner and crossing of that run, 0.1 to 0.3 V above the 2.81 to 3.18 V of the schematic blocks in the CI run of 867595c; which device gives it was not traced. The figures above 3.0 V pass the model cards' 3.0 V, which the kit does not state as a rating.

The rail's own row on the rail bench (`rail_oxide`, rail alone, pd, start-up and load, avdd 3.63 V) reads 2.44 to 3.09 V over the corners and crossings, largest at ff_hot and ff_hot_slowpass (CI run of 867595c). In the CI run of a930820 it read 3.60 V at ss_cold and at ss_cold_apart and ss_cold_fastpass, because the simulator option `rshunt=1e12` pulled the rail's `pass_drain`, which floats in pd, to 0 V. With 1e15 it reads 2.82 V there, and in silicon the node sits near dvdd plus the cascode's threshold.

Off devices whose drain-to-source voltage passes 3.3 V, against the kit's BV_DSS of at least 5.3 V (sections 2.4 and 2.5):

| Device | Largest Vds (V) | Where |
|---|---|---|
| `xbias.xmn_cas` | 3.637 | ff_cold_slowpass, ff_hot, ff_hot_slowpass, ss_cold_apart, ss_cold_fastpass, ss_hot_fastpass, tt |
| `xbias.xmnc_drive` | 3.474 | ss_cold_apart, ss_cold_fastpass, ss_hot_fastpass |
| `xbias.xmnc_ls1` | 3.438 | ss_cold_apart, ss_cold_fastpass, ss_hot_fastpass |
| `xbias.xmnc_ls2` | 3.402 | ss_cold_apart, ss_cold_fastpass, ss_hot_fastpass |
| `xcell0.xdata_p` | 3.368 | ss_hot_fastpass |

A longer channel lowers no voltage, so the fix for the first cut, whose gates swung to avdd and saw 4.22 V at ff_hot, was the rail and the limited swings of the bias's pd logic.

## Performance

Every figure below comes from the CI run of commit fe9e4e5 (`.ci/run` on a clean clone, `spec/values.csv` of `signoff run` on each configuration) unless a line says otherwise. The transistor rows simulate the unit array, the bias, the cells, the clock driver and the load from their extracted layouts (capacitance only) and the switch rail from its schematic, with the top level's estimates of the routes between the blocks; "extracted" in the Source column means that set. In that run the second staircase segment at ss_cold stopped ("timestep too small"), so the staircase rows give three corners. Because that run took 43 minutes, the macro benches simulate the cell's schematic again from the next commit on, until the cost of its extraction is cut. The model rows run 500 instances of the real-number model, whose parameters the same run measured on those transistors at each corner. The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold and ss_hot (2.97 V, 1.08 V, -40 C and 105 C, slow passives) and ff_hot (3.63 V, 1.32 V, 105 C, fast passives). The margin is the distance from the worst figure to the limit.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| Unit current mismatch σ(ΔI/I) | ≤ 1.0 % | 0.633 % | ss_cold sample 3 | 0.367 % | extracted array and bias |
| INL, 99th percentile of 500 instances | ≤ 0.5 LSB | 0.155 LSB | ss_cold sample 1 | 0.345 LSB | model |
| DNL, 99th percentile of 500 instances | ≤ 0.1 LSB | 0.0256 LSB | ss_cold sample 1 | 0.0744 LSB | model |
| Full-scale error against 255 × Iref/8 | ±4 % | 0.0842 % | ff_hot | 3.92 % | extracted |
| Full-scale step settled to 0.5 LSB | ≤ 20 ns | 16.1 ns | ss_hot | 3.91 ns | extracted |
| Glitch 63 → 64 over the median one-LSB glitch | ≤ 2 | 0.977 | ff_hot | 1.02 | extracted |
| Glitch 127 → 128 over the median one-LSB glitch | ≤ 2 | 1.0 | ff_hot | 1.0 | extracted |
| Power, 10 MS/s full-scale sine at fs/50 | ≤ 5.5 mW | 2.67 mW | tt | 2.83 mW | extracted |
| SFDR near fs/50 (stretch), first percentile of 500 instances | ≥ 48 dBc | 64.7 dBc | ss_cold sample 1 | 16.7 dBc | model |
| 50-sample sine, largest error after a gain and offset fit | ≤ 0.5 LSB | 0.0048 LSB | tt | 0.495 LSB | extracted |
| 64-code staircase, largest error after an endpoint fit | ≤ 0.5 LSB | 0.0067 LSB (ss_cold stopped) | ss_hot | 0.493 LSB | extracted |
| Model against the transistors, 64-code staircase | ≤ 0.15 LSB | 0.0068 LSB (ss_cold stopped) | ss_hot | 0.143 LSB | model and extracted |
| Decoder bench, failed checks | 0 | 0 | | | RTL with the model, Icarus |
| Decoder outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| Decoder routing and DRC violations | 0 | 0 | | | routed decoder, stock flow |
| Decoder worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 47.02 ns | slow | 47.02 ns | routed decoder with extracted parasitics |
| Decoder worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.125 ns | fast | 0.125 ns | routed decoder with extracted parasitics |

The flow's layout deck also flags 15 chip-level density and coverage items on the 140 µm decoder block. The fill of the chip that holds the macro meets them, so the bench prints them apart (`density_items`) and they gate nothing.

The staircase and sine errors are those of the nominal circuit, in which every unit is equal, so they show the settled output's bow and the measurement's floor. Mismatch reaches the linearity rows through the model. The SFDR reads about 64.7 dBc at every corner, as the codes of the same tone alone, quantised to 8 bits with no mismatch, give 64.71 dBc (`transfer::sfdr` of the codes, hand run), so the quantisation and not the mismatch sets it.

Our own rows hold what the specification's rows rest on, at the same corners unless a line says otherwise:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Wake, pd release until vbp is within 0.5 mV | ≤ 5 µs | 1.90 µs | ss_hot | extracted |
| Kick of a capture that changes no bit, codes 0 and 255 | ≤ 0.5 LSB | 0.145 LSB (0.131 LSB at ss_cold_fastpass) | ff_hot | extracted |
| Output excursion between a carry's launch edge and the next capture | ≤ 0.5 LSB | 0.019 LSB | ff_hot | extracted |
| Retiming, falling clock edge to the crossing of the switch gates | ≤ 3 ns | 2.10 ns (2.15 ns at the crossings) | ss_hot (ss_hot_fastpass) | extracted cells and clock driver, schematic rail |
| Capture pulse, shortest and longest | 3 to 5 ns | 3.22 to 4.53 ns (3.26 to 4.55 ns at the crossings) | ff_hot to ss_hot | extracted cells and clock driver, schematic rail |
| Capture pulse over the latch's write time | ≥ 1.5 | 3.86 (3.49 in 40 mismatch samples of two captures at the crossings) | ss_hot (ss_hot_fastpass cycles=2 sample 16) | extracted cells and clock driver, schematic rail |
| Every watched latch flips, and never on the hazard | 1 | 1 | every corner, crossing and sample | extracted cells and clock driver, schematic rail |
| Full-scale error and settling with avdd 3.63 V, dvdd 1.08 V | ±4 %, ≤ 20 ns | 0.067 %, 10.5 ns | ss_cold | extracted |
| Mean unit current against Iref/8, nominal | 2.7225 to 2.7775 µA | 2.752 µA | ff_hot | extracted |
| Mean unit current against Iref/8, every one of 8 mismatch samples | 2.7225 to 2.7775 µA | 2.740 to 2.768 µA | ss_cold samples 1 and 2 | extracted |
| Largest hv gate-to-source or gate-to-drain voltage, avdd 3.63 V | ≤ 3.3 V | 3.24 V (3.23 V at ff_hot) | ss_hot_fastpass | extracted bias, cells and clock driver, schematic rail |
| dvdd in pd, clk running, 1.19 to 1.29 µs after pd | ≤ 1 µA | 0.899 µA | ff_hot | extracted |
| avdd in pd beyond iref, 1.19 to 1.29 µs after pd | ≤ 1 µA | 0.689 µA | tt | extracted |
| vsw before a full-scale capture | 2.0 to 2.6 V | 2.07 to 2.54 V | ss_cold to ff_hot | extracted |
| vsw droop at a full-scale capture, and what is left at the next capture | ≤ 400 mV, ≤ 50 mV | 356 mV, 33.6 mV | ff_hot, ss_hot | extracted |
| Mean unit current over a replica at the avdd pin, minus one | ≥ -0.25 % | -0.11 % | ss_cold | array extracted with resistance |
| Endpoint INL of the nominal unit currents in code order | ≤ 0.02 LSB | 0.00031 LSB | ss_cold | array extracted with resistance |
| N+ area to substrate tie (LU.b) | ≤ 20 µm | 4.67 µm (no N+ outside the well in the array) | clock driver | drawn blocks |
| Wide-line spacing of Metal1 to Metal5 and TopMetal2 | 0 violations | 0 | | drawn blocks |

The bias's own mismatch moves every unit together, so it moves full scale: over the 8 fixed-seed samples at each of the four corners the mean unit current sits -0.36 to +0.80 % from 2.75 µA (`unit_current_mismatch`), with the bias's mirrors at 32/16 µm. In hand runs at ss_cold its σ is about 0.35 %, of which the input diode and its copy give 0.15 % and the eight reference sources 0.21 %.

The capture pulse ends when both its RC delay and the replica latch have finished. With the drawn clock driver and cells the replica ends it at ss_cold_fastpass and ss_hot_fastpass, where the write is slowest, and the RC everywhere else (`replica_ended` of the `cell` bench at the seven crossings in the same CI run). The pulse holds 3 to 5 ns at every crossing as well (`capture_pulse_crossing`, 3.26 to 4.55 ns).

The INL, DNL and SFDR rows come from model instances that carry the measured random mismatch only. The supply and gate-line drops of the drawn array are systematic, and the two rows on the array extracted with resistance bound them apart.

## Model

`model/surestair.sv` is a real-number model with the macro's pins. It holds the decoder's RTL, and each side's output is

  v = R · Σ I_k·s_k / (1 + R · Σ g_k·s_k)

over the units k steered to that side, reached as a single pole of time constant τ that starts one latency after the falling clock edge. The `linearity` command measured its parameters at each corner in the CI run of 867595c, on the nominal circuit:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Unit current I_k, mean (µA) | 2.7516 | 2.7509 | 2.7511 | 2.7523 |
| Unit conductance g_k at the drain, mean (nS) | 0.0198 | 0.0225 | 0.0308 | 0.0261 |
| Common node (V) | 1.33 | 1.357 | 1.283 | 1.284 |
| Load R_p (Ω) | 713 | 644.6 | 1010 | 763.3 |
| τ (ns) | 0.966 | 0.873 | 1.37 | 1.03 |
| Latency (ns) | 2.85 | 3.46 | 4.31 | 2.64 |

The conductance is taken at the unit's drain, without the switch that cascodes the unit in the macro, so it overstates the bow of each single-ended output. The differential output carries 255 units between its two sides at every code, which cancels that bow to first order. τ and the latency come from one row of 16 cells with the bus estimate of 311 fF, 54 fF on each drain (the mean extracted array wire and the mean route) and 1 pF on each side; the heavier estimates raised τ by about 9 % against the CI run of 77709d6. The drains of the other 239 cells are left out, so the model settles somewhat faster than the transistors, whose settling the step bench holds. The model has no wake time after pd.

## Curves

`make plots` draws these from the run folders of a sign-off run (`tools/plots.tcl`, which takes each folder as an option).

![Full-scale step at tt](step.png)

The full-scale step at tt (`step` bench of the CI run of a930820, schematic with the extracted array). The output first moves about 55 LSB against the step for under 1 ns, while the 255 switch gates move together, which fits the coupling of the gates into the outputs; no run has separated that from other causes. The output still settles to 0.5 LSB within 10.2 ns of the falling clock edge.

![Carry glitches at tt](glitch.png)

The carries 63 → 64 and 127 → 128 beside a one-LSB step at tt (`glitch` bench of the CI run of a930820, schematic with the extracted array). Each step moves exactly one cell, so the three traces lie almost on top of each other.

![INL and DNL of 500 model instances](linearity.png)

INL and DNL of the model's 500 instances in the seeded linearity run at ss_cold, sample 2, of the CI run of a930820: the worst instance, and the 50th and 99th percentiles of the magnitude at each code.

![Output spectrum through the model](spectrum.png)

The spectrum of the full-scale sine of 41 cycles in 2048 samples (near fs/50) through the instance with the median SFDR, in the same run.

## Layout

Every analog leaf but the switch rail is drawn, each by its own Magic script from the kit's generators (`make layout`, `make picture`), and every figure of this datasheet that names an extraction simulates them with capacitance only. The blocks are not assembled yet, so the routes between them are estimates.

| Block | Size | Notes |
|---|---|---|
| `unit_array` | 232.2 µm by 209.9 µm | the 16 by 16 units with a dummy ring, its avdd ring on TopMetal1 and a substrate tie; one avdd pin at mid-height on the left edge, at the bias's reference |
| `bias` | 193.17 µm by 142.52 µm | the reference's eight units drawn as the array's, common-centroid with dummies; `vbp`, `vcp` and avdd on its right edge, facing the array |
| `dac_cell` | 12.9 µm by 15.48 µm | one column of the array wide; rows of 16 abut, and rows alternate in y to share their avdd well; Metal4 and Metal5 are left free over it |
| `clock_driver` | 52.23 µm by 247.68 µm | 16 row drivers at the cells' row pitch, `ckN` on the cells' side |
| `load` | 56.96 µm by 29.08 µm | the two sides of 713 Ω interleaved, eight rsil segments each |
| `switch_rail` | not drawn | its 48 pF of MIM take about 32,000 µm² |

![The drawn unit array](unit_array.png)

![The drawn unit cell](dac_cell.png)

## Noise

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked output could only be estimated from `.noise`, and no such estimate has been made.
