# Timestep stops in the sequencer cells

## 1 Failure

With the step limit of the sfdr bench raised from 0.2 ns to 1 ns (`.tran 1n 26950n`), the tt run stopped at 0.900194 us with "Timestep too small ... trouble with node xdut.xseq._00_". The stop came 0.19 ns into a rising clock edge, with clk at 0.46 V, amp still high and _00_ (the D input of the amp flip-flop) at 0 V. The step had been cut by factors of eight down to 1.25e-21 s, below the floor that ngspice sets at 1e-11 of the step limit.

The runs in this note were made on copies of the decks that `signoff sim signoff/ermsha.toml BENCH --corner tt` wrote, run with `ngspice -b` with only the named line changed, on the netlist of that run. Corner runs change only the header lines that signoff writes for the corner.

## 2 Cause

The Newton iteration at _00_ failed at every step from about 10 ps down to 1e-20 s. Raising the iteration limit itl4 from 10 to 40 or 100 gave the same stop at the same time, so the iteration budget is not the cause. Every device in the kit's cell netlists carries its junction areas (ad, as, pd, ps), and an AC probe of the kit's sg13g2_inv_1 output loaded by the D input of sg13g2_dfrbpq_1 gives 2.9 to 3.1 fF at 1 GHz and tt over the four states of clk and amp, so the node is not without capacitance. The cell netlists lack only the wire capacitance.

Every stop seen was at _00_ within the first 0.25 ns of a clock edge, except one at the release of reset. In the two that were probed, the flip-flop's own clock inverter had not yet switched. The table below lists the stops.

| Run | Limit | Stop | Edge | _00_ |
|---|---|---|---|---|
| sfdr, tt, output step 1 ns | 1 ns | 0.900 us | rising | 0 V |
| sfdr, tt, output step 0.3 ns | 1 ns | 1.700 us | rising | 0 V |
| offset sample 1 at ff_cold, with wire loads | 2 ns | 0.600 us | falling | 1.32 V |
| function at ff_cold, with wire loads | 1 ns | 0.500 us | rising | 0 V |
| offset sample 2 at tt, with wire loads | 1 ns | 1.300 us | rising | 0 V |
| function at ff_cold, clock through 1 kohm | 1 ns | 1.100 us | rising | 1.32 V |
| function at ff_cold, output step 0.87 ns | 1 ns | 0.2505 us | reset release | 1.32 V |

At each clock-edge stop the input stage of the amp flip-flop has one transistor on with its gate at _00_ and a drain-source voltage of zero (XP1 with _00_ low, XN0 with _00_ high). The clock edge couples through the transfer gates into its drain (Db), which swung from -32 uV to +29 uV across the last accepted steps at ff_cold, so the transistor's source and drain changed places. The stop is consistent with a charge of the transistor model that is continuous but not smooth where its source and drain exchange. Near such a point the charge term at the gate node does not shrink with the step, so Newton does not converge at any step. This was not proven inside the model.

The stop is a rare event at such an edge. Small changes move a run past it: 0.2 fF added at _00_, a 0.2 ns output step instead of 1 ns, reltol 1e-3, vntol 1e-7, vntol 1e-5 or the KLU solver each let one stopped run finish. Its rate, not a single run, is what a remedy changes. The table below counts stops over a set of otherwise equal runs that differ only in the output step, which gives each run its own sequence of steps through the clock edges.

| Runs | Limit | Output steps | Stopped |
|---|---|---|---|
| sfdr, tt, first 3 us, without wire loads | 1 ns | 0.3 to 1.0 ns, 8 runs | 2 |
| the same with wire loads | 1 ns | 0.3 to 1.0 ns, 8 runs | 0 |
| offset sample 1, ff_cold, with wire loads | 2 ns | 0.5 to 2 ns, 6 runs | 1 |
| the same with 5 fF at _00_ | 2 ns | 0.5 to 2 ns, 6 runs | 0 |
| offset sample 1, ff_cold, with wire loads | 1 ns | 0.5 to 1 ns, 6 runs | 0 |
| offset sample 1, ff_cold, with wire loads | 0.2 ns | 0.15 to 0.2 ns, 6 runs | 0 |
| function, ff_cold, 1.5 us, with wire loads | 1 ns | 0.5 to 1 ns, 6 runs | 1 (0.500 us, rising edge) |
| the same with the clock through 1 kohm | 1 ns | 0.5 to 1 ns, 6 runs | 1 (1.100 us, rising edge) |
| function, ff_cold, 1.5 us, with wire loads | 1 ns | 0.43 to 0.97 ns, 12 runs | 1 (0.2505 us, reset release) |
| the same with 5 fF at _00_ | 1 ns | 0.43 to 0.97 ns, 12 runs | 0 |
| the same with the KLU solver | 1 ns | 0.43 to 0.97 ns, 12 runs | 2 (0.2505 us, 1.300 us) |
| offset sample 2, tt, with wire loads | 1 ns | 0.45 to 0.95 ns, 6 runs | 1 (1.300 us, rising edge) |

With 5 fF at _00_ none of 18 runs stopped, against 2 of the same 18 without it. That is too few runs to prove a remedy, and 5 fF is several times any wire estimate for that net.

## 3 Wire loads

ermsha/gates.py writes an estimated wire load onto every signal net of build/seq/ermsha_seq.sp, as a kit cparasitic to vss, so it follows the capacitor corner. The lengths come from the wire-load model 0_1k of the kit's Liberty files, which the library's own area selection gives to a block under 635 um2, at 0.1 fF/um. The fanout is the number of pins on a net less its driver, with a port counted as one pin. `python3 -m ermsha.gates --no-wire-load` leaves them out. The sequencer's nets get the loads below.

| Net | Fanout | Load |
|---|---|---|
| _00_, _01_, _02_, _03_, _06_ | 1 | 0.643 fF |
| _05_, count_1 | 2 | 1.446 fF |
| _04_, amp, valid, count_0 | 3 | 2.250 fF |
| clk, rst_n | 4 | 3.053 fF |

The wire loads are part of the schematic as the specification asks, and with them the runs at tt above stopped in none of 8 instead of 2 of 8. They do not remove the stop, as the ff_cold run above shows. They delay the sequence by about 8 ps, which moved the held samples of the sfdr record at 0.2 ns by 21.7 uV rms and its SFDR at tt from 97.9 to 98.9 dBc, and offset sample 2 by 0.014 uV.

## 4 Step limits

The step limits of the long decks were checked against their own figures at tt, on the netlist of the runs before the change (taken at the same time as the stops above) with the wire loads added. The table below gives each figure at each step limit. CPU times are user time on a shared machine running other simulations.

| Bench | Limit | Figure at tt | CPU at tt |
|---|---|---|---|
| sfdr | 0.1 ns | 93.96 dBc, rail excursion 4.278 mV | 1798 s |
| sfdr | 0.2 ns | 98.94 dBc, 4.315 mV | 1124 s |
| sfdr | 0.5 ns | 112.38 dBc, 4.317 mV | 761 s |
| sfdr | 1 ns | 112.53 dBc, 4.324 mV | 637 s |
| sfdr | 2 ns | 110.46 dBc, 4.304 mV | 562 s |
| offset, samples 1 to 3 | 0.2 ns | -1.66456, -2.98344, 1.37497 mV | about 100 s each |
| offset, samples 1 to 3 | 1 ns | -1.66461, -2.98378, 1.37468 mV | 57 to 64 s each |
| offset, samples 1 to 3 | 2 ns | -1.66433, -2.98408, 1.37391 mV | 41 to 48 s each |
| offset, samples 1 to 3 | 4 ns | -1.66385, -2.98520, 1.37100 mV | 42 to 44 s each |
| settle, fast and slow run | 0.2 ns and 4 ns | 0.2147 mV | 184 s |
| settle, fast and slow run | 0.2 ns and 40 ns | 0.2128 mV | 160 s |
| settle, fast and slow run | 1 ns and 20 ns | 0.1559 mV | 89 s |
| cm_drift | 4 ns | 0.0023 mV | 299 s |
| cm_drift | 10 ns | 0.0013 mV | 331 s |
| function | 0.2 ns | gain 1.99023, leakage 0.05042 % | 155 s |
| function | 1 ns | gain 1.99082, leakage 0.05042 % | 97 s |

The offset figures before the change and the settle figure at 0.2 ns and 4 ns are from runs without the wire loads. Offset sample 2 at 0.2 ns moved by 0.014 uV when they were added.

At a 200 ns clock the held samples move by 40 to 60 uV between 0.2 ns and 0.5 or 1 ns. This moves the differential gain of the sfdr record by 1.3e-4 and the fast run of settle by 56 uV, and the third harmonic of the record changes from -98.9 to -112.4 dBc.

Below 0.5 ns the sfdr figures move in proportion to the limit. The fundamental rises by 54 uV from 0.5 to 0.2 ns and by 21 uV from 0.2 to 0.1 ns, and the third harmonic grows from 4.5 to 8.0 uV (-98.9 to -94.0 dBc). The SFDR at 0.2 ns is therefore not converged, and a straight-line extrapolation to a zero limit gives about 91 dBc at tt, still far above the 66 dBc limit and the 74 dBc stretch. A straight-line extrapolation of the settle error from 1 and 0.2 ns puts it 0.015 mV higher at a zero limit.

A tighter trtol (1) or chgtol (1e-16 and 1e-17) at 1 ns did not bring the fast run of settle back to its 0.2 ns value, so the truncation-error control does not see this, and only the step limit does. The offset of each sample is a difference of two equal sides and moves by less than 4 uV up to 4 ns. The slow reference of settle has settled long before each of its edges, and cm_drift compares samples with each other. Over cm_drift, power and startup, most time points sit at the clock edges, so a longer limit does not pay.

The benches now use the limits below.

| Bench | Limit before | Limit now |
|---|---|---|
| sfdr | 0.2 ns | 0.2 ns |
| offset | 0.2 ns | 0.2 ns |
| settle | 0.2 ns fast, 4 ns slow | 0.2 ns fast, 40 ns slow |
| cm_drift, power, startup | 4 ns | 4 ns |
| function | 0.2 ns | 0.2 ns |

The offset figure would allow 4 ns, but the deck stopped in one of six runs at 1 ns at tt (section 2), and the 30 mismatch samples of a sign-off cannot carry that rate, so offset keeps 0.2 ns. The slow run of settle already ran at 4 ns, above the limits at which stops were seen, and the sign-off of the first cut ran it at every corner. The settle deck with the new limit ran through at tt, ss_hot and ff_cold (0.2128, 0.2705 and 0.0799 mV).

## 5 Fix

The whole-circuit sign-off of the redesigned circuit (`bash .ci/run` in a fresh clone) stopped the same way at a 0.2 ns limit, in offset sample 20 at tt, at 0.900 us with the step cut to 2.5e-22 s at _00_. This was the input condition at 0.2 ns that the first reports named, a mismatch draw of the flip-flop's own devices. Its deck was rerun by hand with `.option cshunt`, which puts a capacitor from every node to ground. With 1 fF the sample ran through and gave -1.73472 mV, and with 3 fF -1.73559 mV, so the node charge that the femtofarad adds is what Newton needs there.

benches/harness.inc then set cshunt to 1 fF for every whole-circuit deck, and the next sign-off in a fresh clone stopped the same way in the startup bench at tt, at 10.9 us. Its deck was rerun by hand. It stopped again with 1 fF and with 1 fF and gmin at 1e-10, and ran through with 3 fF (0.0042 mV) and with 10 fF (0.0001 mV). Offset sample 20 gave -1.73854 mV with 10 fF, 3.8 uV from its figure with 1 fF.

benches/harness.inc now sets cshunt to 10 fF. Every analog node of the circuit carries hundreds of femtofarads, so 10 fF is a small part of it. At tt it moved the gain from 1.9992 to 1.9993 and the settling error from 0.134 to 0.146 mV (`signoff sim signoff/ermsha.toml function settle --corner tt`). The stop is rare and random, so the runs above show that a larger node charge helps, not that the rate is zero. The shunt costs time: against the sign-off with 1 fF, the runs of the whole sign-off in a fresh clone took 12 % longer for sfdr, 20 % for offset and 41 % for cm_drift, and the whole of CI took 3.94 CPU-hours instead of 3.14. The step limits of section 4 were kept at first, because raising them needed many runs at 1 ns without a stop. Section 6 gives those runs.

## 6 Step limits with the node shunt

With the 10 fF shunt of section 5 the two sign-off configurations took 14,099 s of CPU in CI, over the plan's 3 CPU-hours. The step limits of section 4 were therefore measured again with the shunt in place, for the four decks whose accuracy allows a longer step or a looser tolerance (offset, function, cm_drift and startup). The sfdr deck was run at tt only, for its figures.

Each run below is a copy of the committed deck with only the named .tran or .option line changed and ngspice's rusage printed at the end. The copies were run by `signoff sim CONFIG BENCH --corner CORNER` with a configuration that equals signoff/ermsha.toml (or signoff/ermsha_amp.toml, marked "core") in its cells, extractions, [spice] options and seeds, and differs only in the path of the deck. The harness, including the shunt, is the committed one. The machine ran other simulations at the same time, and the same deck took from 31 to 64 s of analysis time in different runs, so the transient Newton iterations, which do not depend on the load, are given as the measure of cost. The sign-off times in section 6.5 are the times of the last CI scaled by the ratio of iterations.

### 6.1 Offset

The 30 fixed-seed mismatch samples of the sign-off were run at tt at 1 ns and at 2 ns (`--samples 30`), and samples 1 to 5 at 0.2 ns (`--samples 5`). The table below gives the figures.

| Limit | Runs | Stopped | Samples 1 to 5 (mV) | 3 sigma of 30 | Iterations per run | Analysis time per run |
|---|---|---|---|---|---|---|
| 0.2 ns | 5 | 0 | 1.43282, 0.38536, 2.58762, -1.11244, -0.12281 | | 36617 | 90 to 109 s |
| 1 ns | 30 | 0 | 1.43380, 0.38222, 2.58774, -1.11136, -0.12160 | 4.5048 mV | 21435 | 40 to 72 s |
| 2 ns | 30 | 0 | 1.43017, 0.38099, 2.58799, -1.11609, -0.12277 | 4.5043 mV | 19464 | 31 to 64 s |

Against 0.2 ns the first five samples moved by at most 3.1 uV at 1 ns and 4.4 uV at 2 ns, which agrees with section 4 and is under a thousandth of the 3 sigma figure. A limit of 2 ns takes 9 % fewer iterations than 1 ns, because most of the steps are taken at the clock edges. The offset deck took 1 ns at first, which gives almost all of the saving and keeps the step through each clock edge, where all but one of the stops of section 2 occurred, at the limit that the function deck uses too. The model's block decks then brought the sign-off back to the 3 CPU-hours, so the offset deck now uses 2 ns, at which none of its 30 runs stopped either. Samples 1 and 2 at 1 ns with reltol 1e-5 gave 1.43400 and 0.38300 mV with 37358 and 37079 iterations, as many as at 0.2 ns, so a tighter tolerance is no way to save time here.

### 6.2 Function

The function deck was run at each corner at 0.2, 0.5 and 1 ns, once in each configuration. The table below gives the gain (ermsha.toml, then core) and the top-plate leakage of ermsha.toml.

| Corner | Limit | Gain | Leakage | Iterations | Stopped |
|---|---|---|---|---|---|
| tt | 0.2 ns | 1.99931, 1.99932 | 0.0500 % | 57328 | 0 of 2 |
| tt | 0.5 ns | 1.99936, 1.99935 | 0.0499 % | 39876 | 0 of 2 |
| tt | 1 ns | 1.99938, 1.99938 | 0.0496 % | 33836 | 0 of 2 |
| ss_cold | 0.2 ns | 1.99931, 1.99931 | 0.0399 % | 58307 | 0 of 2 |
| ss_cold | 0.5 ns | 1.99926, 1.99926 | 0.0401 % | 40999 | 0 of 2 |
| ss_cold | 1 ns | 1.99929, 1.99929 | 0.0400 % | 35648 | 0 of 2 |
| ss_hot | 0.2 ns | 1.99886, 1.99887 | 0.0834 % | 56176 | 0 of 2 |
| ss_hot | 0.5 ns | 1.99821, 1.99821 | 0.0834 % | 38848 | 0 of 2 |
| ss_hot | 1 ns | 1.99823, 1.99822 | 0.0833 % | 33266 | 0 of 2 |
| ff_cold | 0.2 ns | 1.99931, 1.99931 | 0.0462 % | 59140 | 0 of 2 |
| ff_cold | 0.5 ns | 1.99934, 1.99933 | 0.0469 % | 41269 | 0 of 2 |
| ff_cold | 1 ns | 1.99933, 1.99933 | 0.0470 % | 34858 | 0 of 2 |

The largest move of the gain is 6.5e-4 at ss_hot, where 0.5 and 1 ns agree and 0.2 ns differs. It is 3 % of the distance to the 1.98 limit. At 1 ns the deck takes 0.59 of the iterations at 0.2 ns in both configurations, and at 0.5 ns 0.70. At tt, 1 ns with reltol 1e-5 gave 1.99932 with 59112 iterations, more than at 0.2 ns and 1e-4. The function deck now uses 1 ns.

### 6.3 Common-mode drift and startup

Both decks keep their 4 ns limit, and their tolerance was raised from reltol 1e-4 to 1e-3 in the deck's own .option line. Because the output step hardly changes the sequence of steps when the limit is given (0.9 ns gave the same figures and nearly the same iterations as 1 ns), the further runs at 1e-3 used step limits of 3.7 and 4.3 ns, on either side of the deck's 4 ns, to give each run its own sequence. The table below gives the figures.

| Corner | Drift, 1e-4 | Drift, 1e-3 at 4, 3.7, 4.3 ns | First-sample error, 1e-4 | First-sample error, 1e-3 at 4, 3.7, 4.3 ns |
|---|---|---|---|---|
| tt | 0.0070 mV | 0.0285, 0.0050, 0.0101 mV | 0.0001 mV | 0.0144, 0.0838, 0.0834 mV |
| ss_cold | 0.0014 mV | 0.0328, 0.0315, 0.0315 mV | 0.0000 mV | 0.0046, 0.0038, 0.0011 mV |
| ss_hot | 0.0018 mV | 0.0025, 0.0044, 0.0038 mV | 0.0107 mV | 0.0010, 0.0010, 0.0009 mV |
| ff_cold | 0.0042 mV | 0.0434, 0.0455, 0.0380 mV | 0.0004 mV | 0.0330, 0.0383, 0.0331 mV |

The cost and the stops of the same runs are given in the table below. The runs with the 0.9 ns output step (tt and ss_cold) are counted apart, because they repeated the 1 ns runs almost step for step.

| Deck | reltol | Runs | Stopped | Iterations per run | Analysis time per run |
|---|---|---|---|---|---|
| cm_drift | 1e-4 | 4 | 0 | 129206 | 299 to 351 s |
| cm_drift | 1e-3 | 12, and 2 at 0.9 ns output step | 0 | 63726 | 129 to 193 s |
| startup | 1e-4 | 4 | 0 | 76984 | 169 to 221 s |
| startup | 1e-3 | 12, and 2 at 0.9 ns output step | 0 | 40271 | 71 to 120 s |

At reltol 1e-3 the drift rose to at most 0.046 mV, 0.5 % of its 10 mV limit, and the first-sample error to at most 0.084 mV, 8 % of its 1 mV limit. At 1e-3 both figures follow the solver's tolerance more than the circuit, since they change with the step limit at the same corner. A failed start gives errors of millivolts, so the startup row keeps its meaning. Both decks take about half the iterations. Both decks now use reltol 1e-3.

### 6.4 SFDR at tt

The sfdr deck was run at tt at 0.1 and 0.2 ns with reltol 1e-4, unchanged otherwise, for the comparison with the behavioural model, and once at 1 ns with reltol 1e-5. The table below gives its figures from `python3 -m ermsha.post sfdr --skip 3 --record 64 --bin 29` and the amplitudes of the fundamental and of harmonics 3 and 5 from the same 64 held samples.

| Limit | SFDR | Largest spur | Fundamental | Harmonic 3 | Harmonic 5 | Rail excursion | Iterations | Analysis time |
|---|---|---|---|---|---|---|---|---|
| 0.2 ns | 94.148 dBc | harmonic 5 | 398.1237 mV | 1.172 uV, -110.62 dBc | 7.810 uV, -94.15 dBc | 4.432 mV | 457163 | 1182 s |
| 0.1 ns | 78.621 dBc | harmonic 3 | 398.3454 mV | 46.690 uV, -78.62 dBc | 4.264 uV, -99.41 dBc | 4.441 mV | 713882 | 1609 s |
| 1 ns, reltol 1e-5 | 109.756 dBc | harmonic 3 | 398.1208 mV | 1.295 uV, -109.76 dBc | 0.230 uV, -124.78 dBc | 4.428 mV | 481189 | 1355 s |

At reltol 1e-4, halving the limit raised the third harmonic from 1.2 to 46.7 uV and the fundamental by 222 uV, and lowered the SFDR by 15.5 dB to 78.6 dBc. That is still above the 66 dBc limit and the 74 dBc stretch. The figure at 0.2 ns and 1e-4, the setting of the sign-off in which these runs were made, is therefore not converged in the step limit. At reltol 1e-5 and 1 ns the third harmonic was 1.3 uV, the fifth 0.23 uV and the SFDR 109.8 dBc, with the fundamental within 3 uV of the 0.2 ns run. Against that run, the fifth harmonic at 0.2 ns and the third at 0.1 ns are errors of the 1e-4 tolerance on the held samples, as doc/notes/held-sample-tolerance-floor.md found on the block decks. None of the three runs stopped. A fourth run, at 0.2 ns and 1e-5, had not finished when signoff's 30-minute time-out ended it.

### 6.5 Sign-off time

The table below gives the CPU of each changed bench in the last CI and the estimate with the new settings. The function deck is run three times, by signoff/ermsha.toml, by signoff/ermsha_amp.toml on the extracted core and by the planted fault.

| Bench | Runs | CPU in CI | Iterations, new over old | CPU estimated | Saving |
|---|---|---|---|---|---|
| offset, 1 ns | 30 | 2912 s | 0.585 | 1705 s | 1207 s |
| function, 1 ns, ermsha.toml | 4 | 628 s | 0.596 | 374 s | 254 s |
| function, 1 ns, ermsha_amp.toml | 4 | 802 s | 0.592 | 475 s | 327 s |
| function, 1 ns, planted fault | 4 | about 630 s | 0.596 | 375 s | 255 s |
| cm_drift, reltol 1e-3 | 4 | 1477 s | 0.493 | 728 s | 749 s |
| startup, reltol 1e-3 | 4 | 816 s | 0.523 | 427 s | 389 s |
| total | | 7265 s | | 4084 s | 3181 s |

With the other benches as they ran in that CI, the whole sign-off would take about 10,900 s against 14,099 s, before the decks of the behavioural model are added. At 2 ns the offset deck would save a further 157 s, and at 0.5 ns the function deck would save 625 s in place of 836 s. The planted fault was run at 1 ns at tt and ss_hot, and gave a gain of 1.96566 and 1.95368 against the 1.98 limit, so it is still caught.

With these settings, the model's decks and the sfdr and settle decks at reltol 1e-5 (doc/notes/held-sample-tolerance-floor.md), `bash .ci/run` in a fresh clone took 9963 s of CPU, and none of its runs stopped.

The four decks now use the settings below.

| Bench | Before | Now |
|---|---|---|
| offset | 0.2 ns, reltol 1e-4 | 2 ns, reltol 1e-4 |
| function | 0.2 ns, reltol 1e-4 | 1 ns, reltol 1e-4 |
| cm_drift | 4 ns, reltol 1e-4 | 4 ns, reltol 1e-3 |
| startup | 4 ns, reltol 1e-4 | 4 ns, reltol 1e-3 |

### 6.6 What the runs show

None of the runs at the new settings stopped. This bounds the stop rate but does not show it to be zero. With no stop in N runs the rate per run is below 3/N at 95 % confidence, so below 10 % for the 30 offset samples at 1 ns, and below 4.4 % for all 68 runs at 1 ns or longer on the offset and function decks. Before the shunt, 8 of the 64 runs at 1 ns in section 2 stopped, on a mix of decks and corners. At that rate 68 runs would have passed without a stop with a probability of about 1e-4, so the shunt has lowered the rate by a large factor. A rate of 1 % would still stop one sign-off in four over the 30 offset samples. The rate at the new settings has not been measured beyond these runs.

## 7 Without the node shunt

The 10 fF shunt of section 5 was capacitance that the circuit does not have, and it moved the figures it was meant to protect: a copy of the tt sfdr deck without it read 117.9 dBc against 110.3 dBc with it. benches/harness.inc no longer sets cshunt, and no deck does.

### 7.1 Runs with the kit's flip-flops

Every whole-circuit deck was first run without the shunt on the sequencer as before, by `signoff sim signoff/ermsha.toml BENCH --corner CORNER`. The table below gives the runs. CPU is the user and system time of the whole `signoff sim` command on a machine that ran other simulations at the same time.

| Bench | Corner | Result | Figure | CPU |
|---|---|---|---|---|
| function | tt | ran through | gain 1.9993 | 117 s |
| function | ss_cold | ran through | gain 1.99925 | 113 s |
| function | ss_hot | ran through | gain 1.99822 | 110 s |
| function | ff_cold | ran through | gain 1.9993 | 121 s |
| startup | tt | ran through | 0.0077 mV | 136 s |
| startup | ss_cold | ran through | 0.0574 mV | 126 s |
| startup | ss_hot | stopped at 10.9 us | | 69 s |
| startup | ff_cold | ran through | 0.0038 mV | 170 s |
| power | tt | ran through | 1.745 mW | 107 s |
| cm_drift | tt | ran through | 0.0304 mV | 218 s |
| cm_drift | ss_cold | ran through | 0.0404 mV | 199 s |
| cm_drift | ss_hot | ran through | 0.0245 mV | 177 s |
| cm_drift | ff_cold | stopped at 0.600264 us | | 20 s |
| settle | tt | ran through | 0.1427 mV | 247 s |
| settle | ss_cold | ran through | 0.0789 mV | 270 s |

Two of the 15 runs stopped, both at xdut.xseq._00_, the data input of the amp flip-flop, with the step cut to 5e-21 s. The startup run stopped on the rising clock edge at 10.9 us, the fifth after the release of reset, and the cm_drift run 0.26 ns into the falling edge at 0.6 us. These are the stops of section 2, at about the rate found there before the shunt (8 of 64 runs).

### 7.2 Where the load must go

The cm_drift deck at ff_cold stops within 0.6 us, so its first 3 us (`.tran 1n 3u 0 LIMIT`) were run by hand with the sequencer's loads changed in cells.spice and with step limits around the deck's 4 ns, which gives each run its own sequence of steps through the edges. The table below counts the stops.

| Load | Step limits | Stopped |
|---|---|---|
| none | 3.6, 4.0, 4.4 ns | 2 of 3 (0.600264 us) |
| 5 fF on the data net of each flip-flop | 4 ns, whole deck | 1 of 1 (0.300 us) |
| 10 fF on the data net of each flip-flop | 3.6, 4.0, 4.4 ns | 0 of 3 |
| 20 fF on the data net of each flip-flop | 3.6, 4.0, 4.4 ns | 1 of 3 (0.2503 us, reset release) |
| 10 fF on each of the sequencer's 13 nets | 3.6, 4.0, 4.4 ns | 1 of 3 (0.300 us) |
| 10 fF on every node of each flip-flop, pins included | 3.6, 4.0, 4.4 ns | 0 of 3 |
| 10 fF on each inner node of each flip-flop | 3.2, 3.4, 3.8, 4.2 ns | 0 of 4 |

A load on the nets between the cells, even 20 fF on _00_, does not remove the stop, because the nodes that need the charge are inside the flip-flop: Db, where the clock edge couples through the transfer gates and swaps the input transistor's source and drain, and its neighbours. A load on the inner nodes alone was enough in every run. With it the 3 us runs also took fewer iterations (12,580 to 12,860 against 13,632 for the one run without a load that went through), because the steps at the edges are cut less often.

### 7.3 Fix

ermsha/gates.py now writes a copy of the kit's sg13g2_dfrbpq_1 into build/seq/ermsha_seq.sp as ermsha_seq_sg13g2_dfrbpq_1, with 10 fF from each of its 15 inner nodes (Db, clkneg, clkpos and net1 to net12) to VSS, and points the four flip-flops at it. The pins, the nets between the cells and every analog node are left as they are. The copy must not be named like a kit cell, because signoff then looks for it in the kit's library and the configuration that includes the sequencer through the harness (signoff/ermsha_amp.toml) fails. `python3 -m ermsha.gates --kit-flops` writes the kit's cells instead. The loads slow the flip-flop's own switching, so the falling edge of hold at tt comes 0.96 ns after the rising clock edge instead of 0.74 ns (1.24 ns with the shunt). The delay is the same in every cycle, and the spacing of the falling hold edges over the function record stays within 2.3 ps of 200 ns in all three cases, which is the resolution of the 1 ns output step.

The two stopped decks ran through with the fix in place, both by hand on the netlists of the stopped runs and through `signoff sim`: startup at ss_hot gave 0.0367 mV and cm_drift at ff_cold 0.0475 mV.

### 7.4 Runs with the loaded flip-flops

The table below gives the sign-off runs made with the loaded flip-flops, each by `signoff sim CONFIG BENCH --corner CORNER`. The offset row is its 30 fixed-seed mismatch samples. The sfdr figures are SFDR, rail excursion and the model's error against the record.

| Configuration | Bench | Corner | Figure |
|---|---|---|---|
| signoff/ermsha.toml | function | tt | gain 1.99932 |
| signoff/ermsha.toml | startup | ss_hot | 0.0367 mV |
| signoff/ermsha.toml | cm_drift | ff_cold | 0.0475 mV |
| signoff/ermsha.toml | settle | ss_hot | 0.1653 mV |
| signoff/ermsha.toml | settle | ff_cold | 0.1114 mV |
| signoff/ermsha.toml | offset | tt | 4.507 mV at 3 sigma, samples from -4.058 to 4.507 mV |
| signoff/ermsha.toml | sfdr | tt | 116.8 dBc, 4.61 mV, 10.5 dB |
| signoff/ermsha.toml | sfdr | ss_cold | 95.6 dBc, 11.57 mV, 0.3 dB |
| signoff/ermsha.toml | sfdr | ss_hot | 87.8 dBc, 2.39 mV, 3.6 dB |
| signoff/ermsha.toml | sfdr | ff_cold | 101.2 dBc, 20.98 mV, 4.1 dB |
| signoff/ermsha_amp.toml | function | tt | gain 1.99931 |
| signoff/ermsha_amp.toml | function | ss_cold | gain 1.99926 |
| signoff/ermsha_amp.toml | function | ss_hot | gain 1.99821 |
| signoff/ermsha_amp.toml | function | ff_cold | gain 1.99931 |
| signoff/ermsha_amp.toml | settle | tt | 0.1428 mV |
| signoff/ermsha_amp.toml | settle | ss_cold | 0.0789 mV |
| signoff/ermsha_amp.toml | settle | ss_hot | 0.1655 mV |
| signoff/ermsha_amp.toml | settle | ff_cold | 0.1112 mV |

None of these 48 sign-off runs stopped (function at tt ran twice), nor did the 10 runs by hand in this section and in doc/notes/cpu-budget.md (the two whole decks of section 7.3, four 3 us screens and four paired decks at tt). The SFDR at tt reads 116.8 dBc against 110.3 dBc with the shunt, and the model's error falls at tt, ss_cold and ss_hot (10.5 dB at tt against 17.0), since the shunt had loaded the transistor record but not the model's block decks. The rail excursion at ff_cold rose from 13.6 to 21.0 mV, within its 50 mV, and the other figures moved by no more than the solver's tolerance.

### 7.5 What the runs show

With no stop in 58 runs the stop rate per run is below 5.2 % at 95 % confidence, against 2 of 15 sign-off runs with the kit's flip-flops and 2 of the 3 screens at ff_cold. As in section 6.6, this bounds the rate and does not show it to be zero, and the 30 offset samples of a sign-off would still meet a 1 % rate once in four sign-offs. A stop shows as a row with no value, so it fails the sign-off rather than passing it, and its deck and log name the node and time.

### 7.6 Sequencer as digital gates

A digital form of the sequencer would make every whole-circuit deck cheaper, and it was not adopted. With the sequencer as XSPICE gates behind bridges from the analog clock, the function deck at tt took 39 s of CPU against 79 s with the transistor-level cells. A bridge reads the analog clock only at the solver's time points, so the gates switch at those points and not at the clock's crossing. In a copy of the tt sfdr deck some falling edges of hold came 150 ps late, with the gates' delays at 150 ps and again with every digital delay at 1 ps, and the sampling instants moved with them. The record read 83.0 dBc against 110.3 dBc with the transistor-level sequencer.

A form generated from rtl/ermsha_seq.sv can replace the cells only when its edges are exact over a whole record: the spacing of the falling hold edges within 0.1 ps of a multiple of the clock period, and SFDR at tt and ss_hot within 0.5 dB of the transistor-level sequencer's. Until then the whole-circuit decks keep the cells, and the logic bench, the flow and the extraction of the whole IP judge the sequencer as it is built.

The form that was adopted later reads the clock at a corner placed exactly at vdd/2 in the middle of each edge, and the sfdr deck sets trtol back to 4. Its hold falls lie within 0.010 ps of their multiple of the period over the tt record and within 0.058 ps at ss_hot, and its held samples lie within 0.49 and 0.77 uV rms of the gate netlist's once the phase and offset are fitted out. At reltol=1e-5 the tt figure of either form moves by several dB with trtol alone, so SFDR there cannot decide between the forms, and the held samples were compared one by one instead (doc/notes/sequencer-as-logic.md). The whole-circuit decks now run that form, and the power deck and the seq bench keep the gate netlist.
