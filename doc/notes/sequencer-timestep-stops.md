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

benches/harness.inc now sets cshunt to 10 fF. Every analog node of the circuit carries hundreds of femtofarads, so 10 fF is a small part of it. At tt it moved the gain from 1.9992 to 1.9993 and the settling error from 0.134 to 0.146 mV (`signoff sim signoff/ermsha.toml function settle --corner tt`). The stop is rare and random, so the runs above show that a larger node charge helps, not that the rate is zero. The shunt costs time: against the sign-off with 1 fF, the runs of the whole sign-off in a fresh clone took 12 % longer for sfdr, 20 % for offset and 41 % for cm_drift, and the whole of CI took 3.94 CPU-hours instead of 3.14. The step limits of section 4 stay as they are, because raising them would need a stop rate shown to be zero over many runs at 1 ns.
