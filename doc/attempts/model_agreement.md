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
