Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and ran no simulation. A second reading of the plan against the specification's ranges added case C1. Every finding below was accepted and changed the plan. Findings R10 to R13 and R15 came from a later review of the first transistor cut. No limit was eased.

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
     - The generated top level sets every latch to code 0 with ``.ic``, because a ``.nodeset`` is dropped when the operating point falls back to gmin stepping. Figures start after two lead-in cycles.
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
     - Profile first. Each ``.ic`` line costs operating-point time in proportion to the circuit's size, so the top level sets one node a latch. The macro decks keep trtol at 2 against the 1 that the decoder's XSPICE devices would force. The ``glitch`` schedule has four one-LSB steps instead of eight. The cycle target of 16 s is not met, because the switch drivers of R10 raised the cost of every iteration.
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

A further finding changed the plan without being a fault of it. A slip outside the array cannot move the model's INL or DNL, so the model's planted fault sits in ``unit_array``, where cheap operating points catch it.
