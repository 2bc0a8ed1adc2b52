# Attempts on the model agreement row

The row is the difference between the SFDR of the behavioural model and that of the transistors on the sfdr bench's own 64-sample record, at most 3 dB at every corner. The sfdr bench runs the transistor record, then the model's block decks at the same corner, then the model without noise on the same input and clock (`python3 -m ermsha.model sfdr`).

## 1 Attempts

Each attempt below was judged at tt. The transistor figure is from the record of `signoff sim signoff/ermsha.toml sfdr --corner tt`, and the model figure from `signoff sim signoff/ermsha.toml model --corner tt` on the netlists of the same tree, unless the table says otherwise.

| Attempt | Change | Model SFDR | Transistor SFDR | Error |
|---|---|---|---|---|
| 1 | opamp DC transfer from an open-loop sweep, single pole with slewing from the closed-loop step, the measured top-plate fall, a linear leakage, one track time constant from R1 + R2 and Cs, Cp with the opamp's input capacitance at 1 MHz | 113.1 dBc | 94.1 dBc | 19.0 dB |
| 2 | track time constant against input level from an AC sweep of the track-and-reset network, Cp of the network alone | 113.6 dBc | 94.1 dBc | 19.4 dB |
| 3 | each output settles from its held level through reset, so that the charge at the sampling edge carries what reset leaves | 113.6 dBc | 94.1 dBc | 19.4 dB |
| 4 | whole-circuit decks at reltol=1e-5 with a 1 ns step limit (doc/notes/held-sample-tolerance-floor.md) | 113.6 dBc | 109.8 dBc | 3.8 dB |
| 5 | input difference at the end of a closed-loop step at three input levels added to the DC transfer in amplify, read at tt only | 122.6 dBc | 109.8 dBc | 12.8 dB |
| 6 | model of attempt 4, transistor record at reltol=1e-6 with a 1 ns step limit (a copy of the sfdr deck run by hand) | 113.6 dBc | 112.5 dBc | 1.1 dB |

Attempt 2 changed the model by 0.4 dB, because the track lag varies by only 0.01 % over the input range. Attempt 3 changed it by less than 0.01 dB, because each reset settles within about 40 ns. In attempts 1 to 3 the largest spur of the transistor record was bin 17, not a harmonic (the third harmonic was -110.6 dBc), which led to attempt 4. Attempt 5 was dropped at first, because at tt the end-of-step input difference is read from node voltages whose tolerance at reltol=1e-5 is about 3 uV, of the order of the cubic term that it was meant to carry. The sign-off of attempt 4 then showed that tt is the exception (Section 2).

## 2 Every corner

The sign-off of attempt 4 (`bash .ci/run` in a fresh clone) gave the figures of the first pair of columns below. Away from tt the transistors' third harmonic is 15 to 18 dB above the model's, and it is the largest spur of each record, so it is distortion and not solver error. Attempts 7 and 8 then took the end-of-step input difference of attempt 5 at every corner, from runs of benches/model/amp_step.sp at several input levels (`signoff sim signoff/ermsha.toml model`), against the transistor figures of that sign-off.

| Corner | Transistors | Model, attempt 4 | Error | Model, attempt 7 | Error | Model, attempt 8 | Error |
|---|---|---|---|---|---|---|---|
| tt | 110.3 dBc | 113.6 dBc | 3.2 dB | 122.6 dBc | 12.2 dB | 127.4 dBc | 17.0 dB |
| ss_cold | 93.7 dBc | 111.0 dBc | 17.3 dB | 96.5 dBc | 2.8 dB | 95.3 dBc | 1.6 dB |
| ss_hot | 86.3 dBc | 103.1 dBc | 16.8 dB | 92.5 dBc | 6.2 dB | 91.4 dBc | 5.0 dB |
| ff_cold | 101.3 dBc | 119.1 dBc | 17.8 dB | 107.6 dBc | 6.3 dB | 105.4 dBc | 4.2 dB |

Attempt 7 interpolated the offsets of five output levels (three input levels, both sides) linearly, and attempt 8 fits a cubic through four levels (two input levels), so that the held transfer has no kinks. The model keeps attempt 8, and the sign-off of it (`bash .ci/run` in a fresh clone) gave the same figures as the table. The main pole is now timed between 30 and 3 mV of the difference step rather than 10 and 1 mV, which at ff_cold had timed the slow tail (21.3 ns against 7.7 ns). In the sign-off after that change ff_cold gave 105.4 dBc and 4.1 dB, and the other corners the figures of the table.

The slow tail is that of doc/notes/opamp-settling-tail.md: the output still creeps at the end of amplify, so the input difference that holds each output level is 12 to 40 uV below the DC sweep's at tt, more at the top of the swing. The transistors' held transfer at DC input levels (the same runs, a cubic through the held differences) gives a third harmonic of -88.4 dBc at ss_hot and -91.5 dBc at ss_cold, close to their sine records, so the distortion is a static one that the model can follow. At tt the DC and tail terms nearly cancel, the cubic that remains is about a microvolt, and both the model and the record are at the limit of what the solver resolves.

## 3 Analysis at tt

The model's third harmonic comes from the opamp's DC transfer through the closed-loop error 1/(A beta). At `reltol=1e-6`, five held DC levels of the analog path without the sequencer give a third harmonic of -112.9 dBc at a 0.5 ns step limit and -113.1 dBc at 1 ns, against the model's -113.6 dBc. The transistor record at `reltol=1e-5` carries a residual of about 1 uV on each held sample, and a third harmonic of -110 dBc is a cubic of only 1.3 uV on the 0.4 V fundamental, so the record's own tolerance is of the order of the figure being compared. At `reltol=1e-6` the held samples of the record moved by 1.0 uV rms from those at `1e-5`, the third harmonic became -112.5 dBc, and the model agreed within 1.1 dB. That record took 2267 s of CPU at tt, against 1036 s at `1e-5`, and four corners of it would take about 2.5 of the sign-off's 3 CPU-hours, so the sign-off runs the record at `1e-5`.

## 4 Stepping transient and the memory of the held sample

The model's block levels now come from one stepping transient per corner, benches/model/amp_step.sp at `reltol=1e-6`. After one warm-up sample at +0.1 V per side, the input takes seven levels from -0.1 to +0.1 V per side, one in each sample, so that every amplify phase steps from the reset level to a new output level. The second sample repeats the warm-up level. It is the full-scale step from which the phase delays, the top plate's fall, the slews and the main pole (30 to 3 mV) are taken, as before. The end-of-amplify input difference of both sides, fourteen points, is fitted against the opamp's DC transfer by a least-squares cubic in vo - step_mid, and the bench prints its rms residual as step_fit_residual_uv.

A first version stepped the levels in order from +0.1 to -0.1 V. A cubic through its held differences gave a third harmonic of -102.7 dBc at tt and -83.9 dBc at ss_hot, well above what a constant input holds. The cause is a memory of one sample. Reset has not quite finished when phr falls, because vx is kicked by about 60 mV at the start of track and is still settling at the sampling edge, so the charge kept on each summing node carries a little of the level that its output was reset from. In an ordered staircase every sample follows its neighbour except the first, which follows a sample at its own level, and that one sample bent the cubic. With a constant input the held difference settled within 0.1 uV after one sample.

The levels are therefore taken out of order (+1, -1/3, +2/3, -1, +1/3, -2/3 and 0 times full scale), and each held difference is fitted as a + b L + c L^3 + m x + n x^3 (attempt 9; attempts 11 and 12 drop n x^3), where L is the input level per side and x half the previous held difference. The DC transfer is this fit with x following L. The bench prints its third harmonic for the record's full-scale sine (held_hd3_dbc), the model's at the same steady levels from short Icarus runs (model_held_hd3_dbc), and the share of the previous held difference in the present one (held_memory_ppm).

At DC the static cubic beyond the opamp's end-of-amplify input difference and the cubic of the memory nearly cancel, but in the record the previous sample lies 29/64 of a period back and they no longer do. The model therefore takes both from the same fit, once the end-of-amplify input difference that it carries is taken out. memory_c1 and memory_c3 give the charge that the unfinished reset leaves on each summing node against the output level that the reset started from, and static_c3 the remaining cubic against the output level in amplify. All three come from the block deck, never from the record.

The table below gives the figures of the model bench on this tree (`signoff sim signoff/ermsha.toml model --corner CORNER`, and the last row through `make model-sndr CORNER=ff_cold TEMP=85`). The CPU is that of the stepping deck alone, run by hand from the deck that the bench composed. The whole model bench took 122 to 145 s of CPU at tt and at ss_hot over two runs each on a loaded machine, against 64 s and 58 s with the two earlier step runs at `reltol=1e-5`.

| Corner | step_fit_residual_uv | held_memory_ppm | held_hd3_dbc | model_held_hd3_dbc | Model SFDR | Stepping deck CPU |
|---|---|---|---|---|---|---|
| tt | 0.185 | 123.0 | -116.93 | -117.03 | 118.66 dBc | 95 s |
| ss_cold | 0.181 | 117.0 | -92.99 | -92.97 | 96.34 dBc | |
| ss_hot | 0.706 | 455.1 | -91.93 | -91.82 | 85.60 dBc | 98 s |
| ff_cold | 0.313 | 53.6 | -101.81 | -101.83 | 96.56 dBc | |
| ff_cold, 85 C | 0.185 | 107.5 | -94.70 | -94.68 | 92.54 dBc | |

The sfdr bench at tt on the same tree (`signoff sim signoff/ermsha.toml sfdr --corner tt`) gave 110.34 dBc for the transistors at `reltol=1e-5` and 118.66 dBc for the model, so model_agreement read 8.32 dB there. The model and the transistors hold the same DC transfer at tt to 0.1 dB, and Section 3 puts the record's own solver error at about the size of the figure, so the tt comparison waits for the record at a converged tolerance (Section 6).

## 5 Noise of the model

The model's sampled noise is the noise deck's own estimate, benches/noise.sp run through the corner's header and netlists, and the bench prints it as model_noise_uvrms with its temperature as model_temp_c. The model bench gave 144.18 uVrms at tt (27 C), 150.99 uVrms at ss_hot (85 C) and 169.41 uVrms at ff_cold at 85 C, where the noise bench gives the same 169.41 uVrms (`signoff sim signoff/ermsha.toml noise --corner ff_cold`). The 4096-sample record with noise (`make model-sndr CORNER=ff_cold TEMP=85`) gave an SNDR of 58.49 dB, which implies 168.31 uVrms at the input for a 0.4 V differential full scale and the gain of two. The SFDR comparisons keep the noise off.

## 6 Tolerance of the record

`make sfdr-tolerance CORNER=tt RELTOL=1e-7` runs the sfdr bench with the record's deck at another reltol. It writes a copy of signoff/ermsha.toml under build/sfdr-tolerance whose sfdr command passes `--reltol`, which replaces the reltol of the deck's .option line as the deck is composed. The block decks keep their own settings. Every configuration in signoff/ runs in CI, so the copy is never committed, and the record's figure at a converged tolerance is a figure of its own command.

## 7 Attempts 9 to 12 at every corner

Attempts 9 to 12 are judged at all four corners. Each transistor figure is the record of `signoff sim signoff/ermsha.toml sfdr --corner CORNER` at `reltol=1e-5`, and each model figure that of `signoff sim signoff/ermsha.toml model --corner CORNER` on the same tree. The model's terms of Section 4 are fitted from the stepping transient alone, never from the record.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 9 | stepping transient at 1e-6, least-squares end-of-amplify offsets, held transfer with a memory of one sample (a + b L + c L^3 + m x + n x^3), noise from the noise deck | 8.3 dB (118.7 / 110.3) | 2.6 dB (96.3 / 93.7) | 0.7 dB (85.6 / 86.3) | 4.7 dB (96.6 / 101.3) |
| 10 | the circuit changed: vcn at 10 uA with 2000 um2 of NMOS gate (doc/notes/vcn-decoupling-startup.md), no node shunt, model of attempt 9 | 4.9 dB (109.2 / 114.1) | 1.0 dB (112.1 / 111.2) | 0.4 dB (97.1 / 96.7) | 5.8 dB (123.3 / 117.5) |
| 11 | memory linear in the previous level (n x^3 dropped), and a remaining term kept only when the fit resolves it to three standard errors | 9.4 dB (104.8 / 114.1) | 2.5 dB (108.6 / 111.2) | 0.0 dB (96.6 / 96.7) | 4.7 dB (122.2 / 117.5) |
| 12 | memory linear in the previous level, every remaining term kept | 0.7 dB (113.4 / 114.1) | 2.5 dB (108.6 / 111.2) | 3.4 dB (100.1 / 96.7) | 4.7 dB (122.2 / 117.5) |

Each cell gives the error and then the model and transistor figures in dBc. The sign-off of attempt 12 (`bash .ci/run` in a fresh clone, with the flip-flops' inner-node loads) gave 1.2 dB at tt (113.4 against 114.6 dBc), 2.1 dB at ss_cold (108.6 against 110.8), 3.4 dB at ss_hot (100.1 against 96.7) and 5.8 dB at ff_cold (122.2 against 116.5), so ss_hot and ff_cold stay above 3 dB. The transistor figures of attempt 9 at ss_cold, ss_hot and ff_cold are those of the sign-off with the node shunt. Attempts 10 to 12 use records without the shunt, made before the flip-flops got their inner-node loads, and attempt 12 reran the records of attempt 11 in Icarus with the unthresholded terms.

The vcn change took the memory of one sample from 123 to 8 ppm at tt, from 455 to 32 ppm at ss_hot and from 54 to 13 ppm at ff_cold. Most of what Section 4 put down to the kick into vx was therefore the tail of vcn, which also reached into the next sample. ss_cold keeps -104 ppm. Against the records without the shunt on the earlier circuit (doc/notes/cpu-budget.md, Section 3), it also took the transistors' SFDR from 87.8 to 96.7 dBc at ss_hot, from 95.6 to 111.2 dBc at ss_cold and from 101.2 to 117.5 dBc at ff_cold, while tt moved from 116.8 to 114.1 dBc, where both lie near the solver's floor.

With seven samples and four terms the fit has three degrees of freedom, and its residual is 0.3 to 0.8 uV. The remaining static cubic c is resolved to 2.9, 3.4, 1.6 and 5.6 standard errors at tt, ss_cold, ss_hot and ff_cold, and the cubic memory term of attempt 9 to no more than 2.1 at any corner, which is why it was dropped. At tt and ff_cold the third harmonic of the record, -114 and -118 dBc, is a cubic of 0.8 and 0.5 uV on the held difference, of the order of the fit's residual and of the record's own solver error at 1e-5. Attempt 11 dropped the terms that the fit did not resolve, and at tt the model then lost the static cubic that cancels most of the opamp's. The model keeps attempt 12.

## 8 The model against the converged record

The sign-off's record runs at `reltol=1e-5`. At tt that record has not converged, and at ff_cold it has (doc/notes/held-sample-tolerance-floor.md, Section 4). The table below sets the model of attempt 12 against the record at 1e-5 of the sign-off and against the record at the tightest tolerance run by hand, which was made before the flip-flops got their inner-node loads. The model's figure is its own block decks' at the same corner.

| Corner | Model | Record at 1e-5 | Error | Record, converged | Error |
|---|---|---|---|---|---|
| tt | 113.4 dBc | 114.6 dBc | 1.2 dB | 117.2 dBc (1e-7) | 3.8 dB |
| ff_cold | 122.2 dBc | 116.5 dBc | 5.8 dB | 117.0 dBc (1e-7) | 5.2 dB |

At ff_cold and ss_hot the transistors' held transfer at DC levels agrees with the model's within 0.1 dB (held_hd3_error_db of the sfdr bench), but both lie 3 to 6 dB below the record's third harmonic, so the part that the model misses appears only when the input moves. A candidate that was not tested here is the input's motion through track and through amplify, where the leakage lets the next sample's input reach the held one. A stepping transient whose input moves as the record's does would show it, at the cost of one more transient per corner.
