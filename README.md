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

The figures below are from the last whole sign-off, `bash .ci/run` in a fresh clone, which runs `signoff run signoff/ermsha.toml` and `signoff run signoff/ermsha_amp.toml`. In signoff/ermsha.toml the two drawn leaves of the core (ermsha_opamp and ermsha_amp_net) are simulated from their extractions and every other block from its schematic, with the sequencer as sg13g2 cells. signoff labels those rows "schematic", because the blocks around the core are not drawn. In signoff/ermsha_amp.toml the whole drawn core is simulated from its extraction. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -20 C, bcs), and the noise row runs each of them at 85 C.

The table below gives each row's limit and its figure at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Differential gain | 1.98 to 2.02 | 1.9988 | 1.9989 | 1.9978 | 1.9990 | leaves extracted |
| Differential gain, core | 1.98 to 2.02 | 1.9988 | 1.9989 | 1.9978 | 1.9990 | core extracted |
| SFDR (dBc) | at least 66 | 114.6 | 110.8 | 96.7 | 116.5 | leaves extracted |
| Switch terminal beyond a rail (mV) | at most 50 | 4.7 | 11.6 | 3.0 | 20.9 | leaves extracted |
| Settling error (mV) | at most 0.4 | 0.056 | 0.082 | 0.044 | 0.058 | leaves extracted |
| Settling error, core (mV) | at most 0.4 | 0.056 | 0.081 | 0.043 | 0.058 | core extracted |
| Input-referred noise at 85 C (uVrms) | at most 180 | 156.1 | 147.7 | 147.7 | 167.4 | leaves extracted |
| Track noise over node kT/C, at 85 C | at least 1 | 1.095 | 1.039 | 1.039 | 1.162 | leaves extracted |
| Phase margin in amplify (deg) | at least 55 | 79.1 | 80.7 | 81.1 | 76.2 | leaves extracted |
| Phase margin in reset (deg) | at least 45 | 68.3 | 79.9 | 75.1 | 64.7 | leaves extracted |
| Output common-mode drift (mV) | at most 10 | 0.043 | 0.051 | 0.046 | 0.019 | leaves extracted |
| First valid sample error (mV) | at most 1 | 0.038 | 0.023 | 0.007 | 0.003 | leaves extracted |
| Model SFDR (dBc) | at least 66 | 113.4 | 108.6 | 100.1 | 122.2 | block decks |
| Model against transistors (dB) | at most 3 | 1.2 | 2.1 | 3.4 | 5.8 | block decks |
| Least opamp DC gain (dB) | at least 70 | 83.0 | 81.6 | 75.2 | 85.6 | leaves extracted |
| Top-plate leakage (%) | at most 0.3 | 0.049 | 0.040 | 0.082 | 0.045 | schematic |

At tt the power is 1.759 mW against 1.8 mW, and the differential output offset of 30 fixed-seed mismatch samples is 4.9 mV at 3 sigma against 30 mV. The sequencer's testbench and reset test in Icarus report no failure and no unknown output, and the routed sequencer has 1.820 ns of setup slack at the slow corner, 0.125 ns of hold slack at the fast corner, both with a 5 % derate, and no router violation. The stretch rows are printed and gate nothing: SFDR at tt is 114.6 dBc against 74 (met), and the noise is 167.4 uVrms at ff_cold against 130 (not met). The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis (doc/attempts/noise.md). The last two rows are the project's own bounds on the block figures that the model takes. The model's agreement with the transistors is not met at ss_hot and ff_cold, and stands in signoff/pending after twelve recorded attempts (doc/attempts/model_agreement.md).

The NMOS cascode gate line vcn of each opamp now has twice its current and 2000 um2 of NMOS gate, which removed the slow settling tail that set the third harmonic at ss_hot and ss_cold (doc/notes/vcn-decoupling-startup.md). Against the sign-off before it, SFDR rose from 86.3 to 96.7 dBc at ss_hot and from 93.7 to 110.8 dBc at ss_cold, and the settling error fell at every corner, from 0.161 to 0.044 mV at ss_hot. The whole-circuit decks carry no node shunt any more. Only the sequencer's flip-flops, a copy of the kit's cell, carry 10 fF of the kit's cparasitic on each inner node (doc/notes/sequencer-timestep-stops.md, Section 7).

The SFDR figures come from a record at reltol=1e-5. At ff_cold that figure has converged (116.7 dBc at 1e-6 and 117.0 dBc at 1e-7), and at tt it has not (117.0 dBc at 1e-6 and 117.2 dBc at 1e-7). ss_hot and ss_cold were not run at a tighter tolerance. The tighter runs were made by hand on copies of the composed deck, as `make sfdr-tolerance` does through the bench (doc/notes/held-sample-tolerance-floor.md, Section 4).

The drawn core passes DRC with zero errors and LVS against its schematic, with an area of 153,290 um2 and 4606 fF of extracted wiring capacitance. The four planted faults are caught: R2 of the track-and-reset network wired from the input fails the function row, S1 drawn at a tenth of its width fails the model's leakage row (0.65 % at ss_hot), valid one amplify phase early fails the logic testbench, and a Cx top plate on the other side's summing node fails LVS.

## 3 Set-up and use

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog (`iverilog -g2012`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow`, platform ihp-sg13g2), GNU make, Python 3.11 with numpy, pytest and gdstk, a Python with the klayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) for the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and the sign-off command `signoff`, which runs KLayout, Magic and netgen on the drawn core. `make plots` also needs matplotlib, which it installs when it is missing. Two commands from a fresh clone do all that is needed:

| Command | What it does |
|---|---|
| `make sim` | synthesises the sequencer, draws and extracts the core, then runs the whole circuit at tt through the function and sfdr benches one after the other (about 40 minutes). It prints their figures, the model's among them, and then every row met or missed, each missed row with its reason from signoff/pending. A missed row leaves the exit status at 0, and only a failed simulation fails make. The log is build/sim.log |
| `make test` | runs the pytest suite of the measurements, the gate-netlist converter, the extraction merge, the noise breakdown, the crossings script, the model's helpers, the logic runner and the summary of `make sim` |

Other targets are listed below.

| Target | What it does |
|---|---|
| `make build` | every generated file: the sequencer's gate netlist and its SPICE form, the gm/ID tables in build/gmid, the drawn core in build/gds and its extractions in build/merged |
| `make layout`, `make extract`, `make layout-png` | the drawn core, its merged extractions and its plot |
| `make signoff` | the whole sign-off of the models configuration |
| `make model-sfdr CORNER=ss_hot`, `make model-sndr CORNER=ss_hot` | the model's block decks at one corner, then a 4096-sample record without or with noise (about 10 minutes). `TEMP=85` runs the corner at 85 C, as the noise row does |
| `make sfdr-tolerance CORNER=tt RELTOL=1e-7` | the transistor record of the sfdr bench at another solver tolerance, through a copy of the configuration under build/, outside CI (20 minutes to hours) |
| `make logic` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the OpenROAD flow, timed at the slow and fast corners (about 1 minute) |
| `make crossings` | the blocks at the crossings of the specification's ranges, outside CI (doc/crossings.md) |
| `make plots` | the datasheet plots, from the tt sfdr and model runs and the ff_cold noise run of the last `make signoff` |
| `make gmid` | the gm/ID tables |

## 4 Sign-off

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. It has two configurations, and CI runs both. `signoff run signoff/ermsha.toml` (kind models, with the locked limits of signoff/ermsha.limits.toml) runs every bench at every corner and judges each figure, with the two drawn leaves ermsha_opamp and ermsha_amp_net simulated from their extractions. `signoff run signoff/ermsha_amp.toml` (kind analog, with signoff/ermsha_amp.limits.toml) checks the drawn core ermsha_amp for DRC and LVS and holds the function and settling rows on its extraction. `make extract` writes the extractions that both simulate, with the parallel fingers that Magic extracts one by one merged into one device each, and signoff compares them with the schematics before it uses them. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and CI prints that list before the runs.

Four benches are commands of the project's own. `python3 -m ermsha.model sfdr` (sfdr) runs the transistor record of benches/sfdr.sp through the corner's header and netlists in one ngspice process and, beside it in a second process, the model's block decks in benches/model and the noise deck. It then runs the model (model/ermsha_model.sv) on the same 64-sample record and prints both, so the block decks run once per corner. `python3 -m ermsha.model bench` (model) runs only the opamp's DC transfer and the track-and-reset leakage, whose rows bound what the model takes. `python3 -m ermsha.logic` (logic) runs the Icarus testbench and reset test of benches/logic around rtl/ermsha_seq.sv and the model. `bash flow/run.sh` (flow) runs the stock OpenROAD flow on the sequencer and times the routed result at each corner. The routed result stays under build/ and is not committed, and the flow's own LVS is not run.

The sequencer has two forms, both made by `make seq` from the one Yosys netlist build/seq/ermsha_seq.v. The gate netlist build/seq/ermsha_seq.sp (ermsha/gates.py) holds the kit's cells at transistor level. The logic form build/seq/ermsha_seq_logic.sp (ermsha/digital.py) holds XSPICE gates and flip-flops read from the kit's Liberty functions, behind bridges that read the clock exactly at its mid-level corner, and drives amp and valid through kit cells on the circuit's supply so that their delay follows the corner (doc/notes/sequencer-as-logic.md). The function, sfdr, settle, cm_drift, offset and startup decks run the logic form, which takes about half the CPU of the gate netlist. The power deck runs the gate netlist, because it must count the sequencer's own clock power, and counts the hold falls in its window. The seq bench (benches/blocks/seq.sp) runs the gate netlist alone at every corner and counts every missing or late edge.

## 5 Run time

The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME, timed by `/usr/bin/time -v`) took 5.24 CPU-hours (18,849 s of user and system time) and 49:40.88 on 8 cores. That is over the plan's budget of 3 CPU-hours, and the overrun stands in signoff/pending. Part of it is the machine: the flow bench, whose design and script did not change, took 94 s against 64 s in the CI before, and the other benches grew by 1.5 to 2.3 times. The rest is the model's stepping transient at reltol=1e-6, which runs in the model bench, the sfdr bench and the model fault at every corner, and the sfdr record, which takes about 1.3 times its earlier CPU once the machine's factor is taken out. doc/notes/cpu-budget.md charges the planned rows against the budget. The table below gives each bench's share, summed over its runs, before (the CI of the previous sign-off, with the 10 fF shunt on every node) and after (this CI). Each run is one ngspice thread, and its time is the time between the deck and the end of its log, with other runs on the other cores.

| Configuration | Bench | Runs | Before (s) | After (s) |
|---|---|---|---|---|
| signoff/ermsha.toml | sfdr (transistor record, block decks and model) | 4 | 4612 | 8729 |
| signoff/ermsha.toml | offset | 30 | 1482 | 2569 |
| signoff/ermsha.toml | settle | 4 | 765 | 1340 |
| signoff/ermsha.toml | cm_drift | 4 | 677 | 1125 |
| signoff/ermsha_amp.toml | settle | 4 | 677 | 1172 |
| signoff/ermsha.toml | startup | 4 | 347 | 673 |
| signoff/ermsha.toml | function | 4 | 290 | 672 |
| signoff/ermsha_amp.toml | function | 4 | 272 | 589 |
| signoff/ermsha.toml | model | 4 | 141 | 705 |
| signoff/ermsha.toml | power | 1 | 82 | 124 |
| signoff/ermsha.toml | flow | 1 | 64 | 94 |
| signoff/ermsha.toml | pm, noise, logic | 9 | 32 | 49 |
| both | faults, DRC, LVS, extraction, build and tests | | about 520 | about 1010 |

Each deck's step limit and solver tolerance are chosen for what its figure needs. The sfdr deck and the fast run of settle use reltol=1e-5 with a 2 ns step limit, because at 1e-4 the held samples carried a solver error of tens of microvolts (doc/notes/held-sample-tolerance-floor.md). function and offset use 1e-4 with 1 and 2 ns, and cm_drift and startup 1e-3 with 4 ns, whose solver error is a few percent of their limits at most (doc/notes/sequencer-timestep-stops.md, Section 6). The model's stepping transient uses 1e-6 with a 1 ns limit. The sequencer's flip-flops carry 10 fF on each of their inner nodes, which carries the runs over a Newton failure at their data input, and no deck adds capacitance to any other node (doc/notes/sequencer-timestep-stops.md, Section 7). `make sim` takes about 40 minutes on one core, most of it the sfdr run.

## 6 Layout of the repository

The folders of the repository are listed below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell ermsha.sp |
| rtl/, synth/ | the sequencer in SystemVerilog and its Yosys script |
| model/ | the real-number model of the whole sample-and-hold, its record testbench and the nominal parameters of the logic testbench |
| flow/ | the sequencer's OpenROAD flow settings, constraints and run script |
| layout/ | the gdstk script of the drawn core, its PCell generator and its plot |
| benches/ | the sign-off benches (plain ngspice decks), the model's block decks in benches/model, the Icarus testbenches in benches/logic, and block benches in benches/blocks, run from a folder build/work/NAME |
| ermsha/ | the measurements (SFDR, rail scan, gain, drift), the model's bench and records, the logic runner, the gm/ID sweep, the gate-netlist converter, the extraction merge, the noise breakdown, the crossings script, the summary of `make sim` and the plot script |
| tests/ | pytest suite, with its own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design notes and the attempts on rows |
