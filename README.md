# ermsha

ermsha is a 1.2 V pseudo-differential sample-and-hold amplifier in IHP SG13G2 for the column-shared readout ADC of an image sensor. It samples a 0.4 Vpp differential column signal driven through 500 ohm per side, multiplies the difference by two and holds it for the next stage at 2.5 MS/s from a 5 MHz clock. No switch is bootstrapped and no switch floats in the signal path. A passively cascaded R-MOSFET track-and-reset network takes the place of the input switch, and each side's opamp is reset into divided feedback instead of being switched off. The datasheet is doc/datasheet.md.

## 1 Block diagram

```
            ermsha_tr (x2)                     ermsha_amp (drawn core)
 inp -500R- R1 -+- R2 -+--- tp --- Cs ---+-- sp --[opamp p]--+--> outp --> next stage
                S1     S2a,S2b           |  Cf to outp, Cx to outn          1 pF + 2 switches
 inn -500R- R1 -+- R2 -+--- tn --- Cs ---+-- sn --[opamp n]--+--> outn
                                         Sr (out to s), Sa (s to vx), dummies on phrb
 clk --> ermsha_seq (sg13g2 cells) --amp--> ermsha_phases --> phr phrb pha pha_late hold holdb
 ibias --> ermsha_bias --> ibp, ibn (10 uA each), vx = 0.217 vdd
```

## 2 Results

The figures below are from the last whole sign-off, `bash .ci/run` in a fresh clone of 0765c88, which runs `signoff run signoff/ermsha.toml` and `signoff run signoff/ermsha_amp.toml`. Both ended SIGNOFF PASS. In signoff/ermsha.toml the two drawn leaves of the core (ermsha_opamp and ermsha_amp_net) are simulated from their extractions and every other block from its schematic. The whole-circuit decks run the sequencer as XSPICE logic made from its gate netlist, the power deck runs the gate netlist at transistor level, and the seq bench runs the gate netlist alone (Section 4). signoff labels those rows "schematic", because the blocks around the core are not drawn. In signoff/ermsha_amp.toml the whole drawn core is simulated from its extraction. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -20 C, bcs), and the noise row runs each of them at 85 C.

The table below gives each row's limit and its figure at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Differential gain | 1.98 to 2.02 | 1.9988 | 1.9988 | 1.9978 | 1.9990 | leaves extracted |
| Differential gain, core | 1.98 to 2.02 | 1.9988 | 1.9988 | 1.9978 | 1.9991 | core extracted |
| SFDR (dBc) | at least 66 | 117.4 | 115.4 | 96.8 | 116.5 | leaves extracted |
| Switch terminal beyond a rail (mV) | at most 50 | 37.1 | 43.5 | 35.6 | 37.6 | leaves extracted |
| Switch terminal beyond a rail, bcs passives (mV) | at most 50 | | 43.6 | | | leaves extracted |
| Settling error (mV) | at most 0.4 | 0.055 | 0.082 | 0.041 | 0.057 | leaves extracted |
| Settling error, core (mV) | at most 0.4 | 0.055 | 0.082 | 0.042 | 0.058 | core extracted |
| Input-referred noise at 85 C, 1 kHz to 10 GHz (uVrms) | at most 180 | 156.1 | 147.7 | 147.7 | 167.4 | leaves extracted |
| Track noise over node kT/C, at 85 C | at least 1 | 1.095 | 1.039 | 1.039 | 1.162 | leaves extracted |
| Phase margin in amplify (deg) | at least 55 | 70.0 | 71.8 | 72.7 | 66.6 | leaves extracted |
| Phase margin in reset (deg) | at least 45 | 67.0 | 76.0 | 73.5 | 63.3 | leaves extracted |
| Output common-mode drift (mV) | at most 10 | 0.034 | 0.038 | 0.016 | 0.023 | leaves extracted |
| First valid sample error (mV) | at most 1 | 0.063 | 0.025 | 0.042 | 0.010 | leaves extracted |
| Model SFDR (dBc) | at least 66 | 116.6 | 114.0 | 97.7 | 116.3 | block decks |
| Model against transistors (dB) | at most 3 | 0.78 | 1.40 | 0.84 | 0.22 | block decks |
| Least opamp DC gain (dB) | at least 70 | 83.0 | 81.6 | 75.2 | 85.6 | leaves extracted |
| Top-plate leakage (%) | at most 0.3 | 0.049 | 0.040 | 0.082 | 0.045 | schematic |
| Sequencer gate netlist, failed checks | 0 | 0 | 0 | 0 | 0 | gate netlist |

At tt the power is 1.759 mW against 1.8 mW, with 4 hold falls in its averaging window as a working sequencer gives, and the differential output offset of 30 fixed-seed mismatch samples is 5.2 mV at 3 sigma against 30 mV. The sequencer's testbench and reset test in Icarus report no failure and no unknown output, and the routed sequencer has 1.820 ns of setup slack at the slow corner, 0.125 ns of hold slack at the fast corner, both with a 5 % derate, and no router violation. The stretch rows are printed and gate nothing: SFDR at tt is 117.4 dBc against 74 (met), and the noise is 167.4 uVrms at ff_cold against 130 (not met). The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis (doc/attempts/noise.md). It is integrated from 1 kHz to 10 GHz, so noise below 1 kHz, where the opamp's 1/f noise is large, is not counted. The least opamp gain, the leakage and the sequencer row are the project's own bounds.

The phase margins are the worse of the common-mode and difference loops, each broken at the opamp outputs and read by a voltage and a current injection combined by Middlebrook's formula. The rail scan takes in the phase lines phr, phrb, pha and pha_late and the next stage's hold and holdb. holdb sets the excursion at every corner, with the 20 fF that each of hold and holdb must carry besides the next stage's switch gates (datasheet Section 2), and the phase lines stay within 28.2 mV. Each driver's gate-drain capacitance kicks its line past a rail at the start of each edge, by over 1 mV for 0.12 ns or less on all but phrb, and the phase drivers are sized for their lines to keep the kick small (doc/notes/phase-driver-kick.md). The kick grows with slow, cold devices at the low supply and with fast passives, which no locked corner combines, so a row of its own, rail_excursion_ss_cold_bcs, runs benches/rails.sp there (ss, 1.08 V, -20 C, bcs passives), with time steps of 3.4 ps or less wherever a phase line, hold or holdb is beyond a rail, and rail_steps_ss_cold_bcs checks that no such step exceeds the deck's breakpoint spacing.

The model's agreement with the transistors is met at every corner. The model now carries the held difference that the input's slope at the sampling edge leaves through reset, fitted from a stepping transient that follows the record's own sine (doc/attempts/model_agreement.md, Section 9). The record runs at reltol=1e-6 at tt, ss_cold and ff_cold, where its figure sits at the solver's floor at 1e-5, and at 1e-5 at ss_hot, where it has converged (doc/notes/held-sample-tolerance-floor.md, Section 5). At ss_cold and ff_cold the third harmonic is below 1 uV and the figure moves by several dB between tolerances, so the agreement there is read against a record whose own spread is of the same size.

The drawn core passes DRC with zero errors and LVS against its schematic, with an area of 157,501 um2 and 4707 fF of extracted wiring capacitance. Every part of N+Activ in its three cells lies within 20 um of a substrate tie (LU.b), which `make latchup` checks part by part, because the kit's deck flags only a shape that no tie reaches at all. The five planted faults are caught: R2 of the track-and-reset network wired from the input fails the function row, S1 drawn at a tenth of its width fails the model's leakage row, valid one amplify phase early fails the logic testbench, the amp flip-flop's reset tied to vss in the gate netlist fails the sequencer row, and a Cx top plate on the other side's summing node fails LVS.

## 3 Set-up and use

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog (`iverilog -g2012`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow`, platform ihp-sg13g2), GNU make, Python 3.11 with numpy, pytest and gdstk, a Python with the klayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) for the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and the sign-off command `signoff`, which runs KLayout, Magic and netgen on the drawn core. `make plots` also needs matplotlib, which it installs when it is missing. Two commands from a fresh clone do all that is needed:

| Command | What it does |
|---|---|
| `make sim` | synthesises the sequencer, draws and extracts the core, then runs the whole circuit at tt through the function and sfdr benches one after the other (about 15 minutes). It prints their figures, the model's among them, and then every row met or missed, each missed row with its reason from signoff/pending. A missed row leaves the exit status at 0, and only a failed simulation fails make. The log is build/sim.log |
| `make test` | runs the pytest suite of the measurements, the gate-netlist converter and its logic form (ermsha/digital.py), the hold-edge spacing and held-sample comparison of two records (ermsha/edges.py), the extraction merge, the noise breakdown, the crossings script, the model's helpers, the passive-corner header of the rail deck, the logic runner, the summary of `make sim` and the LU.b check of the drawn cells (`make latchup`) |

Other targets are listed below.

| Target | What it does |
|---|---|
| `make build` | every generated file: the sequencer's gate netlist and its two SPICE forms (gate netlist and logic form), the gm/ID tables in build/gmid, the drawn core in build/gds and its extractions in build/merged |
| `make layout`, `make extract`, `make layout-png` | the drawn core, its merged extractions and its plot |
| `make latchup` | every part of N+Activ in PWell of the three drawn cells beyond 20 um of a substrate tie (LU.b), with layout/latchup.py in `$PYTHON_EXE` |
| `make signoff` | the whole sign-off of the models configuration |
| `make model-sfdr CORNER=ss_hot`, `make model-sndr CORNER=ss_hot` | every block deck of the model at one corner, through a copy of the configuration written under build/params, then a 4096-sample record without or with noise (about 10 minutes). `TEMP=85` runs the corner at 85 C, as the noise row does |
| `make sfdr-tolerance CORNER=tt RELTOL=1e-7` | the transistor record of the sfdr bench at another solver tolerance, through a copy of the configuration under build/, outside CI (10 minutes to an hour). make ends with an error whenever a row misses, the model's agreement at another tolerance included, so read the run's figures |
| `make rails` | the rail deck benches/rails.sp at the four corners with their own passives, through a configuration written under build/rails, outside CI (about 3 minutes on 4 cores). The sign-off runs it only at ss, 1.08 V and -20 C with bcs passives |
| `make logic` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the OpenROAD flow, timed at the slow and fast corners (about 1 minute) |
| `make crossings` | the blocks at the crossings of the specification's ranges, outside CI (doc/crossings.md) |
| `make plots` | the datasheet plots, from the tt run of the sfdr bench (the record and the model's stepping transient) and the ff_cold noise run of the last `make signoff`, or of another sign-off folder given as `PLOT_RUN` |
| `make gmid` | the gm/ID tables |

## 4 Sign-off

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. It has two configurations, and CI runs both. `signoff run signoff/ermsha.toml` (kind models, with the locked limits of signoff/ermsha.limits.toml) runs every bench at every corner and judges each figure, with the two drawn leaves ermsha_opamp and ermsha_amp_net simulated from their extractions. `signoff run signoff/ermsha_amp.toml` (kind analog, with signoff/ermsha_amp.limits.toml) checks the drawn core ermsha_amp for DRC and LVS and holds the function and settling rows on its extraction. `make extract` writes the extractions that both simulate, with the parallel fingers that Magic extracts one by one merged into one device each, and signoff compares them with the schematics before it uses them. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and CI prints that list before the runs.

Four benches are commands of the project's own. `python3 -m ermsha.model sfdr` (sfdr) runs the transistor record of benches/sfdr.sp through the corner's header and netlists in one ngspice process and, beside it in a second process, the model's block decks in benches/model and the noise deck. It then runs the model (model/ermsha_model.sv) on the same 64-sample record and prints both, so the block decks run once per corner. `python3 -m ermsha.model bench` (model) runs only the opamp's DC transfer and the track-and-reset leakage, whose rows bound what the model takes. `python3 -m ermsha.logic` (logic) runs the Icarus testbench and reset test of benches/logic around rtl/ermsha_seq.sv and the model. `bash flow/run.sh` (flow) runs the stock OpenROAD flow on the sequencer and times the routed result at each corner. The routed result stays under build/ and is not committed, and the flow's own LVS is not run.

The sequencer has two forms, both made by `make seq` from the one Yosys netlist build/seq/ermsha_seq.v. The gate netlist build/seq/ermsha_seq.sp (ermsha/gates.py) holds the kit's cells at transistor level. The logic form build/seq/ermsha_seq_logic.sp (ermsha/digital.py) holds XSPICE gates and flip-flops read from the kit's Liberty functions, behind bridges that read the clock exactly at its mid-level corner, and drives amp and valid through kit cells on the circuit's supply so that their delay follows the corner (doc/notes/sequencer-as-logic.md). The function, sfdr, settle, cm_drift, offset and startup decks run the logic form, which takes about half the CPU of the gate netlist. The power deck runs the gate netlist, because it must count the sequencer's own clock power, and counts the hold falls in its window. The seq bench (benches/blocks/seq.sp) runs the gate netlist alone at every corner and counts every missing or late edge.

## 5 Run time

The whole of CI (`bash .ci/run` in a fresh clone of 0765c88 with an empty HOME, timed by `/usr/bin/time -v`) took 5,464 CPU-seconds (1.52 CPU-hours of user and system time) and 17:22 on 8 cores, against the budget of 3 CPU-hours. The flow bench, whose design and script did not change, is the yardstick of the machine's speed. It took 50 s in this CI, against 44 s in the CI of 024a9ed and 94 s in the slowest CI seen, while the sfdr records took 1.11 to 1.14 of their time in the CI of 024a9ed, against 1.14 for the flow bench. Scaled by the flow bench to the speed of the slowest CI, this sign-off would take about 10,300 s, within the 10,800 s, and the CI of 024a9ed scales to about 10,500 s. The CI of 4dc7cc1, whose benches and circuit are those of 0765c88, took 6,312 s and 20:31 with the flow bench at 54 s, which scales to about 11,000 s, over the 10,800 s. Its records took 1.12 to 1.19 of their time in this CI, against 1.08 for the flow bench, so the yardstick is good to about 10 %, and the scaled sign-off lies at the budget. Since the CI of 024a9ed the opamp's folding sinks are drawn in chunks of five fingers with substrate ties between them, so every deck with the extracted leaves runs a slightly different netlist. The table below gives each bench's share, summed over its runs, in the CI of 024a9ed and in this CI. Each run is one ngspice thread, and its time is the time between its deck and the end of its log, with other runs on the other cores. The sfdr bench's time is the CPU that it prints, record_cpu_s for the record and block_cpu_s for the block decks beside it.

| Configuration | Bench | Runs | CI of 024a9ed (s) | This CI (s) |
|---|---|---|---|---|
| signoff/ermsha.toml | sfdr (record, block decks beside it, and model) | 4 | 2931 | 3242 |
| signoff/ermsha.toml | offset | 30 | 437 | 511 |
| signoff/ermsha.toml | settle | 4 | 327 | 361 |
| signoff/ermsha.toml | cm_drift | 4 | 308 | 294 |
| signoff/ermsha_amp.toml | settle | 4 | 202 | 237 |
| signoff/ermsha.toml | rails_bcs | 1 | 148 | 163 |
| signoff/ermsha.toml | function | 4 | 158 | 169 |
| signoff/ermsha_amp.toml | function | 4 | 94 | 107 |
| signoff/ermsha.toml | startup | 4 | 116 | 143 |
| signoff/ermsha.toml | flow | 1 | 44 | 50 |
| signoff/ermsha.toml | seq | 4 | 43 | 51 |
| signoff/ermsha.toml | power | 1 | 40 | 52 |
| signoff/ermsha.toml | pm, noise, logic | 9 | 46 | 35 |
| signoff/ermsha.toml | model | 4 | 6 | 7 |

The rails_bcs bench printed 159 s of its own CPU. The benches' times add up to 5,420 s. The faults took 62 and 7 s of wall time in the two configurations, DRC, LVS and extraction 22 s, and the tests 19 s. The tt record at reltol=1e-6 took 739 s of CPU and the ss_cold and ff_cold records at 1e-6 763 and 758 s, against 405 s for the ss_hot record at 1e-5. Its time-out is 5,400 s and the bench's 100 minutes, which hold on a machine twice as slow as the slowest CI seen. The longest runs were the sfdr benches at ss_cold, ff_cold and tt, 14:03, 14:03 and 13:45 of the CI's 17:22.

Against the CI of 18,849 s before 4989ef8's, the CPU had fallen for three reasons, each measured side by side in doc/notes/cpu-budget.md. The whole-circuit decks run the sequencer's logic form, which takes 0.45 to 0.57 of the gate netlist's CPU. The model's block decks run once per corner, beside the record, and the model bench keeps its two DC decks (5.5 s against 70 s at tt). The rest was the machine, which ran about twice as fast as in that CI.

Each deck's step limit and solver tolerance are chosen for what its figure needs. The sfdr deck uses a 2 ns step limit at reltol=1e-6 at tt, ss_cold and ff_cold and at 1e-5 at ss_hot, and the fast run of settle 1e-5 with a 2 ns limit, because at 1e-4 the held samples carried a solver error of tens of microvolts (doc/notes/held-sample-tolerance-floor.md). function and offset use 1e-4 with 1 and 2 ns, and cm_drift and startup 1e-3 with 4 ns, whose solver error is a few percent of their limits at most (doc/notes/sequencer-timestep-stops.md, Section 6). The model's stepping transient uses 1e-6 with a 1 ns limit. The rails deck runs at 1e-5 with a 2 ns limit, and its zero-volt pulse sources set a breakpoint every 6.25 ps from each clock edge's mid-level to 12 ns later, where its steps stay at 3.4 ps or less. A run at half that spacing read the crossing's peak 0.1 mV higher. ngspice lowers trtol to 1 when XSPICE devices are present, so the decks with the logic form set `xtrtol` back, to 4 in the sfdr deck and 7 in the others (doc/notes/sequencer-as-logic.md, Section 5). The sequencer's flip-flops in the gate netlist carry 10 fF on each of their inner nodes, which carries the runs over a Newton failure at their data input, and no deck adds capacitance for the solver to any other node (doc/notes/sequencer-timestep-stops.md, Section 7). `make sim` takes about 15 minutes on one core, most of it the sfdr run.

## 6 Layout of the repository

The folders of the repository are listed below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell ermsha.sp |
| rtl/, synth/ | the sequencer in SystemVerilog and its Yosys script |
| model/ | the real-number model of the whole sample-and-hold, its record testbench and the nominal parameters of the logic testbench |
| flow/ | the sequencer's OpenROAD flow settings, constraints and run script |
| layout/ | the gdstk script of the drawn core, its PCell generator, its plot and the LU.b check of its cells |
| benches/ | the sign-off benches (plain ngspice decks), the model's block decks in benches/model, the Icarus testbenches in benches/logic, and block benches in benches/blocks. seq.sp there is a sign-off bench, and the others run by hand from a folder build/work/NAME |
| ermsha/ | the measurements (SFDR, rail scan, gain, drift), the rail deck's run at other passives (ermsha/passives.py), the model's bench and records, the logic runner, the gm/ID sweep, the gate-netlist converter and its logic form (ermsha/digital.py), the hold-edge spacing and held-sample comparison of two records (ermsha/edges.py), the extraction merge, the noise breakdown, the crossings script, the summary of `make sim` and the plot script |
| tests/ | pytest suite, with its own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design notes and the attempts on rows |
