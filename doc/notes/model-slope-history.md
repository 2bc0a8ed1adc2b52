# Sampled slope fitted from ramps with the wrong history

## 1 Failure

The stepping transient (benches/model/amp_step.sp) was given ramps on the sfdr record's path, so that the model could carry the input's slope at the sampling edge (doc/attempts/model_agreement.md, Section 9). Each ramp followed the record's sine through its own track phase, stopped 2.3 ns after the sampling edge and held through amplify. Ten such ramps at 0, ±30 and ±60 degrees with both slopes, fitted at ss_hot (`make model-params CORNER=ss_hot`), left a residual of 3.7 uV against 0.12 uV at tt, and their level-times-slope-squared term put +13.4 uV of third harmonic in the sine phase on the model. The record of `signoff sim signoff/ermsha.toml sfdr --corner ss_hot` holds -5.4 uV there, so the model fell from 100.1 to 91.6 dBc against 96.7 dBc.

## 2 Cause

The held difference at ss_hot depends on the sample before it by more than the linear memory that the DC levels show. The ramps' residual followed the previous held difference, and one more term in it took the residual from 3.7 to 0.4 uV. Each ramp followed a DC level or another ramp whose input had stood still through amplify, while each sample of the record follows a sample 163.1 degrees back on the same sine, whose input moves through amplify. The ramps' own third harmonic on the record's path was therefore not the record's (+4.2 and -7.1 uV in sine and cosine phase against -5.4 and +2.1 uV).

## 3 Fix

The deck now runs the record's own sine for eleven consecutive samples after its DC levels, and the first of them is a warm-up that the fit leaves out. Each of the other ten follows a sample at its own record's previous phase. At ss_hot the fit's residual fell to 0.20 uV, and the slope terms give -1.49 and +2.94 uV of third harmonic against the record's shortfall of -1.76 and +3.40 uV.

## 4 Deck traps met on the way

- ngspice's parameter expressions have no `pi`. The deck takes it as `2*asin(1)`.
- The staircase check that every amplify phase starts from the reset level failed at ss_hot once the input moved, because the reset loop carries the slope as up to 12 mV of output difference at the sampling edge. The 10 mV bound holds for the DC levels, and 50 mV for the samples on the sine.
- A falling slope at the level A sin(theta) is the sine at the phase 180 - theta moving forward, not the phase theta moving back. A first deck that ran the phase backwards gave every ramp a rising slope.
