Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and ran no simulation. A second reading of the plan against the specification's ranges added case C1. Every finding below was accepted and changed the plan. Findings R10 to R13 and R15 came from a later review of the first transistor cut. A third review read the design once every row was met and signed off: its netlists, benches and layout script, the array extracted with resistance and run at tt, the main job run as a new user would run it, and cases outside CI simulated by hand. Findings R21 to R34 came from it and from a reading of the revised plan against the specification that followed. A fourth review read the cell, the clock driver and the bias before they are drawn, against the kit's device ratings and the margins that drawing will use up, and gave findings R35 to R40. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sine record released ``pd`` and sampled at once. The gate lines take 2 to 3 µs to charge, so the first 20 samples sat on a ramp, the error read tens of LSB and the power read low.
     - high
     - Every deck starts with ``pd`` low and two lead-in cycles before any figure. Wake-up has its own deck.
     - ``sine`` bench (power, function_typical), ``wake`` bench (own row, 5 µs)
   * - R2
     - A latch that is transparent while ``ck`` is high sees the decoder launch, and at 63 to 64 a 0.2 ns skew drops 15 cells. A latch transparent while ``ck`` is low races the launch edge at ss_cold.
     - high
     - The cells capture only during a 3 to 5 ns pulse after the falling clock edge, so they are opaque at the launch edge with about 45 ns of margin each side.
     - ``glitch`` bench with the decoder hazard and its ``excursion_lsb`` row
   * - R3
     - The unit stack did not fit at ss_hot, and the on switch, not the stack, sets the common node at its own \|Vgs\| of 1.1 to 1.2 V.
     - high
     - Source overdrive at most 0.6 V and cascode overdrive at most 0.35 V at tt, with the common node budgeted as the switch's \|Vgs\| at both ss corners.
     - ``step`` and ``linearity`` at ss_cold and ss_hot (full_scale, function_corners), operating-point table in the README
   * - R4
     - A switch in triode puts every drain wire on the output, 3.8 pF in all, and settling at ss_hot becomes about 32 ns.
     - high
     - The on switch stays saturated up to 0.75 V out, and the cells sit along the array's bottom edge.
     - ``step`` at ss_hot (settling)
   * - R5
     - The co-simulated decoder moves every output at once, so the glitch rows pass whatever the latch does, and a 1 ns model delay hides a real flop's hold margin.
     - medium
     - A bench-side ``hazard`` input of the co-simulation wrapper shows the code of the old row and the new column for 1 ns after each carry's launch edge, and the outputs move 0.3 ns after the edge.
     - ``glitch`` bench (glitch_63_64, glitch_127_128, ``excursion_lsb``)
   * - R6
     - With the reference step at the clock edge, a 3 ns latency adds about 10 pV·s to every step, so a carry would need three times the whole one-LSB impulse to fail.
     - medium
     - The reference starts at the median gate-crossing delay of the run's one-LSB steps and follows the output pole fitted to its large steps.
     - known-answer tests of the glitch measurement (``impulse-latency``, ``glitch-bench-known``), ``glitch`` bench
   * - R7
     - An operating point with ``ck`` at its hold level finds the symmetric latch state, every stack starts in triode and ``vbp`` recovers too slowly for the step bench.
     - medium
     - The generated top level sets every latch to code 0 with ``.ic``, because a ``.nodeset`` is dropped when the operating point falls back to gmin stepping. Figures start after two lead-in cycles. Since R27 the top level holds the 16 row clocks high through the operating point instead, so every latch takes code 0 as at a capture.
     - ``step`` bench (full_scale) and its ``vbp_leadin_mv`` figure
   * - R8
     - The CPU plan implied about 24.5 s a cycle, which puts the staircase and the sine past the simulator's 30-minute limit.
     - high
     - A go figure of 18 s a cycle at ss_hot, ``minutes = 45`` on the long benches, and remedies that cut work per cycle.
     - cycle cost and run times in the README
   * - R9
     - ``en`` and ``pd`` cleared the code register asynchronously, so ``en`` released 30 ps before the clock edge could resolve 0xC8 as 0x08.
     - medium
     - ``en`` clears synchronously, ``pd`` clears asynchronously and is released through two flops.
     - ``decoder`` bench (logic_bench, logic_reset); ``flow`` bench (flow_setup_slack, flow_hold_slack), whose constraints time the recovery and removal of the clears by ``pd``
   * - C1
     - The supplies vary independently, so avdd can be 3.63 V while dvdd is 1.08 V. At ss and -40 C the latch's NMOS write devices keep 1.08 V of gate drive while the PMOS that oppose them gain 0.66 V, so a latch sized at ss_cold alone can fail to flip and the code is wrong while every row passes.
     - high
     - The latch and the capture pulse are sized at ss, -40 C, avdd 3.63 V and dvdd 1.08 V, and the step bench runs there in both code directions.
     - own rows ``full_scale_crossing`` and ``settling_crossing`` (``step`` at ss_cold with vdd 3.63), ``cell`` bench at the same point

   * - R10
     - Every capture pulse moved the differential output by +5 and -7 LSB at code 0 with no bit changing, because the switch gates were the latch nodes. The carry rows measured the kick.
     - high
     - Two inverters drive each switch gate from the latch, so the latch's disturbances during a pulse stay off the gates.
     - own ``kick`` row on the ``step`` bench (``kick_lsb``) at every corner, ``kick_crossing`` at ss_cold_fastpass
   * - R11, R15
     - The capture pulse came from rppd and a MIM alone, so it followed the passives while the write followed the transistors.
     - high
     - The pulse ends when both the RC delay and a replica latch, written on every pulse, have finished.
     - ``pulse_margin`` at the four corners and ``pulse_margin_crossing`` at every crossing (``cell`` bench)
   * - R12
     - The ``cell`` bench loaded the row clocks with capacitors, and a sizing that passed there failed in the macro.
     - medium
     - Row 0 of the ``cell`` bench carries 16 real cells, three of them watched.
     - ``cell`` bench
   * - R13
     - The write margin was never shown under mismatch.
     - medium
     - A fixed-seed set of 20 samples of the ``cell`` bench at ss_cold_fastpass and ss_hot_fastpass.
     - ``pulse_margin_mismatch`` and ``latch_flips_mismatch`` in ``signoff/crossings.toml``
   * - R14
     - One whole-macro cycle cost twice its go figure, and CI would not finish on a 2-core machine. A ``step`` run at tt spent 90 of its 290 s in the operating point.
     - high
     - Profile first. Each ``.ic`` line costs operating-point time in proportion to the circuit's size, so the top level set one node a latch, and since R27 holds the row clocks high instead. The macro decks keep trtol at 2 against the 1 that the decoder's XSPICE devices would force. The ``glitch`` schedule has four one-LSB steps instead of eight. The cycle target of 16 s is not met, because the switch drivers of R10 raised the cost of every iteration.
     - cycle cost and CI run times in the README
   * - R16
     - A kick row on one row of cells carries 16/255 of the macro's kick and cannot fail.
     - high
     - The kick is taken from the whole macro's ``step`` bench at codes 0 and 255.
     - ``kick`` and ``kick_crossing`` rows (``step`` bench)
   * - R17
     - A planted size fault in the schematic generator alone would not reach the simulated extraction.
     - medium
     - The unit's sizes live in ``spice/unit_sizes.tcl``, read by ``spice/unit_array.tcl`` and ``layout/unit_array.tcl``. The planted fault itself comes with the model.
     - ``make netlists`` and ``make layout`` read the one file; fault ``unit_source_default_size`` (dnl through the seeded ``linearity`` runs)
   * - R18
     - A model parameter fitted from a macro transient would add a macro run to every linearity run.
     - medium
     - The model takes τ and latency from a short row transient (``benches/model_row.sp``), and the unit currents, conductances and loads from two operating points (``benches/model_units.sp``), inside the ``linearity`` command.
     - ``linearity`` bench, seeded runs (inl, dnl, sfdr) and plain runs (model_agreement)
   * - R19
     - The row transient of R18 has 16 cells on the outputs, and its differential tail is not first order: the side that gains the current overshoots while both switches conduct, and the two tails partly cancel. The first fit gave τ = 0.39 ns at tt, half the row's own RC (``signoff sim`` of ``linearity`` at tt on a development configuration).
     - low
     - τ is fitted on the side that loses the current, whose tail is the output pole alone, and the row carries the top level's 200 fF bus estimate. The other 239 cells' drains stay out of the row, so the model's τ is below the macro's, and settling is judged on transistors only.
     - ``linearity`` prints ``tau_ns`` and ``latency_ns`` at every corner
   * - R20
     - The model's unit conductance is taken at the unit's drain, without the switch that cascodes the unit in the macro, so the model overstates the bow of each single-ended output.
     - low
     - INL, DNL and the agreement are taken on the differential output, in which the bow cancels to first order because the two sides always carry 255 units between them. The agreement procedures, run by hand on the staircase records of the four corners of the CI run of 8a6fb34, read 0.0009 to 0.0031 LSB.
     - model_agreement at every corner
   * - R21
     - The benches extract the array with capacitance only, so no bench saw its avdd drop. Extracted with resistance, the first drawing's mesh sat about 6 mV below its one pin at the foot of the left strap (0.3 µm Metal2 straps, 0.26 µm Metal1 mesh), and the mean unit current at tt fell from 2.7503 to 2.6927 µA (one operating point of bias and array on each extraction), 2.1 % of full scale, while ``full_scale`` read +0.03 to +0.12 %.
     - high
     - Both avdd straps are fed at both ends from a ring inside the array, with the one avdd pin at the bias's tap. The straps widen to 9.5 µm over the dummy columns and the ring is 7 µm of TopMetal1. The mean unit current now sits 0.08 to 0.11 % below the replica over the corners (``signoff sim signoff/unit_array.toml array_supply`` at each corner at commit ae4517d).
     - ``supply_ratio`` and ``systematic_inl`` in ``signoff/unit_array.toml`` (``array_supply`` bench, array extracted with resistance), ``tests/supply.test``
   * - R22
     - The model draws its instances from the mean and σ of the measured unit currents, so INL, DNL and SFDR see random mismatch only. A bowl of 1 % across the array would add about 0.37 LSB of INL, and no row would see it.
     - medium
     - An own row takes the endpoint INL of the nominal array's 255 unit currents in code order, extracted with resistance, at every corner, at most 0.02 LSB. The README says which part of the linearity each row covers.
     - ``systematic_inl`` and ``supply_ratio`` in ``signoff/unit_array.toml``, ``tests/supply.test`` (planted linear and quadratic gradients)
   * - R23
     - The wire estimates leave out the drain routes and the drawn row width. The drains ``d0`` to ``d254`` carry no load between the array's pins and the cells, the ``cell`` bench has none on ``d``, and ``model_row.sp`` keeps 15 fF against 6 to 67 fF extracted before any route. The rows were taken as 130 µm wide against 206 µm drawn, so each output bus carries about 311 fF, not 200 fF.
     - medium
     - The top level puts a route of 2.3 to 32.3 fF on every ``dk`` (0.1 fF/µm over the drop to the cell's row at an estimated 20 µm a row, and one column jog), on top of the array's own extracted wire. The output bus is 311 fF a side and each row clock 76 fF, for rows of 206 µm. The ``cell`` bench puts 99 fF on each drain (the heaviest array wire and the longest route) and the model's row deck 54 fF (the mean of both) with the 311 fF bus.
     - ``step`` and ``glitch`` benches, whose settling, kick and carry rows then see the drain loads and the heavier bus, and the ``cell`` bench, whose retiming rows see a loaded drain. The model's τ follows through the row deck.
   * - R24
     - The ``cell`` bench loads its outputs with ideal 713 Ω resistors, while the kit's rsil gives 645 Ω at ss_cold and 1010 Ω at ss_hot.
     - low
     - The ``cell`` bench was given the ``load`` block, but there the kit's rsil made every time point take about 37 Newton iterations instead of 2.3, twelve times the run, while the watched delays, writes and pulse margin moved by less than 0.5 % at tt. The bench keeps its resistors. Open.
     - ``cell_load`` in ``signoff/pending``, with the trial in ``doc/failures.md``
   * - R25
     - The power row leaves out the decoder. Its XSPICE bridges draw from ideal levels, so ``sine.power_mw`` holds avdd and the cells' dvdd only.
     - low
     - The ``flow`` bench runs one period of the sine's codes through the routed netlist in Icarus, with zero-delay cell models, and OpenSTA reads that activity with the typical library and the routed parasitics: 24.5 µW. The datasheet adds it to the sine's figure, each with its source.
     - ``flow`` bench, which adds the decoder's power as a figure, and the datasheet
   * - R26
     - The main job was hard to run for a new user. ``make sine`` printed nothing for its 35 CPU-minutes, and an interrupt left ngspice running. Every local target failed after an edit of a generator, because ``make netlists`` ended in ``git diff --exit-code``. The set-up command had no name, and the README's set-up section came last.
     - medium
     - ``make sine`` prints the simulated cycles once a minute (``tools/progress.tcl``), and an interrupt reaches signoff, which ends its simulations. ``make netlists`` only writes the netlists again, and the check of the committed copies is ``make generated``, which ``make test`` runs only when ``CI=true``. The README opens with set-up and use, naming ``bash .ci/run`` and ``make test``.
     - ``make sine``, ``make generated`` in CI only, the README's Setup and use section
   * - R27
     - CI took 75 to 94 minutes on 8 cores and 333 to 424 CPU-minutes, close to the landing limit. ``crossings`` ran first and held CI for about 24 minutes on one whole-macro ``step``, the staircases of about 43 minutes each were the critical path, and the planted faults added 869 s after them.
     - high
     - The configurations run side by side, each on its own share of the cores. The staircase and the sine each run as two segments. The macro decks hold the row clocks high through the operating point instead of setting every latch. The ``cell`` bench's mismatch samples run two captures, and the seven-unit bias fault fails ``unit_current`` on an operating point instead of rerunning ``step``. CI must stay within 40 minutes on 8 cores with no more CPU than before (see R31).
     - per-bench cost table in the README, CI's wall time and CPU-minutes
   * - R28
     - A full-scale row on the array extracted with resistance could not catch the drop. Against ±4 % it first fails at 9.6 mV (ss_cold) to 12.4 mV (ss_hot) of drop. Magic extracts with typical metal at 27 C, while the kit's metal rises 1.275 times at 105 C and about 1.56 times with slow metal, so 9.5 mV extracted is 14 to 15 mV in silicon, -4.7 % of full scale, while the macro's ``full_scale`` reads +0.04 %. Extra pins of one net also merge into one point in the extraction.
     - high
     - A replica unit with its source at the avdd pin sits on ``vbp`` and ``vcp`` in the same operating point, and the mean unit current over the replica's is at least -0.25 %, which is 0.64 mV extracted. The feeds and the ring are drawn inside the array, so the extraction sees the chip's feed.
     - ``supply_ratio`` and ``systematic_inl`` in ``signoff/unit_array.toml``, ``tests/supply.test``
   * - R29
     - A planted fault in a leaf stops reaching simulation once the leaf is drawn. ``bias_seven_units`` removes a device from ``spice/bias.spice``, but with a layout key every bench simulates the bias's extraction, which still holds eight units.
     - high
     - The bias's unit count moves into a file read by both its netlist and its layout, and the fault patches it with a build step that draws the bias again. Every fault in a drawn leaf works the same way.
     - fault ``bias_seven_units`` in ``signoff/bias.toml``: the count lives in ``spice/unit_sizes.tcl``, which ``spice/bias.tcl`` and ``layout/bias.tcl`` read, the build step draws the bias again, and the fault fails ``reference_current`` at every corner on the extraction; ``unit_source_default_size`` remakes every netlist and layout, because the bias's reference takes the unit's sizes from the same file. The other faults sit in the decoder and in the array's layout script. Covered for the four drawn leaves (CI run of fe9e4e5).
   * - R30
     - ``signoff/crossings.toml`` lists every leaf but holds a layout key for ``unit_array`` alone, so the rows of least margin (pulse margin 1.97, and 1.90 under mismatch, retiming 2.39 ns) would stay on schematics while the four corners, with more margin, see the drawn leaves.
     - medium
     - Every configuration that lists a leaf gets its layout key in the same change that draws it.
     - ``signoff/surestair.toml``, ``signoff/crossings.toml`` and ``signoff/unit_array.toml`` hold the layout key of the array, the load, the bias and the clock driver, so the crossing rows simulate the drawn clock driver. The CI run of fe9e4e5 ran every configuration on the drawn cell as well (retiming 2.15 ns at ss_hot_fastpass, pulse margin 3.49 over 40 mismatch samples), but took 43 minutes, so the macro benches take the cell's schematic again until its cost is cut. Open for the cell and the switch rail (``signoff/pending``).
   * - R31
     - The remedies listed could not meet the CPU budget. The macro work alone is about 407 cycles and 15 operating points, 276 to 293 CPU-minutes at 37 to 40 s a cycle, and 150 CPU-minutes would need about 14 s a cycle. Each segment adds about 184 s, so a 15-minute cap would need six segments a record and 77 more CPU-minutes, and three configurations at once would give 24 runs on 8 cores with wall-clock time-outs.
     - high
     - The landing is guarded by wall time: within 40 minutes on 8 cores with ``-j`` shares, and no more CPU than before. Segments are sized from the slower measured run, and a cost table shows every bench. The 16 s cycle stays a goal that only fewer time points a cycle can reach. The staircase, the sine and the ``modes`` bench, which judge settled levels and mean currents, now take a looser time step (a charge tolerance of 0.1 pC, trtol 7 for the staircase and sine, and steps of up to 10 ns between edges), and their cycle costs 16 to 18 s. CI took 32 min 14 s and 232 CPU-minutes at 867595c, against 65 min 34 s and 479 CPU-minutes with the switch rail before that change.
     - per-bench cost table in the README, CI's wall time and CPU-minutes
   * - R32
     - The planned row on the difference of the two load resistors could not fail. rsil has no gradient term and both sides extract alike, while each extra segment end adds about 2.25 Ω at 2 µm, so eight segments add 31.5 Ω (4.4 %) that a difference does not see.
     - low
     - Each side is held against 713 Ω within 0.5 % at tt, and the two sides within 0.1 % of each other.
     - ``side_p``, ``side_n`` and ``side_difference`` in ``signoff/load.toml``, on the drawn load of eight segments a side (712.99 Ω each side and no difference at tt, CI run of fe9e4e5)
   * - R33
     - In the assembled macro the drain routes cross the row clocks about 1,900 times, and about 1.4 aF at each crossing would kick the output by 0.5 LSB at code 0.
     - medium
     - The drain routes are shielded from the row clocks, and one column's route is extracted early in the assembly.
     - the ``kick`` row on the assembled macro. Open until the assembly.
   * - R34
     - The full-scale step starts the wrong way. At the 0 to 255 capture at tt the differential output swings about 80 LSB negative for under 1 ns and avdd draws a peak of about 62.6 mA, because 255 switch gates fall fast and couple through their overlap capacitance. The 255 to 0 step overshoots about 80 LSB above full scale. Settling still meets its row, but no figure records the swing that the next stage and the supply network see.
     - medium
     - The ``step`` bench prints the pre-shoot, the peak avdd and dvdd currents and the avdd charge at every corner, and the datasheet gives the decoupling that they need. A slower falling gate edge (switch-driver pull-down halved) cut the avdd peak at tt from 58.2 to 47.4 mA but the pre-shoot only from 79.9 to 79.0 LSB, so it was not kept. A smaller gate swing is not tried yet.
     - ``step`` bench, which adds the pre-shoot and the peak supply currents as figures, and the datasheet
   * - R35
     - At avdd 3.63 V the latch, the switch drivers and the switch gates of every cell and of the replica, and the bias's level shifter, pd inverter, pull-ups and cut switches, swing from vss to avdd, so their gate oxide sees 3.63 V against the kit's 3.3 V. The first ``oxide`` run read 4.22 V at ff_hot and 4.25 V at ss_cold_apart. With the fixes it reads 2.96 V at ff_hot and at most 3.18 V at the crossings (CI runs of a930820 and 867595c).
     - high
     - The latches and switch drivers of the cells and the replica run from a switch rail ``vsw`` of 2.06 to 2.57 V, made from avdd by ``switch_rail`` (a PMOS pass device in a loop, MIM decoupling, off in pd). The bias's level shifter is cascoded, its pull-ups are driven low only to a clamp level below avdd, and its cut switches sit at the copies' sources and swing to dvdd only, and followers hold its latch nodes above a floor.
     - ``oxide_stress_v`` (ff_hot) and ``oxide_stress_v_crossing`` (the five crossings with avdd at 3.63 V) on the ``oxide`` bench; the rail's rows on the ``step`` and ``switch_rail`` benches
   * - R36
     - The replica never ended the capture pulse, because it was built as a cell and finished inside the RC delay at every corner and crossing.
     - high
     - The replica's falling node carries a 38 fF MIM and a done inverter on ``vsw``, so its write takes 1.36 to 2.43 times as long as a cell's over the corners and crossings (CI run of 867595c). It ends every pulse at ss_hot_fastpass, in every mismatch sample, and the RC ends it where the write is fast.
     - ``replica_ended`` of the ``cell`` bench at every corner and crossing; ``pulse_margin`` and ``pulse_margin_mismatch``
   * - R37
     - The clock driver ran on in pd, and dvdd drew 3.85 to 6.49 µA.
     - medium
     - The delay line's input is NAND(clk, not pd), and the row drivers' PMOS are 7/0.15 µm against leakage. dvdd in pd reads at most 0.778 µA (CI run of 867595c). The decoder's own clocked power in pd comes from the flow.
     - ``pd_dvdd``, ``pd_avdd`` and ``pd_pulses`` on the ``modes`` bench at the four corners, ``capture_pulse_longest`` at ss_hot, ``pd_power_uw`` of the ``flow`` bench
   * - R38
     - Drawing the cell would leave the crossings no margin (retiming 2.39 ns and a worst-sample pulse margin of 1.90 at ss_hot_fastpass).
     - medium
     - The rail of R35 rather than longer devices. On ``vsw`` the write is shorter, and the latch pull-ups were shortened to 0.3/1.5 µm for the lower overdrive.
     - ``retiming_*_crossing``, ``pulse_margin_crossing`` and ``pulse_margin_mismatch`` (2.04 ns at ss_hot_fastpass and a worst-sample margin of 3.01 at ss_cold_fastpass on the schematic, CI run of 867595c; 2.15 ns and 3.49 on the drawn cell and clock driver, CI run of fe9e4e5, whose latch nodes carry 2.8 fF of wire)
   * - R39
     - The bias's own mismatch moved every unit together by up to -2.27 % (ss_cold, sample 2), and no row saw it.
     - medium
     - The NMOS input diode and its copies are 32/16 µm at a low gm/Id, with a source switch in the diode to match the copies' cut switches. The 32 samples read -0.36 to +0.80 % (CI run of 867595c).
     - ``unit_current_mismatch`` on the ``mismatch`` bench, 8 samples at each corner, every sample within ±1 %
   * - R40
     - An interrupt to ``make sine`` reached signoff but not the deck runner or ngspice, which signoff starts in a process group of its own.
     - medium
     - ``make sine`` and ``make step`` run signoff in the background and end every process below it on an interrupt (``tools/stop.tcl``).
     - ``tests/stop.test`` and a recorded interrupt of ``make step`` (README)

A further finding changed the plan without being a fault of it. A slip outside the array cannot move the model's INL or DNL, so the model's planted fault sits in ``unit_array``, where cheap operating points catch it.
