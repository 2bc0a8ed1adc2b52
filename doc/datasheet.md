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
| ibias | input | 10 uA sunk by the user, pin at 0.42 to 0.76 V over the corners (benches/blocks/bias.sp) |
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

The sample is taken when phr falls, at the summing node, so its charge injection does not depend on the signal. When pha rises the top plates fall over about 5 ns and Cf dVo + Cx dVo' = -Cs dVtop on each side. This gives a differential gain of Cs/(Cf - Cx) = 2 and a common-mode gain of Cs/(Cf + Cx) = 1, with Cs = 4 Cu, Cf = 3 Cu and Cx = Cu (Cu = 0.45 pF). The outputs reset to vx in every cycle, so the output common mode cannot walk.

In reset the opamp offset reaches the output with weight 1/betar. The frozen reset noise reaches the input with weight abs(Csum/(Cf - Cx) - 1/betar)/2, which is near one.

## 4 Blocks

The blocks are hand-written SPICE subcircuits, sized from the gm/ID tables that `make gmid` writes into build/gmid. The table below lists the main sizes. The reason for each size stands beside the device in its file.

| Block | File | Main sizes |
|---|---|---|
| Track-and-reset | spice/ermsha_tr.sp | R1 = R2 = 2.5 kohm rhigh, S1 and S2b w=10u (91 ohm at ss_hot), S2a w=0.6u (1.2 k at tt), on-resistances from benches/blocks/switches.sp |
| Amplifier core | spice/ermsha_amp.sp, spice/ermsha_amp_net.sp | 16 units of cap_cmim 17.3 x 17.3 um, Sr w=0.45u, Sa w=0.55u, dummies w=0.5u |
| Opamp | spice/ermsha_opamp.sp | PMOS pair 84u/0.4u at 140 uA, sinks at L = 4 um, NMOS cascodes 576u/1.2u, output stage 300 uA, Cc = 4.8 pF to the NMOS cascode source |
| Bias | spice/ermsha_bias.sp | 10 uA to each opamp, vx = 0.217 vdd from an rhigh divider, regulated follower with 2 pF |
| Phases | spice/ermsha_phases.sp | inverter chains in sg13_lv devices, long-channel delay stages for the gaps |
| Sequencer | rtl/ermsha_seq.sv | toggle flip-flop and a two-bit count, 11 sg13g2 cells |

## 5 Performance

The table below gives the figures of each row at each corner, all from the schematic, from `signoff run signoff/ermsha.toml`. The noise row runs every corner at 85 C.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain | 1.98 to 2.02 | 1.9995 | 1.9995 | 1.9993 | 1.9991 |
| top-plate leakage in amplify (%) | | 0.050 | 0.041 | 0.084 | 0.045 |
| SFDR (dBc) | at least 66 | 97.9 | 97.6 | 90.8 | 92.9 |
| rail excursion (mV) | at most 50 | 4.3 | 1.2 | 0.1 | 20.9 |
| settling error (mV) | at most 0.4 | 0.21 | 0.12 | 0.27 | 0.08 |
| noise at 85 C (uVrms) | at most 180 | 206.6 | 197.4 | 197.4 | 218.6 |
| phase margin in amplify (deg) | at least 55 | 89.8 | 90.8 | 90.7 | 88.1 |
| phase margin in reset (deg) | at least 45 | 76.6 | 86.6 | 81.9 | 73.8 |
| betar | | 0.446 | 0.442 | 0.443 | 0.448 |
| common-mode drift (mV) | at most 10 | 0.0023 | 0.0005 | 0.0013 | 0.0015 |
| first valid sample error (mV) | at most 1 | 0.0001 | 0.0000 | 0.0000 | 0.0007 |

At tt the power is 1.615 mW against 1.8 mW, and the differential output offset of 30 fixed-seed mismatch samples is -7.4 mV at 3 sigma against 30 mV. The noise row is not met (doc/attempts/noise.md).

The plots below are from a tt run of the sfdr bench, made by `make plots`.

![Held output spectrum](img/spectrum.png)

![Differential output](img/output.png)

## 6 Changes from the 0.9 V original

The technique comes from the 0.9 V, 5 MS/s two-stage algorithmic ADC in 0.18 um CMOS described in the reference journal paper, Sections III.A and III.B. The changes below follow from the different process, supply and function.

| Original | ermsha | Reason |
|---|---|---|
| MDAC with a reference capacitor of Cs/8 | plain gain of two, Cs = 4 Cu, Cf = 3 Cu, Cx = Cu | a sample-and-hold needs no reference injection, so no 1:8 capacitor spread and no calibration of it |
| opamp input common mode of 112.5 mV (vdd/8) | vx = 0.217 vdd, 0.26 V at 1.2 V | keeps the summing node above vss when the top plates fall, and leaves headroom for the PMOS pair at 1.08 V |
| one reset switch per top plate | S2 split into a weak device on pha and a strong one on pha_late | the top plate falls over about 5 ns, which limits the summing-node dip |
| reset-phase switch added for phase margin | betar = 0.45 set by the width ratio of Sr and Sa (3.0 k and 2.4 k at tt in benches/blocks/switches.sp) | betar weighs both the opamp offset and the frozen noise, so it is a design number, and the switches are kept near 3 k to limit the charge that each reset dumps into vx |
| 30 MHz clock, six cycles per conversion | 5 MHz clock divided by two | one sample and one hold per two clock periods |
| cascode compensation into the folding node | the same, with wide NMOS cascodes and Cc = 4.8 pF | the folding node must stay low in impedance against Cc, or its noise reaches the output above the loop bandwidth |
| background radix calibration | none in this block | the calibrated cyclic ADC is later work |

## 7 Verification

Each row of the specification has a plain ngspice bench in benches/, run by `signoff run signoff/ermsha.toml` at tt, ss_cold, ss_hot and ff_cold. The whole-circuit benches drive the top cell through 500 ohm per side, with the clock through 50 ohm and its 0.5 ns edges, the 10 uA bias sink, and the next stage's 1.0 pF per side whose far plate is switched to 0.26 V on hold and on holdb. The benches are listed below.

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

## 8 Open items

Every row and part that is not met or not built yet stands in signoff/pending with its figure. The attempts on an unmet row are kept in doc/attempts, and each design failure met so far has a note in doc/notes.
