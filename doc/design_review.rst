=============================
ermsha plan review and cases
=============================

1 Review of the plan
====================

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it and reported only faults that they could
show. The table below keeps each fault, its severity, the fix now in the
design and the bench or run that covers it. Figures are schematic. Row
figures are from ``signoff run signoff/ermsha.toml``, at tt unless a corner is
named, and block figures from the block bench that the entry names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise with a noise factor near 3 and bcs capacitors at ff, 85 C came
       to 185 uV against 180 uV with the first capacitor sizes.
     - Serious
     - Cs = 1.8 pF (Cu = 0.45 pF) and nf = 3 in the budget. The first cut
       missed the row, and the redesign (doc/attempts/noise.md) took Cu to
       0.6 pF, scaled the first stage and Cc with each other and widened the
       pair.
     - noise row at every corner at 85 C, printing track_uv, amplify_uv and
       ktc_node_uv. Met: 169.4 uV at ff_cold and 158.8 uV at tt on the
       extracted leaves (`bash .ci/run`).
   * - R2
     - The summing node dips when pha rises, because S2 empties the top
       plate faster than the opamp follows. With vx at 0.22 V sp reached
       -40 to -65 mV.
     - Serious
     - vx = 0.217 vdd (0.233 to 0.283 V, doc/notes/vx-follows-supply.md),
       S2 split into a weak device on pha and a strong one on pha_late
       (4.2 ns later at tt in benches/blocks/phases.sp), hold
       rising before pha.
     - rail_excursion row at every corner, scanning sp, sn, both top plates,
       both R1-R2 joints, the outputs, vx and the load's far plates: 20.9 mV
       at ff_cold, 1.2 mV at ss_cold. The rail scan at ff, -20 C and 1.08 V,
       where vx is at its lowest (233 mV), gives 6.4 mV at a top plate, with
       both summing nodes 39.5 mV or more above vss (doc/crossings.md).
   * - R3
     - Offsets reach the output with weight 1/betar, and the frozen reset
       noise with weight abs(Csum/(Cf - Cx) - 1/betar)/2. betar = 0.4 put the
       offset at the limit, betar = 0.8 the noise above it.
     - Serious
     - betar = 0.45 from the width ratio of Sr and Sa, and an opamp pair
       sized for 9 mV of 3 sigma between the two opamps.
     - pm bench prints betar (0.447 at tt). offset row, 30 fixed-seed
       samples: 4.5 mV at 3 sigma (`bash .ci/run`).
   * - R4
     - A near-minimum S1 of 4 to 5 kohm at ss_hot leaks about 1 % of the
       input and gives a gain of 1.977.
     - Serious
     - S1 and S2b of w=10u l=0.13u (91 ohm at ss_hot from
       benches/blocks/switches.sp), R1 = R2 = 2.5 kohm.
     - function row at every corner, with the top-plate leakage printed by
       the function bench: 0.084 % at ss_hot, gain 1.9986 (`bash .ci/run`).
   * - R5
     - With both load switches on hold, the far plate of the next stage
       floats when hold falls and follows the output to -0.34 V.
     - Serious
     - The second load switch runs on holdb, which ermsha brings out, so the
       far plate sits at 0.26 V in both phases.
     - rail_excursion row (the far plates farp and farn are scanned), pm_reset
       with the load in place.
   * - R6
     - In amplify the summing nodes have no DC path, so .op can settle an
       output at a rail and still converge.
     - Serious
     - The .ac and .noise decks give each summing node a DC path through
       1 GH and a 0.40 V shift, and fail when an output's operating point
       lies outside 0.43 to 0.88 V.
     - pm and noise benches print outp_op and outn_op (0.662 V at tt).
   * - R7
     - With vx in its tolerance the outputs span 0.42 to 0.88 V at 1.08 V,
       wider than the range over which the gain was required.
     - Minor
     - 75 dB over 0.43 to 0.88 V required of the opamp, revised to 70 dB
       in the plan after the first cut.
     - benches/blocks/opamp_ol.sp, run outside sign-off at the four corners:
       74.5 dB at ss_hot and 0.88 V after the noise redesign, and 74.1 dB
       at the ff_hot_low crossing (doc/notes/opamp-gain-headroom.md). The
       sfdr row judges its effect.
   * - R8
     - The settling time constant carried a stray 2 pi.
     - Minor
     - tau = Cc/(beta gm1).
     - settling row at every corner.
   * - R9
     - At -20 C the wcs rhigh sheet rises, and the track time constant with
       it.
     - Minor
     - R1 = R2 = 2.5 kohm, 14.7 ns at ss_cold, 12 time constants in track.
     - settling row, whose reference stretches both phases 20 times.
   * - R10
     - Whole-circuit runs at four corners could exceed the time of CI.
     - Minor
     - Each bench simulates only the samples that its row needs, and the
       long decks use a 4 ns step limit where 0.4 mV is not at stake.
     - CPU time of the whole sign-off and of each bench, recorded in the
       README and charged against 3 CPU-hours in doc/notes/cpu-budget.md.

2 Second review of the plan
===========================

Two more cases were found by reading the plan. Each was checked against the
design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - When phr falls, Sr and Sa freeze kT/C of the whole summing node,
       kT(Cs + Cf + Cx + Cp), not kT/Cs. At ff, 85 C with bcs capacitors the
       missing part is 82 uV, and a budget of kT/Cs would let a circuit at
       179 uV pass with about 197 uV.
     - Serious
     - The noise bench does not add a kT/Cs term. Its track term is the
       .noise of the charge on each summing node, Csum v(s) - Cs v(tp) -
       Cf v(out) - Cx v(out'), over Cs, which holds the switches' noise on
       every capacitor of the node.
     - noise row, and the project's own row noise_node_ktc, which requires
       the track term to be at least ktc_node_uv, the kT/C of the whole node
       with nominal capacitors (92 uV at 85 C with Cu = 0.6 pF). At tt the
       track term is 101.3 uV, a ratio of 1.098 (`bash .ci/run`).
   * - S2
     - The rows hold on the extracted core, but every bench simulates the
       schematic. 10 fF of extra coupling from each output to the other
       side's summing node moves Cf - Cx from 0.90 to 0.89 pF and the gain
       to 2.022.
     - Serious
     - A second configuration of kind analog for ermsha_amp, whose
       whole-circuit benches use the extracted core with its wiring
       capacitance and hold the same function and specification rows.
     - signoff/ermsha_amp.toml, of kind analog, holds function_core and
       the project's row settling_core on the extraction of the whole drawn
       core at every corner, and signoff/ermsha.toml simulates every row on
       the extractions of the two leaves.

3 Review of the revised plan
============================

The revised plan (noise redesign, the core drawn as two leaves and their
assembly, the model's comparison, the planted faults and the CPU time) was
reviewed with the first cut's netlists, benches and results. The table below
keeps each fault, its severity, the fix now in the design and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The transistors are silent in transient. A model that adds the 180 uV
       of the noise row to a 64-sample record puts its largest noise bin near
       67 dBc, about 25 dB from the transistors, so the model's SFDR would
       hang on its seed and never agree.
     - Serious
     - The model's noise can be switched off, and every SFDR comparison runs
       without it. The SNDR records run with it.
     - The model bench (model_sfdr) and the sfdr bench (model_agreement)
       both print model_noise = 0 beside their figures, at every corner of
       `signoff run signoff/ermsha.toml`. `make model-sndr` runs the long
       record with the noise on.
   * - D2
     - A slip that the model follows moves the model and the transistors
       alike, so model_agreement cannot see it. S1 at a tenth of its width
       leaks 0.82 % at ss_hot and leaves the gain at 1.985.
     - Serious
     - The model bench prints the block parameters that it takes, rows of
       the project's own bound them (opamp DC gain of at least 70 dB,
       leakage of at most 0.3 % at ss_hot), and the model's fault is aimed
       at one of them.
     - The rows model_opamp_gain and model_leakage of signoff/ermsha.toml at
       every corner, and the fault tests/faults/tr_s1_tenth_width.patch,
       which the leakage row catches (0.65 % at ss_hot,
       `signoff sim signoff/ermsha.toml model --corner ss_hot` on a patched
       copy).
   * - D3
     - A second 64-sample transistor record for the model, the faults'
       reruns and the extracted core would bring the sign-off near 8.7
       CPU-hours.
     - Serious
     - The model's comparison runs on the sfdr bench's own record. The long
       decks have explicit step limits, each checked at tt against its
       figure. The extractions of the drawn cells are simulated with their
       parallel fingers merged into one device each (make extract), which
       brought the extracted function run from 448 s to 148 s at tt.
     - The CPU time of `bash .ci/run`, recorded in the README. The sfdr
       bench runs its transistor record once and then the model's block
       decks (about 40 s a corner), and the model fault reruns only the
       block decks.
   * - D4
     - In the models configuration the assembly is simulated from its
       schematic, so any route between the array and the opamps would carry
       no capacitance in any row.
     - Serious
     - The assembly is made by abutment, so the leaf extractions hold nearly
       all of its wiring. Its own wiring capacitance is printed in the
       datasheet, and signoff/ermsha_amp.toml runs the function and settle
       benches on the extraction of the whole core.
     - function_core and the project's row settling_core in
       signoff/ermsha_amp.toml, at every corner.
   * - D5
     - Sinks at 1.3 times the pair current leave each NMOS cascode 21 uA,
       whose 1/gm then exceeds the impedance of Cc at 30 MHz and lets more
       folding-node noise reach the output. A driven inverter output would
       carry 0.24 to 2 mA over the corners.
     - Serious
     - Each NMOS cascode keeps 74 uA at tt (doc/attempts/noise.md, attempt
       6 shows the trap). The output stage stays a PMOS current source, and
       the lower non-dominant pole was judged against pm_reset.
     - noise, power and pm_reset rows, and the supply current of
       benches/blocks/opamp_ol.sp at every corner (652 to 712 uA per opamp).
   * - D6
     - With 4, 3 and 1 units per side, Cf and Cx cannot share the centroid of
       an even array.
     - Minor
     - Cs of both sides is placed in common centroid, and Cf and Cx of the
       two sides are mirrored about the array's axis, in a 6 x 6 array with
       a ring of dummy units.
     - layout/README.md, the layout plot and Section 4 of the datasheet.

4 Review of the plan beyond the specification
=============================================

The plan for the work beyond the specification (the model's agreement, the
modes and the whole IP drawn) was reviewed with the netlists, benches and
results of the drawn core. Every fix below is in the plan. The cover of E2
exists. The benches, rows and layouts that cover the others do not exist
yet, so each of those entries names the work that will build it, and the
figures are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In standby the vx follower is off, and vx falls to 0 V within about
       20 ns. The opamps' bias gates (about 7 pF on each ib node) take some
       0.4 us at 10 uA to recover. If amplify starts on the first clock edge
       after en rises, the top plates fall onto opamps that cannot hold their
       summing nodes, and at ss_cold with a full-scale input sp reaches about
       -0.3 V. The count that holds valid low hides the output but not the
       excursion. The bias current removed with en high, or switched on
       after en, does the same.
     - Serious
     - en is synchronised and holds track for a warm-up count sized from the
       restart of the bias and vx measured at ss_cold, with margin. A
       bias-present detector in ermsha_bias forces track and clears valid
       while the bias current is absent. The rate is changed only with en
       low.
     - For the modes' work: the standby bench, which raises en at several
       offsets before a clock edge, switches the bias current on late and
       removes it with en high, and checks the rail scan and the first valid
       sample at every corner.
   * - E2
     - The last sign-off used about 10,000 of its 10,800 CPU-seconds.
       Records at reltol=1e-6, block decks at 1e-6 in the model, sfdr and
       fault runs, a half-rate record of twice the simulated time and the
       whole IP's rows on its extraction would bring it to some 5.5 to 7
       CPU-hours.
     - Serious
     - The global 10 fF node shunt is removed, and any help that the
       sequencer needs stays in its own cells. A digital sequencer made from
       the RTL replaces the transistor one only once its hold edges are
       within 0.1 ps of the clock's multiple and its sfdr figure is within
       0.5 dB at tt and ss_hot, because the bridge from the analog clock
       moved edges by 150 ps in XSPICE copies. Every new row is charged at
       its measured cost before it is built, the converged tolerance is used
       only where a record sits at the solver's floor, the block levels run
       in one stepping transient, the half-rate rows run at their binding
       corner and the whole IP's settle row replaces settling_core. What
       still does not fit becomes a make target that the datasheet names.
     - The CPU table in doc/notes/cpu-budget.md and the README's run-time
       table, within 3 CPU-hours.
   * - E3
     - At ff_cold the ibias pin sits at 0.755 V with 10 uA. Half the current
       lowers the input diode's Vsg by 50 to 75 mV and puts the pin near
       0.80 to 0.83 V, above the 0.8 V that the port allows.
     - Serious
     - The pin keeps its 10 uA in both modes. The input half halves the
       currents inside ermsha_bias by switching mirror legs, with the
       switches at the supply rail.
     - For the modes' work: benches/blocks/bias.sp, which checks the pin in
       both modes at every corner and crossing.
   * - E4
     - The sfdr and function decks probe mid, tp, tn, sp, sn and vx inside
       the blocks. On the extraction of the whole IP only the nets labelled
       in its top cell can be probed.
     - Minor
     - Those nets are labelled in the top cell ermsha.
     - For the whole-IP layout: function_top and the whole IP's settle row,
       which fail when a probe is missing.
   * - E5
     - With clk running in standby, the sequencer's clock tree draws about
       0.5 uA at 1.32 V, half of the 1 uA standby budget.
     - Minor
     - The sequencer gates its own clock while en is low.
     - For the modes' work: the standby current row, taken from a
       transient.
   * - E6
     - The vx divider of 94 and 26 kohm (66.2 and 18.2 um of rhigh) has no
       common segment, so it cannot be drawn in common centroid.
     - Minor
     - An integer ratio of equal segments, such as 18 to 5 (0.2174 vdd),
       with the shift of vx stated.
     - For the whole-IP layout: LVS, which merges the series segments, and
       benches/blocks/bias.sp.

5 Review of the CPU plan and the model's sampled slope
=======================================================

The changes that run the model once per corner in the sfdr bench, run the
sequencer as exact logic in the whole-circuit decks, run the record at its
converged tolerance and add the sampled slope to the model were reviewed with
the landed netlists, benches and notes. The table below keeps each finding
and the run or test that covers it. Figures are from the runs that the
entries name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The settle deck runs its fast transient, then ``alterparam``,
       ``reset`` and a second run in the same ngspice process. A sequencer
       run by d_cosim in Icarus cannot be loaded twice in one process, so
       the slow reference run would abort or run on stale state.
     - Serious
     - The logic form is native XSPICE primitives (d_dff, d_and and the
       like, with adc_bridge and dac_bridge), generated by ermsha/digital.py
       from the Yosys netlist and the kit's Liberty functions. It holds no
       state outside the circuit, and d_cosim is not used.
     - The settle row at every corner with the logic form, whose slow run
       shows its hold falls at the 4 us spacing
       (doc/notes/sequencer-as-logic.md, Section 2).
   * - F2
     - Once the whole-circuit decks run the logic form, only the power deck
       runs the gate netlist that the flow and the whole IP use, and a dead
       netlist (the amp flip-flop's reset tied low) would still meet the
       power row. It draws 1.768 mW against 1.759 mW.
     - Serious
     - benches/blocks/seq.sp is the sign-off bench ``seq`` at every corner,
       with the row seq_bench on its failure count. The power deck counts
       the hold falls of its averaging window, with the row
       power_hold_falls (exactly 4).
     - seq_bench and power_hold_falls, and the planted fault
       tests/faults/seq_amp_reset_low.patch, which ties the amp flip-flop's
       reset to vss in the gate-netlist converter. It fails seq_bench with
       16 failures at every corner, and power_hold_falls with 0.
   * - F3
     - The tt record at reltol=1e-6 costs 2.2 to 2.5 times the record at
       1e-5, and with the block decks after it in one process a machine 1.3
       times slower than the last CI would run past the record's 3,000 s
       time-out and leave sfdr, rail_excursion and both model rows
       unmeasured at tt.
     - Serious
     - The record runs in its own ngspice process, with the block decks in
       a second process beside it. The record's time-out is 5,400 s and the
       bench's 100 minutes. The record at 1e-6 with the logic form took 654
       to 683 s in the last CI, about 1,400 s at the speed of the slowest CI
       seen, so both limits hold on a machine twice as slow as that.
     - The README's run-time table, which gives the record's CPU and wall
       time beside the CI's.
   * - F4
     - The record's 64 points lie on L^2/A^2 + S^2/Smax^2 = 1. Ramps at one
       slope size put every point where S^3 = Smax^2 S, so a cubic slope
       term is fitted as part of the linear one. On the record's path S L^2
       is also a sum of S and S^3, so no set of points on that path can
       separate all three.
     - Serious
     - The stepping transient runs eleven consecutive samples of the
       record's own sine after its seven DC levels. The fit takes S, S^3 and
       L S^2 with the curvature and the even terms beside them, and leaves S
       L^2 out, folded into S and S^3. Ramps at single slope sizes are
       refused. At ss_hot the fitted terms give -1.49 and +2.94 uV of third
       harmonic in sine and cosine phase against the record's shortfall of
       -1.73 and +3.46 uV beyond the static transfer.
     - doc/attempts/model_agreement.md, attempts 13 to 15 at every corner,
       and the tests of the fit in tests/test_model.py.
   * - F5
     - The levers do not halve the CPU on their own. The logic form saves
       about half of every whole-circuit deck, the model once per corner
       about 1,150 s of the last CI, and the record at 1e-6 and the longer
       stepping transient add some 1,550 s, while the whole IP's rows and
       the standby deck still have to come.
     - Serious
     - doc/notes/cpu-budget.md is measured again at one machine speed with
       each lever side by side, and charges the modes' and the whole IP's
       rows at their measured cost. The model bench keeps only its DC
       decks, and ``make model-params`` runs the full set of block decks
       through a configuration under build/ for ``make model-sfdr``,
       ``make model-sndr`` and ``make plots``.
     - doc/notes/cpu-budget.md and the README's run-time table.

6 Review of the datasheet's margins
===================================

The datasheet's figures were read against the benches that make them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - pm read one voltage injection at the gates, 8 to 10 deg high in
       amplify. The rail scan missed the phase lines.
     - Minor
     - Double injection at the outputs (Middlebrook). Phase lines scanned.
     - pm and rail_excursion rows.
   * - G2
     - Phase drivers sized for budget loads up to 3.4 times their lines. At
       ss, 1.08 V, -20 C with bcs passives pha_late rose 51.6 mV above vdd.
     - Minor
     - Each driver sized for its own line.
     - rail_excursion_ss_cold_bcs row.
   * - G3
     - hold and holdb were outside the rail scan. With bare next-stage
       switch gates holdb rose 81 mV above vdd at ss_cold.
     - Minor
     - Both scanned. At least 20 fF per line stated, and carried by the
       harness.
     - rail rows.
