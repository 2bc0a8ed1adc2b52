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
| hold, holdb | output | non-overlapping phases for the next stage, hold falls first, each carrying at least 20 fF besides the next stage's switch gates (below) |
| valid | output | high from the fourth amplify phase after reset |

Each driver of hold and holdb kicks its line beyond a rail at the start of each edge through its gate-drain capacitance, and the next stage's switch gates alone give the kick little to divide into. With the next stage of the benches (benches/harness.inc, a 2u NMOS on hold and one on holdb per side) and nothing else on the lines, holdb rose above vdd by 58.7, 81.4, 61.4 and 56.8 mV at tt, ss_cold, ss_hot and ff_cold, and by 81.4 mV at ss, 1.08 V and -20 C with bcs passives (the `make rails` bench and the rails_bcs bench, with the harness's two 20 fF capacitors set to 1e-18 F). At that crossing the rails_bcs bench reads 56.9, 49.4, 43.6 and 39.0 mV with the capacitors at 10, 15, 20 and 25 fF. So each line must carry at least 20 fF to vss besides the switch gates, as wire or as a capacitor, and the harness carries 20 fF on each. With 20 fF the sfdr record's rail scan reads holdb at 37.1, 43.5, 35.6 and 37.6 mV at tt, ss_cold, ss_hot and ff_cold, and the rails_bcs bench 43.6 mV at the crossing, in the CI of Section 6. The phase generator's delays and gaps of Section 3 are checked with 60 fF on each of these lines (benches/blocks/phases.sp), so the load should lie between 20 and 60 fF.

## 3 Operation

One sample takes two clock periods. The sequencer divides clk by two into `amp`, and the phase generator makes the non-overlapping phases in the table below from it.

| Phase | High during | Drives |
|---|---|---|
| phr | track | Sr and Sa, so each opamp sits in feedback divided by betar = 0.45 |
| hold | amplify, rising before pha and falling first | the next stage's sampling switch |
| pha | amplify | S1 and the weak S2a |
| pha_late | amplify, 3 to 6.3 ns after pha | the strong S2b |
| phrb, holdb | complements | dummies on the summing nodes, the next stage's second switch |

The phases take no more than 10 ns in all from the amp edge at ss and 85 C, where the inverter chains are slowest. There the longest delay is 9.3 ns and pha_late follows pha by 6.2 ns (benches/blocks/phases.sp at the ss_bcs crossing, `python3 -m ermsha.crossings --bench phases -j 2 --schematic`, doc/crossings.md Section 5). That time comes out of amplify, and the settling row is its check.

The sample is taken when phr falls, at the summing node, so its charge injection does not depend on the signal. When pha rises the top plates fall over about 5 ns and Cf dVo + Cx dVo' = -Cs dVtop on each side. This gives a differential gain of Cs/(Cf - Cx) = 2 and a common-mode gain of Cs/(Cf + Cx) = 1, with Cs = 4 Cu, Cf = 3 Cu and Cx = Cu (Cu = 0.6 pF). The outputs reset to vx in every cycle, so the output common mode cannot walk.

The sequencer holds amp low while rst_n is low, and valid rises with the fourth amplify phase after rst_n is released. The held output is valid at each falling edge of hold once valid is high.

In reset the opamp offset reaches the output with weight 1/betar. The frozen reset noise reaches the input with weight abs(Csum/(Cf - Cx) - 1/betar)/2, which is near one.

## 4 Blocks

The blocks are hand-written SPICE subcircuits, sized from the gm/ID tables that `make gmid` writes into build/gmid. The table below lists the main sizes. The reason for each size stands beside the device in its file.

| Block | File | Main sizes |
|---|---|---|
| Track-and-reset | spice/ermsha_tr.sp | R1 = R2 = 2.5 kohm rhigh, S1 and S2b w=10u (91 ohm at ss_hot), S2a w=0.6u (1.2 k at tt), on-resistances from benches/blocks/switches.sp |
| Amplifier core | spice/ermsha_amp.sp, spice/ermsha_amp_net.sp | 16 units of cap_cmim 20 x 20 um (0.6 pF), Sr w=0.68u (1.9 k at tt), Sa w=0.82u (1.6 k at tt), dummies w=0.75u |
| Opamp | spice/ermsha_opamp.sp | PMOS pair 240u/0.4u at 236 uA (gm/ID 19), sinks of 192 uA at L = 4 um, NMOS cascodes 900u/0.8u at 74 uA with their gate line vcn at 10 uA and 2000 um2 of NMOS gate, output stage 266 uA, Cc = 7.3 pF to the NMOS cascode source, DC gain of 74.5 to 86 dB over the output range at the four corners (benches/blocks/opamp_ol.sp) |
| Bias | spice/ermsha_bias.sp | 10 uA to each opamp, vx = 0.217 vdd from an rhigh divider, regulated follower with 2 pF |
| Phases | spice/ermsha_phases.sp | inverter chains in sg13_lv devices, long-channel delay stages for the gaps, line drivers sized for their lines (2u/4u on phr and pha, 1.3u/2.6u on phrb, 1.5u/3u on pha_late) so that their gate-drain kick stays small |
| Sequencer | rtl/ermsha_seq.sv | toggle flip-flop and a two-bit count, 11 sg13g2 cells in the SPICE netlist, 4 registers and 7 logic cells after the OpenROAD flow |
| Model | model/ermsha_model.sv | real-number model of the whole sample-and-hold, parameters from the block decks in benches/model at each corner |

## 5 Layout

The drawn core ermsha_amp holds both opamps, the capacitor array of both sides and every switch at the summing nodes. It is drawn by a gdstk script (layout/ermsha_layout.py, `make layout`) from the kit's PCells, as two leaf cells joined by abutment: ermsha_opamp, placed twice and mirrored, and ermsha_amp_net between them. layout/README.md describes the floorplan and the wiring.

The array has 6 x 6 units of 0.6 pF. The 16 units of both sides fill the 4 x 4 core, and a ring of 20 dummy units with both plates at vss surrounds it. Cs of each side is placed in common centroid about the array's centre, and Cf and Cx of the two sides are mirrored about the array's vertical axis, because with 4, 3 and 1 units per side only Cs can share the centre of an even array. Every unit is wired alike, and the summing nodes take the top plates. The input pair is placed in common centroid with a dummy finger at each end, and the folding sinks, the mirror load and both cascode pairs are interdigitated. Substrate ties stand at both ends of every bank and between its chunks, so that no part of N+Activ lies more than 18.3 um from a tie, against the 20 um of LU.b (`make latchup`).

The figures of the drawn core are listed below. They are from the analog configuration (`signoff run signoff/ermsha_amp.toml`), whose extraction signoff also simulates, except the LU.b row, which is from `make latchup` (Section 11).

| Figure | Value |
|---|---|
| DRC errors, kit KLayout deck | 0 |
| Parts of N+Activ beyond 20 um of a substrate tie, each drawn cell (`make latchup`) | 0 |
| Farthest part of N+Activ from a substrate tie (`make latchup`) | 18.3 um |
| LVS of ermsha_amp against its schematic | match |
| Area of ermsha_amp (578.5 x 273.9 um) | 157,501 um2 |
| Wiring capacitance of the extraction (ermsha_amp.wiring_fF) | 4707 fF |
| Wiring that the assembly adds to its leaves | about 15 fF, the vdd line over the top |

The plot below shows the assembly, drawn from build/gds/ermsha_amp.gds by `make layout-png`.

![Drawn core](img/layout.png)

## 6 Performance

The table below gives the figure of each row at each corner on two netlists and from the model. The leaves column is `bash .ci/run` in a fresh clone of 0765c88 (signoff/ermsha.toml, with the two drawn leaves extracted and the other blocks from their schematics), the core column is the same CI (signoff/ermsha_amp.toml, the whole drawn core extracted), and the model column is the model without noise at the corner's block parameters, from the sfdr bench of the same CI. The whole-circuit decks run the sequencer's logic form, and the sequencer row runs its gate netlist alone. The noise row runs every corner at 85 C. The schematic of this tree was not run through the benches, so no schematic column is given.

| Row | Limit | Corner | Leaves extracted | Core extracted | Model |
|---|---|---|---|---|---|
| Differential gain | 1.98 to 2.02 | tt | 1.9988 | 1.9988 |  |
| Differential gain | 1.98 to 2.02 | ss_cold | 1.9988 | 1.9988 |  |
| Differential gain | 1.98 to 2.02 | ss_hot | 1.9978 | 1.9978 |  |
| Differential gain | 1.98 to 2.02 | ff_cold | 1.9990 | 1.9991 |  |
| SFDR (dBc) | at least 66 | tt | 117.4 |  | 116.6 |
| SFDR (dBc) | at least 66 | ss_cold | 115.4 |  | 114.0 |
| SFDR (dBc) | at least 66 | ss_hot | 96.8 |  | 97.7 |
| SFDR (dBc) | at least 66 | ff_cold | 116.5 |  | 116.3 |
| Switch terminal beyond a rail (mV) | at most 50 | tt | 37.1 |  |  |
| Switch terminal beyond a rail (mV) | at most 50 | ss_cold | 43.5 |  |  |
| Switch terminal beyond a rail (mV) | at most 50 | ss_hot | 35.6 |  |  |
| Switch terminal beyond a rail (mV) | at most 50 | ff_cold | 37.6 |  |  |
| Switch terminal beyond a rail, bcs passives (mV) | at most 50 | ss_cold | 43.6 |  |  |
| Settling error (mV) | at most 0.4 | tt | 0.055 | 0.055 |  |
| Settling error (mV) | at most 0.4 | ss_cold | 0.082 | 0.082 |  |
| Settling error (mV) | at most 0.4 | ss_hot | 0.041 | 0.042 |  |
| Settling error (mV) | at most 0.4 | ff_cold | 0.057 | 0.058 |  |
| Noise at 85 C, 1 kHz to 10 GHz (uVrms) | at most 180 | tt | 156.1 |  |  |
| Noise at 85 C, 1 kHz to 10 GHz (uVrms) | at most 180 | ss_cold | 147.7 |  |  |
| Noise at 85 C, 1 kHz to 10 GHz (uVrms) | at most 180 | ss_hot | 147.7 |  |  |
| Noise at 85 C, 1 kHz to 10 GHz (uVrms) | at most 180 | ff_cold | 167.4 |  |  |
| Track noise over node kT/C | at least 1 | tt | 1.095 |  |  |
| Track noise over node kT/C | at least 1 | ss_cold | 1.039 |  |  |
| Track noise over node kT/C | at least 1 | ss_hot | 1.039 |  |  |
| Track noise over node kT/C | at least 1 | ff_cold | 1.162 |  |  |
| Phase margin, amplify (deg) | at least 55 | tt | 70.0 |  |  |
| Phase margin, amplify (deg) | at least 55 | ss_cold | 71.8 |  |  |
| Phase margin, amplify (deg) | at least 55 | ss_hot | 72.7 |  |  |
| Phase margin, amplify (deg) | at least 55 | ff_cold | 66.6 |  |  |
| Phase margin, reset (deg) | at least 45 | tt | 67.0 |  |  |
| Phase margin, reset (deg) | at least 45 | ss_cold | 76.0 |  |  |
| Phase margin, reset (deg) | at least 45 | ss_hot | 73.5 |  |  |
| Phase margin, reset (deg) | at least 45 | ff_cold | 63.3 |  |  |
| Common-mode drift (mV) | at most 10 | tt | 0.0340 |  |  |
| Common-mode drift (mV) | at most 10 | ss_cold | 0.0377 |  |  |
| Common-mode drift (mV) | at most 10 | ss_hot | 0.0159 |  |  |
| Common-mode drift (mV) | at most 10 | ff_cold | 0.0233 |  |  |
| First valid sample error (mV) | at most 1 | tt | 0.0626 |  |  |
| First valid sample error (mV) | at most 1 | ss_cold | 0.0251 |  |  |
| First valid sample error (mV) | at most 1 | ss_hot | 0.0422 |  |  |
| First valid sample error (mV) | at most 1 | ff_cold | 0.0098 |  |  |
| Sequencer gate netlist, failed checks | 0 | tt | 0 |  |  |
| Sequencer gate netlist, failed checks | 0 | ss_cold | 0 |  |  |
| Sequencer gate netlist, failed checks | 0 | ss_hot | 0 |  |  |
| Sequencer gate netlist, failed checks | 0 | ff_cold | 0 |  |  |

At tt the power is 1.759 mW against 1.8 mW on the extracted leaves, with the sequencer's gate netlist, and the power deck counts 4 hold falls in its averaging window. The differential output offset of 30 fixed-seed mismatch samples is 5.2 mV at 3 sigma against 30 mV. The draws follow the order of the devices in the extracted netlists, and another order has given 5.7 mV, so the figure is good to about 10 % (doc/notes/folding-sink-substrate-ties.md). The opamp's DC gain over the output range of 0.43 to 0.88 V is 75.2 dB at worst (ss_hot) in the model bench. The model's SFDR is within 1.40 dB of the transistors' at every corner, against 3 dB.

The table below gives the margin of each loop, broken at the opamp outputs (Section 11), from the pm bench of the same CI. The common-mode loop, whose feedback factor (Cf + Cx)/Csum is twice that of the difference, sets the amplify margin at every corner.

| Loop | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Amplify, common mode (deg) | 70.0 | 71.8 | 72.7 | 66.6 |
| Amplify, difference (deg) | 82.0 | 82.9 | 83.0 | 80.4 |
| Reset, common mode (deg) | 67.0 | 80.0 | 73.6 | 63.3 |
| Reset, difference (deg) | 72.2 | 76.0 | 73.5 | 69.1 |

The next stage's holdb sets the rail excursion at every corner, with the 20 fF of Section 2 on each of hold and holdb. The output of each driver of a phase line, hold or holdb rises above vdd at the start of its falling edge, and falls below vss at the start of its rising edge, through the driver's gate-drain capacitance, and phr is also lifted by phrb, which runs beside it in the drawn core. The phase drivers are sized for their lines to keep the kick small (doc/notes/phase-driver-kick.md), and hold and holdb need the load of Section 2. In the record each line is beyond a rail by over 1 mV at the start of its edges for 0.12 ns or less at a time, and phrb, whose edges are slower, for up to 0.33 ns. pha_late also dips below vss by up to 9.2 mV for up to 0.47 ns when pha rises, before its own edge, because release_n falls then and pha_late is the gate of its release pair. Over the top half of every peak the record's own steps are 15 ps or less, 28 ps on phrb. The four phase lines stay within 28.2 mV of the rails (phr at ff_cold) and hold within 33.1 mV (ss_cold). The kick grows with slow, cold devices at 1.08 V and with fast passives, which no locked corner combines. There the row rail_excursion_ss_cold_bcs reads 43.6 mV on holdb from benches/rails.sp, whose steps are 3.4 ps or less wherever a phase line, hold or holdb is beyond a rail by over 1 mV, and the row rail_steps_ss_cold_bcs holds every such step to the deck's breakpoint spacing of 6.25 ps. The same deck at the four corners' own passives (`make rails`) reads 37.0, 43.6, 36.3 and 37.4 mV, within 0.7 mV of the record's scan. The sources and drains of the switches stay within 11.7 mV of the rails, at ss_cold.

The noise rows integrate both .noise runs from 1 kHz to 10 GHz, so noise below 1 kHz is not counted. The opamp's 1/f noise is a large share of the figure, and a band that starts lower gives a larger one.

The SFDR of every corner is set by its third harmonic. The record runs at reltol=1e-6 at tt, ss_cold and ff_cold and at 1e-5 at ss_hot (doc/notes/held-sample-tolerance-floor.md, Section 5). At tt the figure has converged at 1e-6, and at ss_hot at 1e-5, where its third harmonic is about 6 uV. At ss_cold and ff_cold the third harmonic is below 1 uV, and the figure moves by several dB between 1e-5, 1e-6 and 1e-7 (111.4, 116.7 and 113.6 dBc at ss_cold with the logic form), so it is read as lying between 110 and 117 dBc there, 44 dB or more above the row.

## 7 Behavioural model

The model (model/ermsha_model.sv) is a real-number SystemVerilog module of the whole sample-and-hold, run in Icarus Verilog. It makes the phases from amp with the phase generator's measured delays and follows each sample through the equations of Section 3.

| Phase | Equation |
|---|---|
| Track | each top plate follows its input through a first-order lag, whose time constant is read against the plate's level |
| Sample | when phr falls, each summing node keeps Q = Cs (s - tp) + Cf (s - vo) + Cx (s - vo') + Cp s, with the outputs where reset left them, less (Cf - Cx) m (vh - vmid) for the share m of the previous held level vh that the unfinished reset leaves, and less what the input's slope S and level L at the sampling edge leave on the held difference, s1 S + s3 S^3 + q L S^2 |
| Amplify | each output moves at dvo/dt = SR tanh(wu (u - u_dc(vo) - u_tail(vo)) / SR), where u = vx - s follows from Q, less (Cf - Cx) c3 (vo - vmid)^3, with the top plate falling along its measured shape to the leakage e vin |
| Reset | each output settles from its held level by the same law into divided feedback, u = -betar (vo - vx), with no tail term |
| Noise | one seeded Gaussian per sample on the input difference, switched off in every SFDR comparison |

u_dc is the opamp's DC transfer, and u_tail is a least-squares cubic in vo for the input difference that remains at the end of amplify beyond it. SR is the slew rate, upward in amplify and downward in reset, and wu the unity-gain frequency, taken from the difference settling of a full-scale step between 30 and 3 mV of its final value, with beta = (Cf - Cx)/Csum. The memory m and the static cubic c3 are what the held difference of the whole analog path keeps beyond the opamp's end-of-amplify input difference, fitted as a + b L + c L^3 + m x over the input level L and half the previous held difference x (doc/attempts/model_agreement.md, Sections 4 and 7). The noise is the noise deck's own .noise estimate at the same corner and temperature, and it is switched off in every SFDR comparison.

The parameters come from five short decks (benches/model), which the sfdr bench runs through the corner's header and netlists, the extracted leaves among them, in a second process beside its transistor record. caps.sp reads Cs, Cf, Cx and Cp of the network at 1 MHz, betar in reset and Cc. opamp_dc.sp sweeps the opamp's input difference in 0.5 uV steps with its bias block. tr_leak.sp sweeps the leakage of the track-and-reset network against input level in amplify and its track lag at the input frequency. amp_step.sp runs the analog path without the sequencer, with an ideal amp, as one stepping transient at reltol=1e-6. Its first eight samples take seven DC levels out of order after a full-scale warm-up sample, and give the phase delays, the top plate's fall, the slew rates and the settling from its full-scale step, the end-of-amplify input difference of 14 output levels, and the held difference of each sample. Its next eleven samples follow the record's own sine, and give the held difference that the input's slope at the sampling edge leaves (doc/attempts/model_agreement.md, Section 9). benches/noise.sp gives the noise. The bench also runs the model at the seven DC levels and prints the third harmonic that each held transfer gives for the record's sine. The model bench of the sign-off runs only opamp_dc.sp and tr_leak.sp, whose figures the model's own rows bound, and `make model-params CORNER=X` runs every deck through a configuration written under build/. The table below gives the parameters at each corner, from the sfdr bench's run folders of the CI of Section 6. The figures that the sfdr bench does not print are from `make model-params CORNER=X` on the same tree, whose model.params equals that of the CI at every corner.

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Least opamp DC gain, 0.43 to 0.88 V (dB) | 83.0 | 81.6 | 75.2 | 85.6 |
| Top-plate leakage in amplify (%) | 0.049 | 0.040 | 0.082 | 0.045 |
| vx (V) | 0.2591 | 0.2326 | 0.2396 | 0.2833 |
| betar | 0.4474 | 0.4444 | 0.4455 | 0.4491 |
| Cs (pF) | 2.421 | 2.661 | 2.662 | 2.181 |
| Cf (pF) | 1.815 | 1.995 | 1.996 | 1.635 |
| Cx (pF) | 0.605 | 0.665 | 0.666 | 0.545 |
| Cp of the network (pF) | 0.103 | 0.103 | 0.104 | 0.103 |
| Cc (pF) | 7.36 | 8.09 | 8.10 | 6.63 |
| Cs/(Cf - Cx) | 2.0012 | 2.0011 | 2.0011 | 2.0013 |
| Track lag at 0.4 V (ns) | 13.82 | 20.32 | 16.26 | 10.79 |
| Difference settling, 30 to 3 mV (ns) | 11.69 | 12.60 | 15.31 | 8.50 |
| Unity-gain frequency (MHz) | 55.7 | 51.5 | 42.4 | 76.7 |
| Slew up (V/us) | 43.3 | 45.3 | 31.0 | 64.2 |
| Slew down (V/us) | 25.1 | 16.5 | 19.3 | 32.1 |
| Amplify, pha to hold falling (ns) | 198.2 | 197.8 | 197.4 | 198.7 |
| End-of-amplify offset over the swing (uV) | 4.8 | 5.5 | 5.4 | 4.5 |
| Residual of its cubic (uV rms) | 0.74 | 0.60 | 1.64 | 0.52 |
| Memory of the previous sample (ppm) | 12 | -114 | 47 | 13 |
| Residual of the fit on the sine's samples (uV rms) | 0.08 | 0.13 | 0.18 | 0.20 |
| Third harmonic of the slope terms, sine and cosine parts (uV) | 0.37, -0.16 | 1.51, -0.04 | -1.51, 2.92 | 0.28, -0.01 |
| Held transfer, third harmonic, transistors (dBc) | -113.5 | -109.7 | -99.8 | -120.9 |
| Held transfer, third harmonic, model (dBc) | -113.6 | -109.8 | -99.9 | -120.9 |
| Model noise, noise deck at the corner's temperature (uVrms) | 142.0 | 122.8 | 147.7 | 139.2 |
| Model SFDR, 64 samples (dBc) | 116.6 | 114.0 | 97.7 | 116.3 |

The long records below were run by `make model-sfdr model-sndr CORNER=X` on the tree of Section 6, with the model's slope terms, 4096 samples at bin 1857 (1.1334 MHz) after three warm-up samples, without and with noise (seed 1). The noise is the noise deck's estimate at the corner's own temperature, so the SNDR at ss_cold and ff_cold is that of -20 C. None failed.

| Corner | SFDR, no noise | Third harmonic | SNDR, with noise |
|---|---|---|---|
| tt | 116.6 dBc | -116.6 dBc | 60.02 dB |
| ss_cold | 114.0 dBc | -114.0 dBc | 61.27 dB |
| ss_hot | 97.7 dBc | -97.7 dBc | 59.69 dB |
| ff_cold | 116.2 dBc | -116.2 dBc | 60.19 dB |

`make model-sndr CORNER=ff_cold TEMP=85` runs the noise row's point, ff_cold at 85 C. With the model of this tree it gave an SNDR of 58.61 dB, which implies 166.0 uVrms at the input for the 0.4 V differential full scale and the gain of two, against 167.4 uVrms from the noise deck at that point (0.8 % apart).

## 8 Curves

The spectrum and the output are from the tt run of the sfdr bench in the CI of Section 6, the step from the model's stepping transient in the same run, and the noise spectra from its ff_cold run of the noise bench at 85 C (`make plots PLOT_RUN=` that CI's build/signoff/ermsha/spec). ermsha/plots.py draws them (`make plots`). The layout plot is in Section 5.

![Held output spectrum](img/spectrum.png)

![Differential output](img/output.png)

![Full-scale step in amplify](img/settling.png)

![Noise spectra](img/noise.png)

## 9 Sequencer

The sequencer (rtl/ermsha_seq.sv) is synthesised by Yosys to the kit's cells, and `make seq` turns that one netlist into two forms. The gate netlist (ermsha/gates.py) holds the kit's cells at transistor level. Its four flip-flops are a copy of the kit's sg13g2_dfrbpq_1 with 10 fF of the kit's cparasitic on each of its 15 inner nodes, because without them the solver stopped at the amp flip-flop's data input in 2 of 15 runs (doc/notes/sequencer-timestep-stops.md, Section 7). The power deck runs it in the whole circuit, because the power row must count the sequencer's clock power, and the seq bench runs it alone at every corner. The logic form (ermsha/digital.py) holds XSPICE gates and flip-flops whose logic is read from the kit's Liberty functions. Its bridges read the clock at a corner placed exactly at vdd/2 in the middle of each edge, so that every hold fall lies on its multiple of the clock period, and kit cells on the circuit's supply drive amp and valid, so that the delay from the clock follows the corner. The function, sfdr, settle, cm_drift, offset and startup decks run it (doc/notes/sequencer-as-logic.md). No deck adds capacitance for the solver at any other node. The loads delay the hold edge at tt from 0.74 to 0.96 ns after the clock edge, by the same amount in every cycle, and the routed timing of the flow below does not include them. The 20 fF that hold carries (Section 2) adds 0.02 ns to that delay (a copy of the power deck of the CI of Section 6, run with and without it). Its Icarus testbench (benches/logic/ermsha_logic_tb.sv) drives the model's phases from clk and rst_n, and checks the divide by two, valid on the fourth amplify phase after each of two resets, the order and complements of the phases, and each held difference against twice the input within 1 mV, with the model at its nominal parameters (model/nominal.params). The reset test (benches/logic/ermsha_reset_tb.sv) checks every output for x, z or NaN at 60 instants through two resets. The table below gives their figures and those of the OpenROAD flow (flow/run.sh), from the CI of Section 6.

| Figure | Value | Limit |
|---|---|---|
| Testbench failures | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Worst setup slack, slow corner (1.08 V, 125 C), 5 % derate | 1.820 ns | at least 0 |
| Worst hold slack, fast corner (1.32 V, -40 C), 5 % derate | 0.125 ns | at least 0 |
| Router violations | 0 | 0 |

The flow places the sequencer on a 120 x 120 um die with 4 registers, 7 logic cells, 3 clock buffers and 5 repair buffers. amp must reach the phase generator within 3 ns of the rising clock edge, because the phase edges follow it, and valid has 20 ns. Both corners read the flow's single extraction, so the RC corner is covered only by the 5 % derate on nets.

## 10 Changes from the 0.9 V original

The technique comes from the 0.9 V, 5 MS/s two-stage algorithmic ADC in 0.18 um CMOS described in the reference journal paper, Sections III.A and III.B. The changes below follow from the different process, supply and function.

| Original | ermsha | Reason |
|---|---|---|
| MDAC with a reference capacitor of Cs/8 | plain gain of two, Cs = 4 Cu, Cf = 3 Cu, Cx = Cu | a sample-and-hold needs no reference injection, so no 1:8 capacitor spread and no calibration of it |
| opamp input common mode of 112.5 mV (vdd/8) | vx = 0.217 vdd, 0.26 V at 1.2 V | keeps the summing node above vss when the top plates fall, and leaves headroom for the PMOS pair at 1.08 V |
| one reset switch per top plate | S2 split into a weak device on pha and a strong one on pha_late | the top plate falls over about 5 ns, which limits the summing-node dip |
| reset-phase switch added for phase margin | betar = 0.45 set by the width ratio of Sr and Sa (1.9 k and 1.6 k at tt in benches/blocks/switches.sp) | betar weighs both the opamp offset and the frozen noise, so it is a design number. The switches must reset the 5 pF summing node within the phase but limit the charge that each reset dumps into vx |
| 30 MHz clock, six cycles per conversion | 5 MHz clock divided by two | one sample and one hold per two clock periods |
| a simple inverter as the second stage, for output swing (Section III.A) | common-source NMOS (xmno) loaded by a PMOS current source (xmpo) at 25 times the current of its own diode (xmpbo) | with both gates driven from one node, an inverter would carry 0.24 to 2 mA over the corners, a quiescent current that a driven inverter does not hold (design review D5 in doc/design_review.rst). The source takes its current from the 10 uA reference instead |
| cascode compensation into the folding node | the same, with wide NMOS cascodes at 74 uA and Cc = 7.3 pF | the folding node must stay low in impedance against Cc, or its noise reaches the output above the loop bandwidth. Cc grows with gm1 to meet the noise row at the same bandwidth (doc/attempts/noise.md) |
| background radix calibration | none in this block | the calibrated cyclic ADC is later work |

## 11 Verification

Each row of the specification has a bench in benches/, run by `signoff run signoff/ermsha.toml` at tt, ss_cold, ss_hot and ff_cold, with the two drawn leaves of the core simulated from their extractions and the other blocks from their schematics. `signoff run signoff/ermsha_amp.toml` checks the drawn core for DRC and LVS and runs the function and settle benches on the extraction of the whole core. The whole-circuit benches drive the top cell through 500 ohm per side, with the clock through 50 ohm and its 0.5 ns edges, the 10 uA bias sink, and the next stage's 1.0 pF per side whose far plate is switched to 0.26 V on hold and on holdb, with 20 fF on each of hold and holdb (Section 2). The benches are listed below.

| Bench | Figures | Method |
|---|---|---|
| function | gain, leakage_pct | five levels, one sample each, least-squares fit of the held difference |
| sfdr (command) | sfdr_dbc, rail_excursion_mv, model_sfdr_dbc, model_error_db | 64 coherent samples at 29/64 of fs after three warm-up samples, at reltol=1e-6 at tt, ss_cold and ff_cold and 1e-5 at ss_hot, a scan of every switch terminal once the supply is up, the phase lines phr, phrb, pha and pha_late and the next stage's hold and holdb among them, at the record's own time steps, 28 ps or less over the top half of every peak on these lines, the block decks beside the record in a second process, then the model on the same record |
| rails_bcs (command) | rail_excursion_mv, coarse_points, peak_step_ps | benches/rails.sp at ss, 1.08 V and -20 C with the header's res, cap and hbt sections set to bcs, the full-scale steps of settle, every switch terminal of the sfdr scan, a breakpoint every 6.25 ps from each clock edge's mid-level to 12 ns later, and a count of the samples of the phase lines, hold and holdb beyond a rail by over 1 mV whose step exceeds that spacing |
| settle | error_mv | full-scale steps, against the same sequence with tclk 20 times longer, at reltol=1e-5 |
| noise | noise_uvrms | .noise of the charge frozen on each summing node in reset, plus the amplify-phase output noise over the gain, at 85 C, each integrated from 1 kHz to 10 GHz, so noise below 1 kHz is not counted |
| pm | amplify_deg, reset_deg | both loops broken at the opamp outputs, difference and common mode, each read by a voltage run and a current run at the break and combined by Middlebrook's double-injection formula |
| cm_drift | drift_mv | output common mode over 32 samples from the first valid one, mid-scale input |
| offset | offset_mv | fifth held sample at zero input, 30 fixed-seed mismatch samples |
| power | power_mw, hold_falls | average supply power over four samples after four, with the gate netlist of the sequencer, and the hold falls in that window |
| seq | failures, clk_to_amp_min, clk_to_amp_max | the gate netlist of the sequencer alone, seven amp edges and valid after reset, every missing or late edge counted |
| startup | first_valid_error_mv | 10 us supply ramp, first valid sample against the tenth |
| model (command) | opamp_gain_db, leakage_pct | the opamp's DC transfer and the track-and-reset leakage, which the model takes |
| logic (command) | failures, unknown_outputs | the Icarus testbench and reset test |
| flow (command) | setup_slack_ns, hold_slack_ns, route_violations | the stock OpenROAD flow, then each corner timed alone on the routed result |

The decks' step limits and tolerances are set by what their figures need: the model's stepping transient at reltol=1e-6 with a 1 ns limit, sfdr at reltol=1e-6 at tt, ss_cold and ff_cold and 1e-5 at ss_hot, and settle at 1e-5, both with a 2 ns limit, function and offset at 1e-4 with 1 and 2 ns, cm_drift and startup at 1e-3 with 4 ns (doc/notes/held-sample-tolerance-floor.md, doc/notes/sequencer-timestep-stops.md). ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present, so the decks with the logic form set it back with `set xtrtol`, 4 in the sfdr deck and 7 in the others (doc/notes/sequencer-as-logic.md). At 1e-3 the drift and first-sample figures carry up to 0.05 and 0.08 mV of solver error, against limits of 10 and 1 mV. ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an estimate from two .noise runs. It adds the two phases as if they were uncorrelated, which overstates the opamp noise below the sample rate.

Five planted faults check that the sign-off sees a slip. Each is a patch that signoff applies to a copy.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/tr_r2_from_input.patch | R2 of the track-and-reset network wired from the column input | function row |
| tests/faults/tr_s1_tenth_width.patch | S1 drawn at a tenth of its width | the model's leakage row (0.65 % at ss_hot) |
| tests/faults/layout_cx_top_plate.patch | each Cx top plate on the other side's summing node in the layout script | LVS of ermsha_amp |
| tests/faults/seq_valid_early.patch | valid one amplify phase early | logic testbench |
| tests/faults/seq_amp_reset_low.patch | the amp flip-flop's reset tied to vss in the gate-netlist converter | seq_bench (16 failures at every corner) |

The kit's KLayout deck flags for LU.b only an N+Activ shape that no grown substrate tie reaches at all. `make latchup` (layout/latchup.py) grows the ties as the deck does and reports every part of N+Activ in PWell that they leave uncovered in each of the three drawn cells, and the pytest suite runs it too. A strip of 44.1 um of N+Activ between two ties in tests/test_latchup.py shows that it flags the strip's middle.

The blocks were also run at the crossings of the specification's ranges, outside CI (doc/crossings.md).

## 12 Open items

Every locked row is met, and both configurations end SIGNOFF PASS. The stretch noise row (130 uVrms) is not met, with 167.4 uVrms at ff_cold. The whole IP is not drawn yet, so the locked function_top row has no configuration, and it stands in signoff/pending. The modes (standby and half rate) are not built. The sign-off took 1.52 CPU-hours in the CI of Section 6, with the flow bench at 50 s. Scaled by the flow bench to the slowest CI seen (94 s) it would take about 10,300 s, within the budget, but a later CI of the same benches scales to about 11,000 s, over it (README, Section 5). Its planned rows fit the budget only at the speed of the CI of doc/notes/cpu-budget.md, Section 2 (Sections 2 and 5 there). The record's figure at ss_cold and ff_cold lies at the solver's floor at every tolerance run, so the model's agreement there is read against a record whose own spread over tolerances is several dB. Every design failure met so far has a note in doc/notes.

The phase generator is within the budget of Section 3, which is stated at ss and 85 C. The 9.3 ns measured there and a pha_late delay of up to 6.2 ns are accepted, with the settling row as their check (Section 6, and 0.178 mV at the ss_bcs crossing on the schematic of the earlier opamp in doc/crossings.md).
