# CPU budget of the sign-off

## 1 Budget

CI runs two configurations of `signoff`: signoff/ermsha.toml (kind models, every locked row on the leaves' extractions and the other blocks' schematics) and signoff/ermsha_amp.toml (kind analog, DRC, LVS and extraction of the drawn core with function and settle on its extraction). Every simulation is one ngspice thread. The budget is 3 CPU-hours, 10,800 s of user and system time summed over every run of both configurations, which keeps CI within 120 minutes on 2 cores. A row is charged here at a measured cost before it is built.

The machine's speed moves by about two between runs, so every comparison below is of runs made side by side, and the flow bench, whose design and script do not change, is given as the yardstick. It took 46 s in the CI of Section 2, 94 s in the CI before it and 64 s in the one before that.

## 2 The sign-off of this tree

`bash .ci/run` in a fresh clone with an empty HOME, timed by `/usr/bin/time -v` on 8 cores with nothing else running, took 4,661 s of CPU (1.29 CPU-hours) and 15:15. Both configurations ended SIGNOFF PASS. Its benches' shares are in the README, Section 5. Scaled by the flow bench to the speed of the CI before, it would take about 9,500 s, within the budget. An earlier CI of the same code but for ff_cold's record tolerance took 4,553 s with the flow bench at 41 s.

A later CI (`bash .ci/run` in a fresh clone of 4989ef8), whose code differs only in the pm bench's four more AC sweeps per corner (32 s for its four runs), took 6,726 s and 21:49 with the flow bench at 56 s. Its sfdr records took 1.34 to 1.40 times as long as those above, against 1.22 times for the flow bench, so the yardstick is good to about 20 %. Scaled by its flow bench to the slowest CI seen (94 s), it would take about 11,300 s, above the budget. The charges below stay at the speed of the CI above.

The CI of e3224be, which adds the rails_bcs bench and the resized phase drivers, took 5,298 s and 16:25 with the flow bench at 59 s, while its sfdr records took 0.78 to 0.80 of their time in the CI of 4989ef8, so the yardstick was off by about 25 % again. Scaled by its flow bench to the slowest CI seen, it would take about 8,400 s. The rails_bcs row was charged at 155 to 187 s before it was built, from two runs of `signoff sim signoff/ermsha.toml rails_bcs --corner ss_cold`, and it printed 174 s of CPU in that CI. The CI of cbfb662, which adds the rail deck's step check, took 5,037 s and 16:29 with the flow bench at 47 s, and its records took 0.94 to 0.98 of their time in the CI of e3224be, against 0.80 for the flow bench. Scaled by its flow bench to the slowest CI seen, it would take about 10,100 s, within the budget but close to it. rails_bcs printed 167 s there. The CI of ff66748, which adds hold and holdb to the rail scan and 20 fF on each of them to the harness, took 5,104 s and 16:44 with the flow bench at 49 s, and its records took 0.98 to 1.02 of their time in the CI of cbfb662, against 1.04 for the flow bench. Scaled by its flow bench to the slowest CI seen, it would take about 9,800 s. rails_bcs printed 153 s there. The CI of 024a9ed, whose benches and circuit are the same, took 4,932 s and 15:31 with the flow bench at 44 s, which scales to about 10,500 s; its records took 0.95 to 0.98 of their time in the CI of cbfb662, against 0.94 for the flow bench. rails_bcs printed 145 s there. The CI of 0765c88, which draws the opamp's folding sinks in chunks of five fingers with substrate ties between them, took 5,464 s and 17:22 with the flow bench at 50 s, which scales to about 10,300 s. Its records took 1.11 to 1.14 of their time in the CI of 024a9ed, against 1.14 for the flow bench. rails_bcs printed 159 s there. The CI of 4dc7cc1, with the same benches and circuit, took 6,312 s and 20:31 with the flow bench at 54 s, which scales to about 11,000 s, over the budget. Its records took 1.12 to 1.19 of their time in the CI of 0765c88, against 1.08 for the flow bench. rails_bcs printed 187 s there.

## 3 The levers, side by side

Each pair below was run at the same time on one machine. The logic form's pairs are those of doc/notes/sequencer-as-logic.md, Section 5, by `signoff sim CONFIG BENCH --corner tt -j 1`, with the gate netlist from a copy of the tree before the change. The model bench's pair is `signoff sim signoff/ermsha.toml model --corner tt` on the tree before the change and on this one. The record's pairs are the sfdr bench through a configuration under build/ at each reltol (`python3 -m ermsha.model tolerance`). The seq bench's pair is the deck at a 0.1 ns and a 0.5 ns step limit at ss_hot. CPU is user and system time.

| Lever | Run | Before (s) | After (s) | Ratio |
|---|---|---|---|---|
| logic form of the sequencer | sfdr record at tt, 1e-5 | 608.8 | 348.2 | 0.57 |
| logic form of the sequencer | function | 55.4 | 31.8 | 0.57 |
| logic form of the sequencer | settle | 146.3 | 66.1 | 0.45 |
| logic form of the sequencer | cm_drift | 142.9 | 78.5 | 0.55 |
| logic form of the sequencer | startup | 69.1 | 37.1 | 0.54 |
| logic form of the sequencer | offset, two samples | 57.2 | 29.8 | 0.52 |
| logic form of the sequencer | signoff/ermsha_amp.toml function | 53.8 | 29.8 | 0.55 |
| logic form of the sequencer | signoff/ermsha_amp.toml settle | 107.1 | 53.3 | 0.50 |
| model bench with its DC decks only | model at tt | 70.3 | 5.5 | 0.08 |
| record at the converged tolerance | sfdr record at ss_cold, 1e-5 against 1e-6, logic form, trtol 3 | 574.1 | 971.7 | 1.69 |
| seq bench at a 0.5 ns step limit | seq at ss_hot | 50.7 | 15.7 | 0.31 |

The model's block decks now run once per corner, beside the record, where they took 120 to 137 s of CPU each in the CI of Section 2, most of it the stepping transient. Before, they ran in the model bench, the sfdr bench and the model fault at every corner. The stepping transient grew from 8 to 19 samples for the sampled slope (doc/attempts/model_agreement.md, Section 9), about 1.4 times its earlier CPU. Three corners run the record at 1e-6 (doc/notes/held-sample-tolerance-floor.md, Section 5), which in the CI of Section 2 took 654 to 683 s against 361 s for ss_hot at 1e-5.

## 4 Planned rows

The modes and the whole IP add the rows below. Each is charged at this CI's speed from a measured run: the CI of Section 2, or the side-by-side pairs of Section 3 where a row needs the gate netlist. The standby current must count the sequencer's clock power, so the standby deck runs the gate netlist, and it is estimated at twice the startup deck with the gate netlist (three wake-ups, the bias switched on late and removed with en high, about 15 us of clock). A half-rate deck simulates twice the time of its full-rate deck. The whole IP's extraction holds the routed sequencer at transistor level with its fill and tap cells, so its decks are charged at 1.5 times the core's with the gate netlist.

| Row | Runs | Each (s) | Total (s) | Basis |
|---|---|---|---|---|
| standby deck (standby current, first valid error after wake, rail excursion), every corner | 4 | 138 | 553 | twice startup with the gate netlist |
| half-rate power, tt | 1 | 74 | 74 | twice power |
| half-rate settling, ss_hot | 1 | 160 | 160 | twice settle with the logic form |
| half-rate phase margins, ss_hot and ff_cold | 2 | 4 | 7 | pm |
| half-rate SFDR record, ss_hot, with its block decks | 1 | 804 | 804 | twice the ss_hot record at 1e-5, and its block decks |
| function_top on the whole extraction, every corner | 4 | 83 | 332 | 1.5 times function with the gate netlist |
| settle on the whole extraction, every corner | 4 | 219 | 877 | 1.5 times settle with the gate netlist |
| settling_core, replaced | -4 | 52 | -207 | the core's settle in the CI of Section 2 |
| DRC, LVS, LEF and extraction of the top cell and the new leaves | 1 | 200 | 200 | estimate |
| total | | | 2800 | |

## 5 What fits

At this CI's speed the sign-off with every planned row comes to about 7,460 s, within the 10,800 s, and the rails_bcs row adds about 175 s to it and to each figure below. On a machine as slow as the CI before (flow bench 94 s) the same rows would take about 15,200 s, and the sign-off alone about 9,500 s. The half-rate SFDR record and the half-rate settling are therefore planned as make targets outside CI, whose figures the datasheet gives with their command, which brings the plan to about 6,500 s here and 13,300 s on the slower machine.

| Row | Make target | Command | CPU here (s) |
|---|---|---|---|
| half-rate SFDR record, ss_hot | `make half-rate-sfdr` | `signoff sim signoff/ermsha.toml sfdr_half --corner ss_hot` | 804 |
| half-rate settling, ss_hot | `make half-rate-settle` | `signoff sim signoff/ermsha.toml settle_half --corner ss_hot` | 160 |

The whole IP's rows are the largest part of what is left, because its extraction holds the sequencer at transistor level. They replace settling_core at every corner, and no row that runs today moves to fewer corners. Whether the plan closes on a slow machine is decided again once the whole IP's function deck has been measured on its extraction, against the 1.5 times charged here.
