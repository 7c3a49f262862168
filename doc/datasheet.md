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
| `pd` | 0 V and dvdd, full swing | lv gates of the decoder and the clock driver, lv inverter and hv NMOS gates of the bias's level shifter | as dvdd |
| `iref` | 22 µA sunk, pin at 1.66 V (ff_hot) to 2.02 V (ss_cold) | hv NMOS diode and cascode diode | as avdd |
| `outp`, `outn` | driven by the macro, 0 to 0.71 V (ss_hot), 1 pF load each | hv PMOS switch drains, rsil loads | as avdd |

The specification's avdd range reaches 3.63 V, 0.33 V above the 3.3 V at which the kit specifies its hv devices. The latches, switch drivers and switch gates of the cells and the bias's level shifter swing from vss to avdd, so their gates see the full 3.63 V at ff_hot. Sections 2.4 and 2.5 state that 3.3 V maximum for L ≥ 0.6 µm (HV-NMOS) and L ≥ 0.5 µm (HV-PMOS), and several devices whose gates swing to avdd are shorter: hv NMOS at 0.45 µm (the cells' keepers and driver pull-downs, the bias's pd inverter and cut switches, the replica's keepers) and hv PMOS at 0.4 and 0.45 µm (the switch pair, the pre-drivers, the bias's pull-ups and pd inverter). The kit states no rating for those lengths at any avdd. The models hold no reliability limit, so the figures at 3.63 V show function only. dvdd at 1.32 V stays within the lv rating.

The logic inputs drive the decoder, which the benches co-simulate from its RTL with input bridges that switch at dvdd/2, so no input threshold of the routed decoder is given here. The reference source must keep its own headroom above the `iref` pin voltage, which is given for each corner under Supply currents.

## Modes

- **Normal.** The decoder registers `code` on the rising edge, and the cells take the thermometer bits in the capture pulse after the next falling edge. Code k steers k units to `outp` and 255 − k to `outn`, so the differential output is (2k − 255) · 2.75 µA · 713 Ω, from −0.5 V to +0.5 V with typical loads.
- **`en` low.** The code register clears at the next rising edge, so all current flows to `outn` (code 0). Bias and clock keep running.
- **`pd` high.** The code clears at once, the clock driver's delay line is held with its ramp charged so the capture pulse stops, the switch rail turns off and clamps `vsw` to vss, the gate lines are pulled to avdd and the mirror copies are cut at their sources. `iref` stays a low-impedance sink, and the outputs carry leakage only. The latches lose their state with the rail.
- **`pd` release.** No capture pulse fires before clk has been high once. The code register leaves its clear after two rising edges, the rail comes up within 0.3 µs and the first captures write every latch with code 0 again, and the bias recharges the gate lines within 5 µs (1.36 to 1.76 µs over the four corners, schematic with the extracted array, in the CI run below).

## Supply currents and output range

The `modes` bench runs the whole macro through four modes in one transient: normal operation at code 255, `en` low, `pd` high (with `en` high again and code 255 at the inputs, so pd alone holds the macro down), and normal operation again 2.04 µs after pd is released. Each current is the mean over one whole clock period at 10 MHz with 1 pF on each output, so the clocked currents are counted in full. The avdd figures leave out the 22 µA reference, which enters at `iref` and is listed on its own. The pd figures are taken 190 to 290 ns after pd rises.

Every figure in this section comes from `signoff sim signoff/surestair.toml modes --corner CORNER -j 1` at each of the four corners, at commit 262b53c, with every block simulated from its schematic and the unit array from its extracted layout (capacitance only). The corners are tt (tt MOS, avdd 3.3 V, dvdd 1.2 V, 27 C, typical passives), ss_cold (ss MOS, 2.97 V, 1.08 V, -40 C, slow passives), ss_hot (ss MOS, 2.97 V, 1.08 V, 105 C, slow passives) and ff_hot (ff MOS, 3.63 V, 1.32 V, 105 C, fast passives).

| Supply | Mode | Min | Typ (tt) | Max |
|---|---|---|---|---|
| avdd (µA) | normal, code 255 | 735.4 (ss_cold) | 736.8 | 739.3 (ff_hot) |
| avdd (µA) | en low | 735.4 (ss_cold) | 736.8 | 739.3 (ff_hot) |
| avdd (µA) | pd, 190 to 290 ns after it rises | 0.225 (ss_cold) | 0.374 | 0.724 (ff_hot) |
| avdd (µA) | 2.04 µs after pd release | 735.4 (ss_cold) | 736.7 | 739.2 (ff_hot) |
| dvdd, cells, clock driver and bias (µA) | normal, code 255 | 48.3 (ss_cold) | 58.1 | 72.0 (ff_hot) |
| dvdd, cells, clock driver and bias (µA) | en low | 48.3 (ss_cold) | 58.1 | 70.9 (ff_hot) |
| dvdd, cells, clock driver and bias (µA) | pd | 3.85 (ss_cold) | 4.40 | 6.49 (ff_hot) |
| dvdd, cells, clock driver and bias (µA) | 2.04 µs after pd release | 48.3 (ss_cold) | 58.1 | 72.0 (ff_hot) |
| Power of the decoder, routed, sine's activity (µW) | normal | | 24.5 | |
| iref (µA) | every mode, pd included | 22.01 (ss_cold) | 22.01 | 22.02 (ff_hot) |
| iref pin voltage (V) | every mode | 1.656 (ff_hot) | 1.849 | 2.017 (ss_cold) |
| avdd minus iref pin voltage (V) | every mode | 0.953 (ss_cold) | 1.451 | 1.974 (ff_hot) |
| Power, avdd and dvdd, reference and decoder left out (mW) | normal | 2.24 (ss_cold) | 2.50 | 2.78 (ff_hot) |
| Power, avdd and dvdd, reference and decoder left out (µW) | pd | 4.83 (ss_cold) | 6.51 | 11.2 (ff_hot) |

2.04 µs after the release every current and level is back within 0.03 % of normal operation, at ss_hot too, where the wake is slowest.

The decoder is co-simulated from its RTL, and its bridges drive the thermometer lines from ideal levels, so neither the decoder's own dvdd current nor the charge of the thermometer lines is in the dvdd figures above. Its power comes from the routed decoder instead: the `flow` bench runs one period of the sine bench's codes at 10 MHz through the routed netlist in Icarus, with zero-delay cell models, and OpenSTA reads that activity with the typical library and the routed parasitics (`power_uw`, 24.5 µW: 12.6 µW internal, 11.9 µW switching, 0.09 µW leakage; the `flow` bench in the CI run of 08c9b5f). Glitches of the thermometer logic are not counted. With the sine's 2.62 mW on avdd and the cells' dvdd (CI run of 77709d6, schematic with the extracted array), the macro draws about 2.65 mW at tt.

In normal operation avdd carries the 255 units (701 µA), the bias's PMOS reference of eight units (22 µA) and its cascode-gate branch (11 µA). The remaining 1 to 4 µA is charge drawn every cycle by the clocked latches of the cells and of the clock driver's replica (not separated). The current does not depend on the code, because every unit steers its current to one side or the other. With `en` low the macro sits at code 0 with bias and clock running, so its currents match normal operation to within 1.5 % (dvdd at ff_hot). The periods in which all 255 cells change state draw more from avdd (1020 µA averaged over the period of the step from code 0 to 255 at tt), which the supply's decoupling must carry.

Three currents in pd are above leakage:

- **`iref`, 22 µA.** The reference keeps flowing into the bias's input diode (22.01 µA in the diode at tt, 1.4 pA in the cut mirror copies), which stays in place so that `iref` remains a low-impedance sink. To save it, the reference itself must be turned off with pd.
- **dvdd, 3.85 to 6.49 µA.** pd gates the capture pulse after the clock driver's delay line, so clk keeps charging its RC ramp and trips the sense inverter every cycle (3.94 to 5.49 µA in the delay-line inverter, the sense inverter and its follower). Stopping clk during pd should remove it, which has not been simulated. clk must run again before release, because pd is released through two flops on clk.
- **avdd, a decaying tail.** The pull-ups finish charging the 3 pF and 1 pF decoupling of the gate lines in subthreshold, so the avdd current falls as about 1/t: 0.75 µA 120 to 140 ns after pd and 0.30 µA 280 to 300 ns after it at tt (20 ns means from the tt record). It is the decoupling's charge and not a DC current, and the figure in the table is an upper bound on the DC current. The DC part is leakage (one cell's latch pull-up carries 0.004 nA at ss_cold to 0.61 nA at ff_hot, at most 0.16 µA over the 255 cells).

The output levels are the settled single-ended voltages at codes 0 and 255 (80 to 98 ns after the falling clock edge that captures the code). The side that carries no current sits at the leakage of its switches into its load, at most 13 µV at ff_hot.

| Corner | outp at code 255 (V) | outn at code 0 (V) | Side without current, at most (µV) | Differential full scale (Vpp) |
|---|---|---|---|---|
| tt | 0.5004 | 0.5004 | 0.13 | 1.0007 |
| ss_cold | 0.4521 | 0.4521 | 0.0002 | 0.9042 |
| ss_hot | 0.7086 | 0.7086 | 1.3 | 1.4172 |
| ff_hot | 0.5360 | 0.5360 | 12.8 | 1.0719 |

The range follows the rsil corner and temperature. It is widest at ss_hot, where the loads are highest.

### Supply transients and decoupling

When all 255 cells switch at one capture (code 0 to 255 or back), the 255 switch gates fall together and their overlap capacitance couples the edge into the side that is about to take the current. The differential output first moves against the step for under 1 ns, and in the same instant avdd draws a spike about 0.1 ns wide while the 255 switch drivers switch, and dvdd a spike while the capture pulse writes the latches. Settling still meets its row, but the next stage sees the pre-shoot, and no package supply can deliver the spikes, so decoupling must sit next to the macro on chip: at least 1.2 nF from avdd to vss holds the droop of the largest charge (36.9 pC at ff_hot) below 33 mV (1 %), and at least 0.65 nF from dvdd to vss holds the droop of its tt charge below 12 mV (1 %), with more at ff_hot.

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_cold, avdd 3.63 V | ss_cold_fastpass |
|---|---|---|---|---|---|---|
| Pre-shoot of the full-scale steps (LSB) | 79.9 | 75.6 | 46.8 | 85.4 | 91.7 | 119.5 |
| Peak avdd current (mA) | 58.2 | 43.2 | 31.0 | 67.2 | 52.4 | 52.4 |
| avdd charge above the quiet draw, 10 ns after the capture (pC) | 28.1 | 21.8 | 24.0 | 36.9 | 31.6 | 31.4 |
| Peak dvdd current (mA) | 15.4 | 9.57 | 9.56 | 23.3 | 9.57 | 9.53 |

These come from the `step` bench (`preshoot_lsb`, `avdd_peak_ma`, `avdd_charge_pc`, `dvdd_peak_ma`) in the CI run of 08c9b5f, schematic blocks with the extracted array; ss_cold_fastpass is the crossing of `signoff/crossings.toml` (ss, 3.63 V, 1.08 V, -40 C, fast passives), where the fast output pole gives the largest pre-shoot. dvdd draws about 7.8 pC at tt, taken by hand from a record of the same bench; its charge at ff_hot, where its peak is half as high again, was not taken. A slower falling gate edge (switch-driver pull-down halved) cut the avdd peak at tt from 58.2 to 47.4 mA but the pre-shoot only from 79.9 to 79.0 LSB, so it was not kept.

## Performance

Every figure below comes from the CI run of commit 08c9b5f (`.ci/run` on a clean clone, `spec/values.csv` of `signoff run signoff/surestair.toml` and of the other two configurations). The transistor rows simulate every block from its schematic, with the top level's estimates of the drain routes and wires, and the unit array from its extracted layout (capacitance only). The model rows run 500 instances of the real-number model, whose parameters the same run measured on those transistors at each corner. The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold and ss_hot (2.97 V, 1.08 V, -40 C and 105 C, slow passives) and ff_hot (3.63 V, 1.32 V, 105 C, fast passives). The margin is the distance from the worst figure to the limit.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| Unit current mismatch σ(ΔI/I) | ≤ 1.0 % | 0.632 % | ss_cold, sample 2 of 3 | 0.368 % | extracted array, bias schematic |
| INL, 99th percentile of 500 instances | ≤ 0.5 LSB | 0.167 LSB | ss_cold, sample 2 of 2 | 0.333 LSB | model |
| DNL, 99th percentile of 500 instances | ≤ 0.1 LSB | 0.0258 LSB | ss_cold, sample 2 of 2 | 0.074 LSB | model |
| Full-scale error against 255 × Iref/8 | ±4 % | +0.124 % | ff_hot | 3.88 % | schematic with the extracted array |
| Full-scale step settled to 0.5 LSB | ≤ 20 ns | 15.2 ns | ss_hot | 4.8 ns | schematic with the extracted array |
| Glitch 63 → 64 over the median one-LSB glitch | ≤ 2 | 0.975 | ss_cold | 1.03 | schematic with the extracted array |
| Glitch 127 → 128 over the median one-LSB glitch | ≤ 2 | 0.998 | ss_cold | 1.00 | schematic with the extracted array |
| Power, 10 MS/s full-scale sine at fs/50 | ≤ 5.5 mW | 2.63 mW | tt | 2.87 mW | schematic with the extracted array |
| SFDR near fs/50 (stretch), first percentile of 500 instances | ≥ 48 dBc | 64.7 dBc | ss_cold | 16.7 dB | model |
| 50-sample sine, largest error after a gain and offset fit | ≤ 0.5 LSB | 0.0023 LSB | tt | 0.498 LSB | schematic with the extracted array |
| 64-code staircase, largest error after an endpoint fit | ≤ 0.5 LSB | 0.0012 LSB | ss_hot | 0.499 LSB | schematic with the extracted array |
| Model against the transistors, 64-code staircase | ≤ 0.15 LSB | 0.0031 LSB | ff_hot | 0.147 LSB | model and schematic with the extracted array |
| Decoder bench, failed checks | 0 | 0 | | | RTL with the model, Icarus |
| Decoder outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| Decoder routing and DRC violations | 0 | 0 | | | routed decoder, stock flow |
| Decoder worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 47.0 ns | slow | 47.0 ns | routed decoder with extracted parasitics |
| Decoder worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.125 ns | fast | 0.125 ns | routed decoder with extracted parasitics |

The flow's layout deck also flags 15 chip-level density and coverage items on the 140 µm decoder block. The fill of the chip that holds the macro meets them, so the bench prints them apart (`density_items`) and they gate nothing.

The staircase and sine errors are those of the nominal circuit, in which every unit is equal, so they show the settled output's bow and the measurement's floor. Mismatch reaches the linearity rows through the model. The first percentile and the median of the SFDR read 64.69 to 64.71 dBc at every corner, and the codes of the same tone alone, quantised to 8 bits with no mismatch, give 64.71 dBc (`transfer::sfdr` of the codes, hand run), so the quantisation and not the mismatch sets it.

Our own rows hold what the specification's rows rest on, at the same corners unless a line says otherwise:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Wake, pd release until vbp is within 0.5 mV | ≤ 5 µs | 1.76 µs | ss_hot | schematic with the extracted array |
| Kick of a capture that changes no bit, codes 0 and 255 | ≤ 0.5 LSB | 0.0030 LSB | ff_hot | schematic with the extracted array |
| Output excursion between a carry's launch edge and the next capture | ≤ 0.5 LSB | 0.0012 LSB | ff_hot | schematic with the extracted array |
| Retiming, falling clock edge to the crossing of the switch gates | ≤ 3 ns | 2.09 ns (2.39 ns at the crossings) | ss_hot (ss_hot_fastpass) | schematic |
| Capture pulse, shortest and longest | 3 to 5 ns | 3.59 to 4.60 ns | tt to ss_hot | schematic |
| Capture pulse over the latch's write time | ≥ 1.5 | 2.96 (1.90 at the crossings, 20 mismatch samples of two captures) | ss_hot (ss_hot_fastpass) | schematic |
| Every watched latch flips, and never on the hazard | 1 | 1 | every corner, crossing and sample | schematic |
| Full-scale error and settling with avdd 3.63 V, dvdd 1.08 V | ±4 %, ≤ 20 ns | 0.089 %, 9.46 ns | ss_cold | schematic with the extracted array |
| Mean unit current against Iref/8 | 2.7225 to 2.7775 µA | 2.753 µA | ff_hot | schematic with the extracted array |
| Mean unit current over a replica at the avdd pin, minus one | ≥ -0.25 % | -0.110 % | ss_cold | array extracted with resistance |
| Endpoint INL of the nominal unit currents in code order | ≤ 0.02 LSB | 0.00031 LSB | ss_cold | array extracted with resistance |
| N+ area to substrate tie (LU.b) | ≤ 20 µm | no N+ outside the well | | drawn array |
| Wide-line spacing of Metal1 to Metal5 and TopMetal2 | 0 violations | 0 | | drawn array |

At ff_hot_slowpass (fast transistors, slow passives, 105 C) the capture pulse is 5.22 ns, above the 3 to 5 ns window that holds at the four corners, with a pulse margin of 7.2. No row holds that window at the crossings.

The INL, DNL and SFDR rows come from model instances that carry the measured random mismatch only. The supply and gate-line drops of the drawn array are systematic, and the two rows on the array extracted with resistance bound them apart: the mean unit current sits 0.08 to 0.11 % below a replica at the avdd pin, and the endpoint INL of the nominal unit currents in code order is at most 0.00031 LSB.

## Model

`model/surestair.sv` is a real-number model with the macro's pins. It holds the decoder's RTL, and each side's output is

  v = R · Σ I_k·s_k / (1 + R · Σ g_k·s_k)

over the units k steered to that side, reached as a single pole of time constant τ that starts one latency after the falling clock edge. The `linearity` command measured its parameters at each corner in the CI run above, on the nominal circuit:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Unit current I_k, mean (µA) | 2.7521 | 2.7507 | 2.7511 | 2.7534 |
| Unit conductance g_k at the drain, mean (nS) | 0.0197 | 0.0225 | 0.0306 | 0.0254 |
| Common node (V) | 1.330 | 1.357 | 1.283 | 1.284 |
| Load R_p (Ω) | 713.0 | 644.6 | 1010.1 | 763.3 |
| τ (ns) | 0.965 | 0.873 | 1.372 | 1.033 |
| Latency (ns) | 3.37 | 3.90 | 5.20 | 3.32 |

The conductance is taken at the unit's drain, without the switch that cascodes the unit in the macro, so it overstates the bow of each single-ended output. The differential output carries 255 units between its two sides at every code, which cancels that bow to first order. τ and the latency come from one row of 16 cells with the bus estimate of 311 fF, 54 fF on each drain (the mean extracted array wire and the mean route) and 1 pF on each side; the heavier estimates raised τ by about 9 % against the CI run of 77709d6. The drains of the other 239 cells are left out, so the model settles somewhat faster than the transistors, whose settling the step bench holds. The model has no wake time after pd.

## Curves

`make plots` draws these from the run folders of a sign-off run (`tools/plots.tcl`, which takes each folder as an option).

![Full-scale step at tt](step.png)

The full-scale step at tt (`step` bench of the CI run above, schematic with the extracted array). The output first moves about 80 LSB against the step for about 1 ns, while the 255 switch gates move together, which fits the coupling of the gates into the outputs; no run has separated that from other causes. The output still settles to 0.5 LSB 9.3 ns after the falling clock edge.

![Carry glitches at tt](glitch.png)

The carries 63 → 64 and 127 → 128 beside a one-LSB step at tt (`glitch` bench of the CI run above, schematic with the extracted array). Each step moves exactly one cell, so the three traces lie almost on top of each other.

![INL and DNL of 500 model instances](linearity.png)

INL and DNL of the model's 500 instances in the seeded linearity run at ss_cold, sample 2, of the CI run above: the worst instance, and the 50th and 99th percentiles of the magnitude at each code.

![Output spectrum through the model](spectrum.png)

The spectrum of the full-scale sine of 41 cycles in 2048 samples (near fs/50) through the instance with the median SFDR, in the same run.

## Layout

The unit array is drawn, 232.2 µm by 209.9 µm with its dummy ring and substrate tie (`make layout`, `make picture`). The bias, cells, clock driver and loads are schematics, and their layout is not drawn.

![The drawn unit array](unit_array.png)

## Noise

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked output could only be estimated from `.noise`, and no such estimate has been made.
