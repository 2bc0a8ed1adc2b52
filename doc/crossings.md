# ermsha at the crossings of its ranges

## 1 Crossings

The specification allows a supply of 1.08 to 1.32 V, a temperature of -20 to 85 C and every process and passive corner of the kit. The four locked corners (tt, ss_cold, ss_hot and ff_cold) pair slow devices with slow passives and fast devices with fast passives, and they put the fast corner at high supply and low temperature. The crossings take the combinations that the ranges allow and the locked corners leave out. Each block's short bench is run once at each crossing, outside CI.

The crossings are listed in the table below. The passive corner sets the res, cap and hbt sections of the kit together, as the locked corners do.

| Crossing | Devices | vdd | Temperature | Passives | What it crosses |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs | slow and cold |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| ss_bcs | ss | 1.08 V | 85 C | bcs | slow devices against fast passives |
| ff_wcs | ff | 1.32 V | -20 C | wcs | fast devices against slow passives |
| ff_cold_vx_low | ff | 1.08 V | -20 C | bcs | ff_cold with vx at its lowest, 0.217 vdd or near 0.234 V |

The slow and cold crossing equals the locked ss_cold corner. It is run under a name of its own so that the table is complete.

The whole-circuit benches function, settle, pm, noise, power and startup run at the first four crossings. The noise bench runs at 85 C at each of them, as its row's `at` sets. The rail scan that covers design review item R2 (rail_excursion of the sfdr bench, at most 50 mV) runs at ff_cold_vx_low, where the summing node starts its dip from the lowest vx. The crossing of ss devices, 1.08 V and -20 C with bcs passives, where the phase drivers' kick grows and no locked corner goes, is a row of the sign-off itself (rail_excursion_ss_cold_bcs) and is not run here. The six block decks of benches/blocks run at all five crossings.

## 2 Running the crossings

`make crossings` builds the extractions and runs `python3 -m ermsha.crossings -j 2`, which simulates the drawn leaves from their extractions as the sign-off does. `--schematic` simulates every block from its schematic. The script writes build/crossings/ermsha.toml, which is signoff/ermsha.toml with the crossings added as [[corner]] entries, and runs `signoff sim build/crossings/ermsha.toml BENCH --corner NAME --out build/crossings/NAME/BENCH` for each whole-circuit bench. Each block deck is copied into build/work/NAME with its corner lines set to the crossing, beside the kit's .spiceinit, and run with `ngspice -b` and PDK=ihp-sg13g2. Every printed figure, row verdict and flag is collected in build/crossings/summary.txt.

The options are listed below.

| Option | Effect |
|---|---|
| --corner A,B | only these crossings |
| --bench A,B | only these benches or block decks |
| -j N | N runs at once, each on one core |
| --schematic | every block from its schematic, even where the configuration names a layout |

The script exits with 1 when a simulation fails, which is an ngspice error, a stopped run or a printed figure that is missing, and it names each such run. A missed row and a deck's own error line are listed as flags and leave the exit status alone. Each log begins with a digest of the netlists (spice/*.sp and the sequencer's gate netlist) and one of the decks, and the summary lists the versions whenever they differ between jobs.

The hand runs of the block decks differ from the committed decks in three ways:

- The copied .spiceinit gets `set num_threads=1`, as signoff's own runs have, because ngspice otherwise runs two threads.
- A deck without the capacitor library (phases.sp, seq.sp and switches.sp) gets the crossing's cap section. The sequencer's gate netlist now carries its wire loads as cparasitic instances, which only that library defines.
- opamp_ol.sp, opamp_cl.sp and switches.sp hold vx at a fixed 0.26 V, so they see the crossing's devices and supply but not its vx.

## 3 The run

The figures in Sections 4 and 5 are from one run of `python3 -m ermsha.crossings -j 2 --schematic`, made on commit 408fbf3, with the noise redesign of the opamp (output stage 266 uA, Cc 7.3 pF) and Cu = 0.6 pF. Every job ran on the same netlists (digest 92b5c61cfc in build/crossings/summary.txt). Other work edited the step limits of the settle and offset decks and the ibias pin window of bias.sp while the run went on, so the jobs ran on four versions of the decks, and the summary lists which job read which.

The configuration names layouts for ermsha_opamp and ermsha_amp_net, which were being drawn during the run, so every block was simulated from its schematic. Without `--schematic` the script follows the configuration, as `signoff run` does, and simulates those two leaves from their extractions.

All 55 jobs ran to the end and none failed. The run took 3781 s of CPU over its jobs and 31.5 minutes on two cores. The rail scan at ff_cold_vx_low took 19.5 minutes of it on one core.

The crossings were not run again after vcn got its decoupling and twice its current (doc/notes/vcn-decoupling-startup.md), nor after the node shunt left the whole-circuit decks. The figures below are those of the earlier opamp, except the three phase rows of Section 5. The phase deck alone was run again after the phase generator's line drivers were sized for their lines and the deck's loads set to the charge that each line takes in the whole circuit (doc/notes/phase-driver-kick.md), by `python3 -m ermsha.crossings --bench phases -j 2 --schematic`, and those rows are from that run.

## 4 Whole-circuit figures

The table below gives the whole-circuit figures at each crossing, with the limit of the locked row beside them. Each figure is from the run of Section 3 at the crossing named in its column. Every row is met on the schematic at every crossing where it was run, except the noise stretch row and model_agreement, which has no model yet and is pending.

| Figure (row) | Limit | slow_cold | ff_hot_low | ss_bcs | ff_wcs | ff_cold_vx_low |
|---|---|---|---|---|---|---|
| gain (function) | 1.98 to 2.02 | 1.9993 | 1.9962 | 1.9963 | 2.0000 | |
| top-plate leakage in amplify (%) | | 0.040 | 0.154 | 0.191 | 0.019 | |
| settling error (settling) | at most 0.4 mV | 0.088 | 0.108 | 0.178 | 0.166 | |
| noise at 85 C (noise) | at most 180 uVrms | 151.9 | 170.2 | 166.4 | 155.3 | |
| noise, stretch (noise_stretch) | at most 130 uVrms | 151.9 | 170.2 | 166.4 | 155.3 | |
| track noise over node kT/C (noise_node_ktc) | at least 1.0 | 1.055 | 1.183 | 1.177 | 1.053 | |
| phase margin in amplify (pm_amplify) | at least 55 deg | 89.0 | 84.6 | 84.8 | 89.3 | |
| phase margin in reset (pm_reset) | at least 45 deg | 86.0 | 69.2 | 73.4 | 70.6 | |
| betar | | 0.445 | 0.448 | 0.445 | 0.449 | |
| power (power, at tt only) | at most 1.8 mW | 1.497 | 1.585 | 1.539 | 1.962 | |
| first valid sample error (startup) | at most 1 mV | 0.0014 | 0.0000 | 0.0024 | 0.0051 | |
| SFDR (sfdr) | at least 66 dBc | | | | | 91.7 |
| rail excursion (rail_excursion) | at most 50 mV | | | | | 6.4 |

The function bench was also run once at the locked ss_cold corner on the same netlists (`signoff sim build/crossings/ermsha.toml function --corner ss_cold --schematic`), and it printed the same figures as slow_cold to every digit (gain 1.9993, leakage 0.040405 %). The noise stretch row of 130 uVrms is missed at every crossing. The power row holds at tt only, so the figures at the crossings are for reference. At ff_wcs, with 1.32 V and the fast devices, the supply power is 1.962 mW.

At ff_cold_vx_low vx is 233 mV. The worst terminal of the rail scan is the top plate tp, which reaches 6.4 mV below vss at 3.13 us. The summing nodes stay at least 39.5 mV above vss, and vx falls to 187 mV at its lowest. The last three figures were read from the rails.dat of that run.

## 5 Block figures

The block decks give the figures in the table below, from the run of Section 3. The bound beside each is the budget of the architecture or the deck's own check, since no locked row reads these decks.

| Block figure | Bound | slow_cold | ff_hot_low | ss_bcs | ff_wcs | ff_cold_vx_low |
|---|---|---|---|---|---|---|
| vx (bias), mV | 0.217 vdd | 232.6 | 241.6 | 239.5 | 283.1 | 233.0 |
| vx over vdd (bias) | | 0.215 | 0.224 | 0.222 | 0.215 | 0.216 |
| ibias pin (bias), V | 0.4 to 0.8 | 0.417 | 0.528 | 0.425 | 0.755 | 0.515 |
| bias supply current, uA | | 65.9 | 79.1 | 78.6 | 72.9 | 75.6 |
| vx back within 1 mV after a 20 mV kick on 3 pF, ns | | 10.6 | 11.3 | 11.3 | 9.5 | 8.8 |
| S1 on-resistance (switches), ohm | near 100 | 77.7 | 81.8 | 90.7 | 53.7 | 68.8 |
| Sr, Sa on-resistance (switches), ohm | | 3817, 3047 | 2375, 1931 | 3592, 2881 | 1262, 1029 | 2321, 1883 |
| betar (switches) | 0.45 | 0.444 | 0.448 | 0.445 | 0.449 | 0.448 |
| smallest non-overlap gap (phases), ns | at least 1 | 1.94 | 1.89 | 2.40 | 1.17 | 1.53 |
| longest delay from amp (phases), ns | at most 10 | 7.33 | 7.38 | 9.25 | 4.49 | 5.76 |
| pha_late after pha (phases), ns | 3 to 6.3 | 4.70 | 5.06 | 6.16 | 3.01 | 3.79 |
| clk to amp (seq), ns | | 0.46 to 0.49 | 0.29 to 0.30 | 0.44 to 0.46 | 0.21 to 0.22 | 0.31 to 0.32 |
| sequencer checks pass (seq) | 1 | 1 | 1 | 1 | 1 | 1 |
| opamp DC gain at 0.43, 0.66, 0.88 V (opamp_ol), dB | at least 70 | 84.0, 84.5, 80.9 | 78.5, 79.5, 74.1 | 78.7, 79.8, 74.5 | 85.0, 86.3, 86.1 | 83.9, 84.3, 80.8 |
| opamp supply current (opamp_ol), uA | | 665 | 697 | 679 | 707 | 686 |
| phase margin at beta 0.48 (opamp_ol), deg | | 82.8 | 77.4 | 77.9 | 82.9 | 77.9 |
| reset-loop phase margin (opamp_cl), deg | at least 45 | 78.6 | 73.1 | 73.5 | 78.8 | 74.1 |
| settling of a 0.2 V step to 0.4 mV (opamp_cl), ns | at most 450 | 76.7 | 74.5 | 77.1 | 71.9 | 85.7 |

The phase and switch decks load no passive devices, so at ss_bcs they run exactly as at the locked ss_hot corner, and at ff_wcs exactly as at ff_cold. The sequencer's wire loads follow the capacitor corner.

## 6 Failures and proposals

No block stopped working at a crossing, and no row was missed there apart from the noise stretch row. The items below are what the crossings showed beyond the rows.

**Phase-generator delay at ss and 85 C.** The longest delay from the amp edge is 9.25 ns at ss_bcs, and pha_late follows pha by 6.16 ns there. The inverter chains are slowest at ss and 85 C, not at -20 C, because their drive falls with mobility as the temperature rises. The phase deck loads no passive devices, so the locked ss_hot corner runs the same deck and gives the same figures. The budget is therefore stated at ss and 85 C, where the phases take no more than 10 ns in all from the amp edge. The 9.3 ns and a pha_late delay of up to 6.2 ns are accepted there, with the settling row as their check, because these delays cut into its time. It holds at ss_bcs with 0.178 mV against 0.4 mV, so the item is closed. No [[spec]] row is added, because signoff runs no bench on the phase generator alone and the settling row already covers its effect.

**Opamp gain at ff_hot_low.** The opamp's DC gain with the output at 0.88 V falls to 74.1 dB at ff_hot_low, below the 74.5 dB at ss_hot quoted in doc/notes/opamp-gain-headroom.md. Fast devices at 85 C and 1.08 V have the lowest output resistance with the least headroom. This is above the 70 dB of the architecture, and the SFDR row judges the effect on the whole circuit, so no row is proposed. The gain note should name ff_hot_low as the worst case.

**Sequencer deck without the capacitor library.** benches/blocks/seq.sp then loaded only the MOS section, while build/seq/ermsha_seq.sp carries its wire loads as cparasitic instances, so the deck stopped with "unknown subckt ... cparasitic" at every crossing until the crossing run gave its copy the capacitor library. The deck has since become the sign-off bench `seq`, which runs on each corner's header with every model section, and `make crossings` now runs it through signoff at each crossing like the other short benches. The figures above predate that change.

**Power at the top of the supply.** The power row is specified at tt only, and the crossings leave it alone. At ff_wcs the power is 1.962 mW, 9 % over the tt limit, because the supply is 1.32 V and the fast devices draw more. This is expected and needs no row.

**ibias pin at the slow crossings.** The pin sits 17 mV above the 0.4 V bound at slow_cold and 25 mV above it at ss_bcs. The bound holds, with little margin at the slow crossings.
