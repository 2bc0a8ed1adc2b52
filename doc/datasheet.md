# ermsha datasheet

## 1 Description

ermsha is a pseudo-differential sample-and-hold amplifier for the column-shared readout ADC of an image sensor, built from IHP SG13G2 low-voltage devices. It samples a 0.4 Vpp differential column signal, multiplies the difference by two and holds it for the next stage at 2.5 MS/s. The supply is 1.08 to 1.32 V over -20 to 85 C.

Each side has a two-section R-MOSFET track-and-reset network in place of an input switch, a sampling capacitor Cs and a single-ended two-stage opamp. The opamp is never switched off. In reset it sits in feedback divided by two switches, Sr and Sa, so its output rests near vx. In amplify the top plate of Cs is pulled to vss and its charge moves onto the feedback capacitor Cf and the cross-coupled capacitor Cx of the other side. No switch is bootstrapped and every switch is an NMOS with a terminal at vss or near vx.

## 2 Ports

The top cell `ermsha` (spice/ermsha.sp) has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | 0.4 Vpp differential, common mode 0.40 V, from 500 ohm per side |
| outp, outn | output | held difference at a gain of 2, common mode vx + 0.40 V |
| clk | input | 5 MHz, 50 % duty, 0.5 ns edges |
| rst_n | input | asynchronous reset, active low |
| ibias | input | 10 uA sunk by the user, pin at 0.42 to 0.76 V over the corners, within 0.4 to 0.8 V (benches/blocks/bias.sp) |
| hold, holdb | output | non-overlapping phases for the next stage, hold falls first |
| valid | output | high from the fourth amplify phase after reset |

## 3 Operation

One sample takes two clock periods. The sequencer divides clk by two into `amp`, and the phase generator makes the non-overlapping phases in the table below from it.

| Phase | High during | Drives |
|---|---|---|
| phr | track | Sr and Sa, so each opamp sits in feedback divided by betar = 0.45 |
| hold | amplify, rising before pha and falling first | the next stage's sampling switch |
| pha | amplify | S1 and the weak S2a |
| pha_late | amplify, 3 to 5 ns after pha | the strong S2b |
| phrb, holdb | complements | dummies on the summing nodes, the next stage's second switch |

The sample is taken when phr falls, at the summing node, so its charge injection does not depend on the signal. When pha rises the top plates fall over about 5 ns and Cf dVo + Cx dVo' = -Cs dVtop on each side. This gives a differential gain of Cs/(Cf - Cx) = 2 and a common-mode gain of Cs/(Cf + Cx) = 1, with Cs = 4 Cu, Cf = 3 Cu and Cx = Cu (Cu = 0.6 pF). The outputs reset to vx in every cycle, so the output common mode cannot walk.

In reset the opamp offset reaches the output with weight 1/betar. The frozen reset noise reaches the input with weight abs(Csum/(Cf - Cx) - 1/betar)/2, which is near one.

## 4 Blocks

The blocks are hand-written SPICE subcircuits, sized from the gm/ID tables that `make gmid` writes into build/gmid. The table below lists the main sizes. The reason for each size stands beside the device in its file.

| Block | File | Main sizes |
|---|---|---|
| Track-and-reset | spice/ermsha_tr.sp | R1 = R2 = 2.5 kohm rhigh, S1 and S2b w=10u (91 ohm at ss_hot), S2a w=0.6u (1.2 k at tt), on-resistances from benches/blocks/switches.sp |
| Amplifier core | spice/ermsha_amp.sp, spice/ermsha_amp_net.sp | 16 units of cap_cmim 20 x 20 um (0.6 pF), Sr w=0.68u (1.9 k at tt), Sa w=0.82u (1.6 k at tt), dummies w=0.75u |
| Opamp | spice/ermsha_opamp.sp | PMOS pair 240u/0.4u at 236 uA (gm/ID 19), sinks of 192 uA at L = 4 um, NMOS cascodes 900u/0.8u at 74 uA, output stage 266 uA, Cc = 7.3 pF to the NMOS cascode source, DC gain of 74.5 to 86 dB over the output range at the four corners (benches/blocks/opamp_ol.sp) |
| Bias | spice/ermsha_bias.sp | 10 uA to each opamp, vx = 0.217 vdd from an rhigh divider, regulated follower with 2 pF |
| Phases | spice/ermsha_phases.sp | inverter chains in sg13_lv devices, long-channel delay stages for the gaps |
| Sequencer | rtl/ermsha_seq.sv | toggle flip-flop and a two-bit count, 11 sg13g2 cells |

## 5 Layout

The drawn core ermsha_amp holds both opamps, the capacitor array of both sides and every switch at the summing nodes. It is drawn by a gdstk script (layout/ermsha_layout.py, `make layout`) from the kit's PCells, as two leaf cells joined by abutment: ermsha_opamp, placed twice and mirrored, and ermsha_amp_net between them. layout/README.md describes the floorplan and the wiring.

The array has 6 x 6 units of 0.6 pF. The 16 units of both sides fill the 4 x 4 core, and a ring of 20 dummy units with both plates at vss surrounds it. Cs of each side is placed in common centroid about the array's centre, and Cf and Cx of the two sides are mirrored about the array's vertical axis, because with 4, 3 and 1 units per side only Cs can share the centre of an even array. Every unit is wired alike, and the summing nodes take the top plates. The input pair is placed in common centroid with a dummy finger at each end, and the folding sinks, the mirror load and both cascode pairs are interdigitated.

The figures of the drawn core are listed below. They are from the analog configuration (`signoff run signoff/ermsha_amp.toml`), whose extraction signoff also simulates.

| Figure | Value |
|---|---|
| DRC errors, kit KLayout deck | 0 |
| LVS of ermsha_amp against its schematic | match |
| Area of ermsha_amp (562.9 x 242.4 um) | 135,591 um2 |
| Wiring capacitance of the extraction (ermsha_amp.wiring_fF) | 4140 fF |
| Wiring that the assembly adds to its leaves | about 14 fF, the vdd line over the top |

The plot below shows the assembly, drawn from build/gds/ermsha_amp.gds by `make layout-png`.

![Drawn core](img/layout.png)

## 6 Performance

The table below gives the figures of each row at each corner, from `bash .ci/run` in a fresh clone. The rows of signoff/ermsha.toml simulate the two drawn leaves of the core from their extractions and the other blocks from their schematics, and the rows marked core simulate the whole drawn core from its extraction (signoff/ermsha_amp.toml). The noise row runs every corner at 85 C.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| differential gain | 1.98 to 2.02 | 1.9993 | 1.9993 | 1.9989 | 1.9993 |
| differential gain, core | 1.98 to 2.02 | 1.9993 | 1.9993 | 1.9989 | 1.9993 |
| sFDR (dBc) | at least 66 | 94.1 | 94.3 | 92.5 | 93.2 |
| switch terminal beyond a rail (mV) | at most 50 | 4.4 | 10.9 | 2.2 | 13.5 |
| settling error (mV) | at most 0.4 | 0.146 | 0.092 | 0.196 | 0.100 |
| settling error, core (mV) | at most 0.4 | 0.154 | 0.092 | 0.195 | 0.100 |
| input-referred noise at 85 C (uVrms) | at most 180 | 158.8 | 151.0 | 151.0 | 169.4 |
| track noise over node kT/C, at 85 C | at least 1 | 1.098 | 1.043 | 1.043 | 1.163 |
| phase margin in amplify (deg) | at least 55 | 83.7 | 85.8 | 85.2 | 81.2 |
| phase margin in reset (deg) | at least 45 | 69.4 | 83.3 | 74.9 | 66.7 |
| output common-mode drift (mV) | at most 10 | 0.0070 | 0.0014 | 0.0018 | 0.0042 |
| first valid sample error (mV) | at most 1 | 0.0001 | 0.0000 | 0.0107 | 0.0004 |
| top-plate leakage in amplify (%) | | 0.050 | 0.040 | 0.083 | 0.046 |
| betar | | 0.447 | 0.444 | 0.445 | 0.449 |
| track term of the noise (uV) | | 101.3 | 96.2 | 96.2 | 107.2 |
| amplify term of the noise (uV) | | 122.3 | 116.4 | 116.4 | 131.2 |

At tt the power is 1.747 mW against 1.8 mW, and the differential output offset of 30 fixed-seed mismatch samples is 4.5 mV at 3 sigma against 30 mV. The opamp's DC gain over the output range of 0.43 to 0.88 V is 74.5 dB at worst (ss_hot, 0.88 V) at the four corners and 74.1 dB at the ff_hot_low crossing (benches/blocks/opamp_ol.sp, doc/crossings.md). The schematic of the redesigned circuit gave 171.0 uVrms of noise at ff_cold, and the extracted leaves give 169.4 uVrms, because the extraction's summing-node capacitance and couplings differ from the estimated wire loads.

The plots below are from the tt run of the sfdr bench in that sign-off, drawn by ermsha/plots.py, which `make plots` runs.

![Held output spectrum](img/spectrum.png)

![Differential output](img/output.png)

## 7 Changes from the 0.9 V original

The technique comes from the 0.9 V, 5 MS/s two-stage algorithmic ADC in 0.18 um CMOS described in the reference journal paper, Sections III.A and III.B. The changes below follow from the different process, supply and function.

| Original | ermsha | Reason |
|---|---|---|
| MDAC with a reference capacitor of Cs/8 | plain gain of two, Cs = 4 Cu, Cf = 3 Cu, Cx = Cu | a sample-and-hold needs no reference injection, so no 1:8 capacitor spread and no calibration of it |
| opamp input common mode of 112.5 mV (vdd/8) | vx = 0.217 vdd, 0.26 V at 1.2 V | keeps the summing node above vss when the top plates fall, and leaves headroom for the PMOS pair at 1.08 V |
| one reset switch per top plate | S2 split into a weak device on pha and a strong one on pha_late | the top plate falls over about 5 ns, which limits the summing-node dip |
| reset-phase switch added for phase margin | betar = 0.45 set by the width ratio of Sr and Sa (1.9 k and 1.6 k at tt in benches/blocks/switches.sp) | betar weighs both the opamp offset and the frozen noise, so it is a design number. The switches must reset the 5 pF summing node within the phase but limit the charge that each reset dumps into vx |
| 30 MHz clock, six cycles per conversion | 5 MHz clock divided by two | one sample and one hold per two clock periods |
| cascode compensation into the folding node | the same, with wide NMOS cascodes at 74 uA and Cc = 7.3 pF | the folding node must stay low in impedance against Cc, or its noise reaches the output above the loop bandwidth. Cc grows with gm1 to meet the noise row at the same bandwidth (doc/attempts/noise.md) |
| background radix calibration | none in this block | the calibrated cyclic ADC is later work |

## 8 Verification

Each row of the specification has a plain ngspice bench in benches/, run by `signoff run signoff/ermsha.toml` at tt, ss_cold, ss_hot and ff_cold, with the two drawn leaves of the core simulated from their extractions and the other blocks from their schematics. `signoff run signoff/ermsha_amp.toml` checks the drawn core for DRC and LVS and runs the function and settle benches on the extraction of the whole core. The whole-circuit benches drive the top cell through 500 ohm per side, with the clock through 50 ohm and its 0.5 ns edges, the 10 uA bias sink, and the next stage's 1.0 pF per side whose far plate is switched to 0.26 V on hold and on holdb. The benches are listed below.

| Bench | Figures | Method |
|---|---|---|
| function | gain, leakage_pct | five levels, one sample each, least-squares fit of the held difference |
| sfdr | sfdr_dbc, rail_excursion_mv | 64 coherent samples at 29/64 of fs after three warm-up samples, and a scan of every switch terminal once the supply is up |
| settle | error_mv | full-scale steps, against the same sequence with tclk 20 times longer |
| noise | noise_uvrms | .noise of the charge frozen on each summing node in reset, plus the amplify-phase output noise over the gain, at 85 C |
| pm | amplify_deg, reset_deg | both loops broken at the opamp gates, difference and common mode |
| cm_drift | drift_mv | output common mode over 32 samples from the first valid one, mid-scale input |
| offset | offset_mv | fifth held sample at zero input, 30 fixed-seed mismatch samples |
| power | power_mw | average supply power over four samples after four |
| startup | first_valid_error_mv | 10 us supply ramp, first valid sample against the tenth |

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an estimate from two .noise runs. It adds the two phases as if they were uncorrelated, which overstates the opamp noise below the sample rate.

Two planted faults check that the sign-off sees a slip. tests/faults/tr_r2_from_input.patch wires R2 of the track-and-reset network from the column input, which the function row catches, and tests/faults/layout_cx_top_plate.patch puts each Cx top plate on the other side's summing node in the layout script, which LVS catches. The blocks were also run at the crossings of the specification's ranges, outside CI (doc/crossings.md).

## 9 Open items

Every row and part that is not met or not built yet stands in signoff/pending with its figure. These are the behavioural model and its two rows, the sequencer's Icarus bench, reset test and OpenROAD flow with their rows, the model's fault and the logic fault, and the CPU time of the sign-off, which is over the plan's 3 CPU-hours. The attempts on a row are kept in doc/attempts, and each design failure met so far has a note in doc/notes.

The phase generator's longest delay after the amp edge is 9.4 ns at ss and 85 C, against the 8 ns that the plan states at ss_cold, where it is 7.45 ns (doc/crossings.md). The settling row holds there and covers its effect.
