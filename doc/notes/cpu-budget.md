# CPU budget of the sign-off

## 1 Budget

CI runs two configurations of `signoff`: signoff/ermsha.toml (kind models, every locked row on the leaves' extractions and the other blocks' schematics) and signoff/ermsha_amp.toml (kind analog, DRC, LVS and extraction of the drawn core with function and settle on its extraction). Every simulation is one ngspice thread. The budget is 3 CPU-hours, 10,800 s of user and system time summed over every run of both configurations, which keeps CI within 120 minutes on 2 cores. A row is charged here at a measured or a stated estimated cost before it is built.

The last CI took 9963 s with the 10 fF shunt on every node of the whole-circuit decks (README, Section 5). The shunt has since left benches/harness.inc, and the sequencer's flip-flops carry 10 fF on each of their inner nodes instead (doc/notes/sequencer-timestep-stops.md, Section 7).

## 2 Measurement

Every run below is one `signoff sim CONFIG BENCH --corner CORNER --out build/seq-work/NAME`, timed by `/usr/bin/time -v`, so its CPU includes signoff's set-up and the bench's post command, which take a few seconds. The bench name and corner of each run are in the tables. `model`, `pm`, `noise`, `logic` and `flow` run no whole circuit and were run once, `logic` and `flow` without a corner.

The machine had 8 cores and ran other simulations throughout, at a load average of 7 to 14, with up to four of these runs at once. Its CPU time per solver iteration changed with that load by a factor of more than two, so the CPU of the same deck differed from run to run (the function deck with the shunt took 237 s here and 72 s per run in the last CI, the settle deck with the shunt 1047 s against 191 s). The iterations of a deck do not depend on the load, so the shunt's cost is taken from pairs of runs of the same deck with and without it, made side by side.

## 3 Runs without the shunt

The table below gives every run of the sign-off's benches without the shunt. Runs marked "kit cells" were made with the kit's flip-flops, before the fix of the sequencer. The last column is the bench's time per run in the last CI, with the shunt.

| Configuration | Bench | Corner | Sequencer | Result | Figure | CPU here (s) | Last CI per run (s) |
|---|---|---|---|---|---|---|---|
| signoff/ermsha.toml | function | tt | loaded | ran through | 1.99932 | 78, 153 | 72 |
| signoff/ermsha.toml | function | ss_cold | kit cells | ran through | 1.99925 | 113 | 72 |
| signoff/ermsha.toml | function | ss_hot | kit cells | ran through | 1.99822 | 110 | 72 |
| signoff/ermsha.toml | function | ff_cold | kit cells | ran through | 1.9993 | 121 | 72 |
| signoff/ermsha.toml | startup | tt | kit cells | ran through | 0.0077 mV | 136 | 87 |
| signoff/ermsha.toml | startup | ss_cold | kit cells | ran through | 0.0574 mV | 126 | 87 |
| signoff/ermsha.toml | startup | ss_hot | kit cells | stopped at 10.9 us |  | 69 | 87 |
| signoff/ermsha.toml | startup | ss_hot | loaded | ran through | 0.0367 mV | 119 | 87 |
| signoff/ermsha.toml | startup | ff_cold | kit cells | ran through | 0.0038 mV | 170 | 87 |
| signoff/ermsha.toml | power | tt | kit cells | ran through | 1.745 mW | 107 | 82 |
| signoff/ermsha.toml | cm_drift | tt | kit cells | ran through | 0.0304 mV | 218 | 169 |
| signoff/ermsha.toml | cm_drift | ss_cold | kit cells | ran through | 0.0404 mV | 199 | 169 |
| signoff/ermsha.toml | cm_drift | ss_hot | kit cells | ran through | 0.0245 mV | 177 | 169 |
| signoff/ermsha.toml | cm_drift | ff_cold | kit cells | stopped at 0.600 us |  | 20 | 169 |
| signoff/ermsha.toml | cm_drift | ff_cold | loaded | ran through | 0.0475 mV | 230 | 169 |
| signoff/ermsha.toml | settle | tt | kit cells | ran through | 0.1427 mV | 247 | 191 |
| signoff/ermsha.toml | settle | ss_cold | kit cells | ran through | 0.0789 mV | 270 | 191 |
| signoff/ermsha.toml | settle | ss_hot | loaded | ran through | 0.1653 mV | 329 | 191 |
| signoff/ermsha.toml | settle | ff_cold | loaded | ran through | 0.1114 mV | 312 | 191 |
| signoff/ermsha.toml | offset, 30 samples | tt | loaded | ran through | 4.507 mV at 3 sigma | 1996 | 1482 |
| signoff/ermsha.toml | sfdr | tt | loaded | ran through | 116.8 dBc, model error 10.5 dB | 1606 | 1153 |
| signoff/ermsha.toml | sfdr | ss_cold | loaded | ran through | 95.6 dBc, 0.3 dB | 1734 | 1153 |
| signoff/ermsha.toml | sfdr | ss_hot | loaded | ran through | 87.8 dBc, 3.6 dB | 1527 | 1153 |
| signoff/ermsha.toml | sfdr | ff_cold | loaded | ran through | 101.2 dBc, 4.1 dB | 1935 | 1153 |
| signoff/ermsha.toml | model | tt |  | ran through | 127.4 dBc | 42 | 35 |
| signoff/ermsha.toml | pm | tt |  | ran through | 83.7 and 69.4 deg | 12 | 4 |
| signoff/ermsha.toml | noise | tt at 85 C |  | ran through | 158.8 uVrms | 8 | 4 |
| signoff/ermsha.toml | logic | none |  | ran through | 0 failures | 8 | 4 |
| signoff/ermsha.toml | flow | none |  | ran through | 1.820 ns setup, 0.125 ns hold | 84 | 64 |
| signoff/ermsha_amp.toml | function | tt | loaded | ran through | 1.99931 | 155 | 68 |
| signoff/ermsha_amp.toml | function | ss_cold | loaded | ran through | 1.99926 | 167 | 68 |
| signoff/ermsha_amp.toml | function | ss_hot | loaded | ran through | 1.99821 | 145 | 68 |
| signoff/ermsha_amp.toml | function | ff_cold | loaded | ran through | 1.99931 | 176 | 68 |
| signoff/ermsha_amp.toml | settle | tt | loaded | ran through | 0.1428 mV | 332 | 169 |
| signoff/ermsha_amp.toml | settle | ss_cold | loaded | ran through | 0.0789 mV | 353 | 169 |
| signoff/ermsha_amp.toml | settle | ss_hot | loaded | ran through | 0.1655 mV | 315 | 169 |
| signoff/ermsha_amp.toml | settle | ff_cold | loaded | ran through | 0.1112 mV | 363 | 169 |

Two of the 15 whole-circuit runs on the kit's flip-flops stopped with "timestep too small" at xdut.xseq._00_. None of the 48 runs with the loaded flip-flops stopped. Every figure meets its row. The gains agree with the last sign-off within 0.0001, the power within 0.002 mW, the offset within 0.01 mV and the settling errors within 0.011 mV. SFDR rose by 6.5 dB at tt (116.8 dBc against 110.3 dBc, close to the 117.9 dBc of an earlier copy of the tt deck without the shunt), by 1.9 dB at ss_cold and by 1.5 dB at ss_hot, and the model's error fell at tt, ss_cold and ss_hot. The rail excursion at ff_cold rose from 13.6 to 21.0 mV, within its 50 mV, because the shunt had also loaded the switch terminals that the scan reads. The drift and first-sample errors at reltol 1e-3 move with the solver's tolerance as much as with the circuit (doc/notes/sequencer-timestep-stops.md, Section 6.3).

## 4 Cost of the shunt

Each pair in the table below is one deck at tt, copied from the run folder of `signoff sim signoff/ermsha.toml BENCH --corner tt` and run twice side by side with `ngspice -b`, once as the sign-off now runs it and once with the kit's flip-flops and `.option cshunt=10e-15`, with `rusage all` added at the end of the deck. The sfdr deck was run over its first 7 us, 35 of its 135 clock periods.

| Deck | Iterations, loaded flip-flops | Iterations, shunt | Iterations, kit cells without shunt | Ratio used | CPU, loaded (s) | CPU, shunt (s) |
|---|---|---|---|---|---|---|
| function | 31,758 | 33,836 | 29,943 | 0.939 | 317 | 237 |
| cm_drift |  | 63,537 | 60,751 | 0.956 |  | 362 |
| startup | 41,184 | 40,322 |  | 1.021 | 259 | 236 |
| settle | 37,691 | 39,200 |  | 0.962 | 776 | 1047 |
| sfdr, first 7 us | 114,602 | 118,912 |  | 0.964 | 1344 | 1160 |

The shunt added 4 to 7 % to the iterations of the function, cm_drift, settle and sfdr decks. The loaded flip-flops cost a little at some edges, so the startup deck takes 2 % more iterations than with the shunt. The ratio used is that of the deck as the sign-off now runs it against the deck with the shunt, except for cm_drift, whose pair was run on the kit's flip-flops.

## 5 Sign-off without the shunt

The sign-off's time without the shunt is estimated below as the last CI's time of each bench scaled by the ratio of iterations of its pair. A bench without a pair of its own takes the ratio of the deck it is closest to (offset and the core's function take the function deck's, the core's settle takes the settle deck's), and power keeps its time. The benches that run no whole circuit, the faults, DRC, LVS, extraction, the build and the tests keep their time from the last CI. The last column sums the runs of Section 3, with the loaded flip-flops where both were run, and counts the tt runs of model, pm and noise four times.

| Configuration | Bench | Runs | Last CI (s) | Ratio | Without the shunt (s) | Measured here (s) |
|---|---|---|---|---|---|---|
| signoff/ermsha.toml | sfdr | 4 | 4612 | 0.964 | 4445 | 6802 |
| signoff/ermsha.toml | offset | 30 | 1482 | 0.939 | 1391 | 1996 |
| signoff/ermsha.toml | settle | 4 | 765 | 0.962 | 736 | 1158 |
| signoff/ermsha.toml | cm_drift | 4 | 677 | 0.956 | 647 | 824 |
| signoff/ermsha_amp.toml | settle | 4 | 677 | 0.962 | 651 | 1363 |
| signoff/ermsha.toml | startup | 4 | 347 | 1.021 | 354 | 551 |
| signoff/ermsha.toml | function | 4 | 290 | 0.939 | 272 | 422 |
| signoff/ermsha_amp.toml | function | 4 | 272 | 0.939 | 255 | 643 |
| signoff/ermsha.toml | model | 4 | 141 | 1.000 | 141 | 168 |
| signoff/ermsha.toml | power | 1 | 82 | 1.000 | 82 | 107 |
| signoff/ermsha.toml | flow | 1 | 64 | 1.000 | 64 | 84 |
| signoff/ermsha.toml | pm, noise, logic | 9 | 32 | 1.000 | 32 | 88 |
| both | faults, DRC, LVS, extraction, build and tests |  | 520 | 1.000 | 520 |  |
| total | | | 9961 | | 9591 | 14,206 + 520 |

Without the shunt the sign-off is estimated at 9591 s, 4 % less than the last CI. The same runs took 14,726 s on this machine, which says more about its load than about the decks.

## 6 Planned rows

The next work adds the rows below. Each is charged at a measured time, from the last CI scaled as in Section 5 or from the runs named, or at a stated estimate where its deck does not exist yet.

### 6.1 Model agreement at reltol 1e-6

The transistor record sits at the solver's floor only at tt: there the held samples at reltol 1e-5 and 1e-6 differ by 1.0 uV rms (doc/notes/held-sample-tolerance-floor.md), while the other corners read 88 to 101 dBc, at least 15 dB above the figure that the floor limits at tt. The tt record at 1e-6 took 2267 s against 1036 s at 1e-5 with a 1 ns step limit. The model's block decks at 1e-6 were measured at tt on copies of the decks that `signoff sim signoff/ermsha.toml model --corner tt` wrote, with only reltol changed. amp_step, which takes almost all of their time, needed 18,888 iterations against 11,065 at 1e-5, and the three DC and AC decks need no transient. The block decks run in the model bench, in the sfdr bench and in the model fault, four corners each. Running all 12 sets at 1e-6 would cost 297 s, but only the set that the sfdr bench runs beside the record at 1e-6 needs the tighter tolerance, so only that set is charged.

| Row | Runs | Each (s) | Total (s) | Basis |
|---|---|---|---|---|
| sfdr record at reltol 1e-6, tt | 1 | 1231 | 1231 | 2267 s against 1036 s at tt |
| block decks at 1e-6 in the sfdr bench, tt | 1 | 25 | 25 | 0.71 more iterations on 35 s |
| total | | | 1256 | |

### 6.2 Modes

Standby and half rate (design review E1, E3 and E5) bring the rows below. The standby deck is new, so its cost is estimated from the startup deck, whose clocked part after the supply ramp is 6.5 us: the standby deck runs about 15 us of clock at the same 4 ns limit and reltol 1e-3 (three wake-ups at different offsets before a clock edge, the bias current switched on late and removed with en high), about twice the startup deck. The standby current, the first valid error after each wake-up and the rail excursion through the mode changes are figures of that deck and need no run of their own. A half-rate deck simulates twice the time of its full-rate deck at the same step limit.

| Row | Runs | Each (s) | Total (s) | Basis |
|---|---|---|---|---|
| standby deck (standby current, first valid error after wake, rail excursion) | 4 | 178 | 711 | twice startup |
| half-rate power, tt | 1 | 164 | 164 | twice power |
| half-rate settling, ss_hot | 1 | 367 | 367 | twice settle |
| half-rate phase margins, ss_hot and ff_cold | 2 | 4 | 7 | pm |
| half-rate SFDR record, ss_hot | 1 | 2152 | 2152 | twice the transistor record |
| total | | | 3402 | |

### 6.3 The whole IP drawn

Once every block is drawn, signoff/ermsha_top.toml adds function_top on the whole extraction at four corners, and the whole IP's settle row replaces settling_core. The extraction of the core cost the function deck nothing over its schematic in the last CI (272 s against 290 s), but the whole extraction adds the wiring of every block and the routed sequencer with its fill and tap cells, so each deck on it is charged at 1.5 times the core's.

| Row | Runs | Each (s) | Total (s) | Basis |
|---|---|---|---|---|
| function_top on the whole extraction | 4 | 96 | 383 | 1.5 times the core's function |
| settle on the whole extraction | 4 | 244 | 976 | 1.5 times the core's settle |
| settling_core, replaced | -4 | 163 | -651 | the core's settle |
| DRC, LVS, LEF and extraction of the top cell | 1 | 150 | 150 | estimate |
| DRC, LVS and extraction of ermsha_tr, ermsha_bias and ermsha_phases | 1 | 60 | 60 | estimate |
| total | | | 918 | |

## 7 What fits

The table below adds the planned rows to the sign-off without the shunt.

| Part | CPU (s) |
|---|---|
| sign-off without the shunt (Section 5) | 9591 |
| model agreement at 1e-6 at tt (Section 6.1) | 1256 |
| modes (Section 6.2) | 3402 |
| the whole IP drawn (Section 6.3) | 918 |
| total | 15,167 |

The plan does not close: it is 4367 s over the 10,800 s. No locked row moves, so the rows of the project's own below are to be built as make targets outside CI, each run by `signoff sim` on its configuration, and the datasheet gives their figures with the command and corner of the run that made them.

| Row | Make target | Command | CPU outside CI (s) |
|---|---|---|---|
| half-rate SFDR record, ss_hot | `make half-rate-sfdr` | `signoff sim signoff/ermsha.toml sfdr_half --corner ss_hot` | 2152 |
| half-rate settling, ss_hot | `make half-rate-settle` | `signoff sim signoff/ermsha.toml settle_half --corner ss_hot` | 367 |
| half-rate power, tt | `make half-rate-power` | `signoff sim signoff/ermsha.toml power_half --corner tt` | 164 |
| the whole IP's settle row at tt, ss_cold and ff_cold | `make settle-top` | `signoff sim signoff/ermsha_top.toml settle --corner tt,ss_cold,ff_cold` | 733 |

The whole IP's settle row stays in CI at ss_hot, its binding corner (0.165 mV on the core's extraction against 0.143 mV at tt). The half-rate phase margins stay in CI, at 7 s. With these four rows out, the sign-off comes to 11,751 s, still 951 s over. Without the record at 1e-6 it comes to 10,495 s, with 305 s to spare.

The rest of the overrun is the tt record at reltol 1e-6 for the locked model_agreement row, and no row of the project's own is large enough to pay for it. Moving the standby deck's tt and ss_hot runs to a make target would free 356 s, but design review E1 asks for the first valid error after a wake-up at every corner in the sign-off. The 1e-6 record was measured at a 1 ns step limit. The deck runs at 2 ns, where the record at 1e-5 took 920 s against 1036 s, so the cost at 2 ns must be measured before the record at 1e-6 is built. If it stays above about 900 s more than the record at 1e-5, the budget itself must be decided again.

## 8 The sign-off after the vcn change

The CI of the sign-off with vcn decoupled, the loaded flip-flops and the model's stepping transient at reltol=1e-6 (`bash .ci/run` in a fresh clone, timed by `/usr/bin/time -v`, on 8 cores with nothing else running) took 18,849 s of CPU, 5.24 CPU-hours, against the budget of 10,800 s. Its benches' shares are in the README, Section 5. The flow bench, whose design and script did not change, took 94 s against 64 s in the CI before, so the machine ran about 1.5 times slower than then, and the same factor would bring this CI to about 12,823 s. The model bench grew from 141 to 705 s over its four runs, and the same block decks run again in the four sfdr runs and the model fault's four reruns, so the new block decks cost about 1,700 s of this machine's time in all. The budget does not close even before the planned rows of Section 6 are added, and the overrun stands in signoff/pending.

The levers for the next work, none of them built here, are these. The model's block decks could run once per corner if the model fault's row took its leakage from a deck of its own, the stepping transient could run at 1e-6 only where the record sits at the solver's floor, and the sfdr record's time per sample has grown and should be profiled at tt against the record before the vcn change.
