# Reset switches dumping charge into vx

## 1 Failure

The first whole-circuit run at tt (`signoff sim signoff/ermsha.toml function --corner tt`) gave a gain of 1.873 against 1.98 to 2.02. At the start of each reset vx jumped from 0.26 V to 0.48 V and fell to 0.18 V before amplify, and the outputs entered amplify from 0.13 V instead of vx.

## 2 Cause

Sr and Sa were sized near 400 ohm to put the reset-loop pole above 200 MHz. When phr rises the outputs still hold 0.46 to 0.86 V, and the divider Sr + Sa then drives about 0.5 mA per side into vx until the opamps pull the outputs down. The vx follower can only sink its 30 uA bias, so the 2 pF decoupling took the whole charge.

## 3 Fix

Sr and Sa were made 3.0 k and 2.4 k at tt (w=0.45u and 0.55u, benches/blocks/switches.sp), which keeps betar at 0.45 and limits the current into vx to about 60 uA per side. In the waveforms of the same function run the kick on vx became +50 mV and -25 mV, settled long before the sampling edge, and the gain became 1.998. The reset-loop margin stays at 76.6 deg at tt (`signoff run signoff/ermsha.toml`, pm bench), because the opamp crossover in reset is near 15 MHz.

## 4 Later change

With the 0.6 pF units of the noise redesign the summing node did not reset within the phase, so Sr and Sa were made 1.5 times wider (1.9 k and 1.6 k at tt, doc/notes/settling-after-noise-redesign.md). betar stays at 0.447, and the function and rail rows of `bash .ci/run` hold at every corner with the larger kick.
