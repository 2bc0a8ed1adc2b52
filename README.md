# ermsha

ermsha is a 1.2 V pseudo-differential sample-and-hold amplifier in IHP SG13G2 for the column-shared readout ADC of an image sensor. It samples a 0.4 Vpp differential column signal driven through 500 ohm per side, multiplies the difference by two and holds it for the next stage at 2.5 MS/s from a 5 MHz clock. No switch is bootstrapped and no switch floats in the signal path. A passively cascaded R-MOSFET track-and-reset network takes the place of the input switch, and each side's opamp is reset into divided feedback instead of being switched off. The datasheet is doc/datasheet.md.

## 1 Block diagram

```
            ermsha_tr (x2)                     ermsha_amp (core)
 inp -500R- R1 -+- R2 -+--- tp --- Cs ---+-- sp --[opamp p]--+--> outp --> next stage
                S1     S2a,S2b           |  Cf to outp, Cx to outn          1 pF + 2 switches
 inn -500R- R1 -+- R2 -+--- tn --- Cs ---+-- sn --[opamp n]--+--> outn
                                         Sr (out to s), Sa (s to vx), dummies on phrb
 clk --> ermsha_seq (sg13g2 cells) --amp--> ermsha_phases --> phr phrb pha pha_late hold holdb
 ibias --> ermsha_bias --> ibp, ibn (10 uA each), vx = 0.26 V
```

## 2 Results

Each figure below is from the schematic (every block at transistor level, the sequencer as sg13g2 cells), from the run named in the last column. A row holds at every corner unless the table says otherwise. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -20 C, bcs). Nothing has been drawn or extracted yet, so no figure is from a layout.

The table below gives each row's limit, its worst figure with the corner where it occurs, and the figure at tt. All figures are from `signoff run signoff/ermsha.toml` (the whole sign-off, 20 minutes of simulation on 8 cores).

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| Differential gain, typical corner | 1.98 to 2.02 | 1.9995 (tt) | 1.9995 | met, schematic |
| Differential gain, every corner | 1.98 to 2.02 | 1.9991 (ff_cold) | 1.9995 | met, schematic |
| SFDR, 1.1328125 MHz, 64 samples | at least 66 dBc | 90.8 dBc (ss_hot) | 97.9 dBc | met, schematic |
| SFDR at typical, stretch | at least 74 dBc | | 97.9 dBc | met, schematic |
| Switch terminal beyond a rail | at most 50 mV | 20.9 mV (ff_cold) | 4.3 mV | met, schematic |
| Settling error after a full-scale step | at most 0.4 mV | 0.27 mV (ss_hot) | 0.21 mV | met, schematic |
| Input-referred noise at 85 C | at most 180 uVrms | 218.6 uVrms (ff_cold) | 206.6 uVrms | not met, schematic estimate |
| Noise, stretch | at most 130 uVrms | 218.6 uVrms (ff_cold) | 206.6 uVrms | not met, schematic estimate |
| Phase margin in amplify | at least 55 deg | 88.1 deg (ff_cold) | 89.8 deg | met, schematic |
| Phase margin in reset | at least 45 deg | 73.8 deg (ff_cold) | 76.6 deg | met, schematic |
| Output common-mode drift, 32 samples | at most 10 mV | 0.0023 mV (tt) | 0.0023 mV | met, schematic |
| Differential output offset, 3 sigma | within 30 mV | -7.4 mV (30 samples at tt) | -7.4 mV | met, schematic |
| Power at 1.2 V, 27 C | at most 1.8 mW | | 1.615 mW | met, schematic |
| First valid sample after a supply ramp | at most 1 mV | 0.0007 mV (ff_cold) | 0.0001 mV | met, schematic |
| Model SFDR and agreement | 66 dBc, 3 dB | | | not built |
| Sequencer bench, reset test, flow | 0 failures, 0 unknowns, no negative slack or violation | | | not built |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The three attempts on it are in doc/attempts/noise.md.

## 3 Set-up and use

The project needs ngspice 45, Yosys with read_slang, GNU make, Python 3.11 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and the sign-off command `signoff`. Two commands from a fresh clone do all that is needed:

| Command | What it does |
|---|---|
| `make sim` | synthesises the sequencer, then runs the whole circuit at tt through the function and sfdr benches and prints their figures |
| `make test` | runs the pytest suite of the measurements and the gate-netlist converter |

Other targets are `make build` (every generated file: the sequencer's gate netlist and its SPICE form, the gm/ID tables in build/gmid), `make signoff` (the whole sign-off), `make plots` (the datasheet plots, from the tt sfdr run of the last `make signoff`) and `make gmid`.

## 4 Sign-off

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/ermsha.toml` runs every bench at every corner of the locked limits in signoff/ermsha.limits.toml and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and CI prints that list before the run.

## 5 Run time

One 68-sample whole-circuit run at tt (the sfdr bench, 27.0 us of simulated time with every block at transistor level and the sequencer as sg13g2 cells) took 948 s of CPU time on one thread, measured with `time ngspice -b` on the deck that `signoff run` wrote. The whole sign-off took 20 minutes on 8 cores (`signoff run signoff/ermsha.toml`, spec 1180 s). The whole of CI (`bash .ci/run` in a fresh clone, with an empty HOME) took 1280 s on the same 8 cores, of which the sign-off was 1269 s.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell ermsha.sp |
| rtl/, synth/ | the sequencer in SystemVerilog and its Yosys script |
| benches/ | the sign-off benches (plain ngspice decks) and block benches in benches/blocks, run from a folder build/work/NAME |
| ermsha/ | the measurements (SFDR, rail scan, gain, drift), the gm/ID sweep, the gate-netlist converter and the plot script |
| tests/ | pytest suite, with its own inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the attempts on unmet rows |
