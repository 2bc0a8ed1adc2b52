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
| Differential gain | 1.98 to 2.02 | 1.9993 | 1.9993 | 1.9989 | 1.9993 | leaves extracted |
| Differential gain, core | 1.98 to 2.02 | 1.9993 | 1.9993 | 1.9989 | 1.9993 | core extracted |
| SFDR (dBc) | at least 66 | 94.1 | 94.3 | 92.5 | 93.2 | leaves extracted |
| Switch terminal beyond a rail (mV) | at most 50 | 4.4 | 10.9 | 2.2 | 13.5 | leaves extracted |
| Settling error (mV) | at most 0.4 | 0.146 | 0.092 | 0.196 | 0.100 | leaves extracted |
| Settling error, core (mV) | at most 0.4 | 0.154 | 0.092 | 0.195 | 0.100 | core extracted |
| Input-referred noise at 85 C (uVrms) | at most 180 | 158.8 | 151.0 | 151.0 | 169.4 | leaves extracted |
| Track noise over node kT/C, at 85 C | at least 1 | 1.098 | 1.043 | 1.043 | 1.163 | leaves extracted |
| Phase margin in amplify (deg) | at least 55 | 83.7 | 85.8 | 85.2 | 81.2 | leaves extracted |
| Phase margin in reset (deg) | at least 45 | 69.4 | 83.3 | 74.9 | 66.7 | leaves extracted |
| Output common-mode drift (mV) | at most 10 | 0.0070 | 0.0014 | 0.0018 | 0.0042 | leaves extracted |
| First valid sample error (mV) | at most 1 | 0.0001 | 0.0000 | 0.0107 | 0.0004 | leaves extracted |

At tt the power is 1.747 mW against 1.8 mW, and the differential output offset of 30 fixed-seed mismatch samples is 4.5 mV at 3 sigma against 30 mV. The stretch rows are printed and gate nothing: SFDR at tt is 94.1 dBc against 74 (met), and the noise is 169.4 uVrms at ff_cold against 130 (not met). The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis (doc/attempts/noise.md). The SFDR figure is not converged in the step limit of the sfdr deck: at tt it read 93.96 dBc at 0.1 ns and 98.94 dBc at 0.2 ns before the redesign (doc/notes/sequencer-timestep-stops.md), so the true figure is lower by several dB, still 20 dB above the row.

The drawn core passes DRC with zero errors and LVS against its schematic, with an area of 135,591 um2 and 4140 fF of extracted wiring capacitance. Both planted faults are caught: R2 of the track-and-reset network wired from the input fails the function row, and a Cx top plate on the other side's summing node fails LVS. The model, the sequencer's bench and flow, and their faults are not built yet and stand in signoff/pending.

## 3 Set-up and use

The project needs ngspice 45, Yosys with read_slang, GNU make, Python 3.11 with numpy, pytest and gdstk, a Python with the klayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) for the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and the sign-off command `signoff`, which runs KLayout, Magic and netgen on the drawn core. `make plots` also needs matplotlib, which it installs when it is missing. Two commands from a fresh clone do all that is needed:

| Command | What it does |
|---|---|
| `make sim` | synthesises the sequencer, draws and extracts the core, then runs the whole circuit at tt through the function and sfdr benches and prints their figures (about 24 minutes) |
| `make test` | runs the pytest suite of the measurements, the gate-netlist converter, the extraction merge, the noise breakdown and the crossings script |

Other targets are `make build` (every generated file: the sequencer's gate netlist and its SPICE form, the gm/ID tables in build/gmid, the drawn core in build/gds and its extractions in build/merged), `make layout`, `make extract`, `make signoff` (the whole sign-off of both configurations), `make crossings` (the blocks at the crossings of the ranges, outside CI, doc/crossings.md), `make plots` (the datasheet plots, from the tt sfdr run of the last `make signoff`), `make layout-png` and `make gmid`.

## 4 Sign-off

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. It has two configurations, and CI runs both. `signoff run signoff/ermsha.toml` (kind models, with the locked limits of signoff/ermsha.limits.toml) runs every bench at every corner and judges each figure, with the two drawn leaves ermsha_opamp and ermsha_amp_net simulated from their extractions. `signoff run signoff/ermsha_amp.toml` (kind analog, with signoff/ermsha_amp.limits.toml) checks the drawn core ermsha_amp for DRC and LVS and holds the function and settling rows on its extraction. `make extract` writes the extractions that both simulate, with the parallel fingers that Magic extracts one by one merged into one device each, and signoff compares them with the schematics before it uses them. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and CI prints that list before the runs.

## 5 Run time

The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME, timed by `/usr/bin/time -v`) took 3.94 CPU-hours (14177 s of user and system time) and 35:03.72 on 8 cores. The plan's budget is 3 CPU-hours, so the sign-off is over it by 31 %, which stands in signoff/pending as budget-cpu. On a machine with 2 cores the same run would take about 118 minutes. The table below gives each bench's share, summed over its runs. Each run is one ngspice thread, and its time is the time between the deck and the end of its log, with no core shared.

| Configuration | Bench | Runs | Time (s) |
|---|---|---|---|
| signoff/ermsha.toml | sfdr | 4 | 4917 |
| signoff/ermsha.toml | offset | 30 | 2912 |
| signoff/ermsha.toml | cm_drift | 4 | 1477 |
| signoff/ermsha_amp.toml | settle | 4 | 832 |
| signoff/ermsha.toml | startup | 4 | 816 |
| signoff/ermsha_amp.toml | function | 4 | 802 |
| signoff/ermsha.toml | settle | 4 | 753 |
| signoff/ermsha.toml | function | 4 | 628 |
| signoff/ermsha.toml | power | 1 | 75 |
| signoff/ermsha.toml | pm | 4 | 17 |
| signoff/ermsha.toml | noise | 4 | 11 |
| both | faults, DRC, LVS, extraction, build and tests | | 936 |

The long decks keep a step limit of 0.2 ns (sfdr, offset, function and the fast run of settle) or 4 ns (cm_drift, power, startup), because the sequencer's flip-flops stop ngspice at 1 ns in a fraction of the runs (doc/notes/sequencer-timestep-stops.md). `make sim` takes about 24 minutes on one core, most of it the sfdr run.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell ermsha.sp |
| rtl/, synth/ | the sequencer in SystemVerilog and its Yosys script |
| layout/ | the gdstk script of the drawn core, its PCell generator and its plot |
| benches/ | the sign-off benches (plain ngspice decks) and block benches in benches/blocks, run from a folder build/work/NAME |
| ermsha/ | the measurements (SFDR, rail scan, gain, drift), the gm/ID sweep, the gate-netlist converter, the extraction merge, the noise breakdown, the crossings script and the plot script |
| tests/ | pytest suite, with its own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design notes and the attempts on rows |
