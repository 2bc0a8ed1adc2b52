# Opamp DC gain at ss_hot and 0.88 V output

## 1 Failure

The first sizing (NMOS cascodes and output devices at L = 0.5 to 0.8 um, sinks at L = 2 um) gave 61 to 71 dB at ss_hot with the output at 0.88 V, against the 75 dB required at every corner.

## 2 Cause

At 1.08 V the output-side stack (sink, NMOS cascode, PMOS cascode, PMOS load) has about 60 mV of margin per device, and the NMOS intrinsic gain of the kit is low. At gm/ID 16 an NMOS reaches gm/gds of only 16 to 20 at L = 0.5 to 0.8 um and about 28 at L = 2 um. The folding node is loaded by the 140 uA sink, so the NMOS side sets the first-stage output resistance near 300 kohm. The output PMOS, with 0.2 V of Vsd at 0.88 V, limits the second stage to about 21 dB.

Longer NMOS cascodes raise the gain but load the folding node, which is the Ahuja node. At L = 2 um the open-loop response grew a plateau above 0 dB between 30 and 150 MHz and the unity-gain loop lost its phase margin.

## 3 Fix

The following changes were made:

- sinks at L = 4 um, with the reference diode in the same unit
- NMOS cascodes at w=72u l=1.2u, the longest that keeps the unity-gain margin near 60 deg
- PMOS cascodes narrowed to w=96u, which reduces the x node capacitance
- output PMOS at L = 1.6 um and a lower current density, output NMOS at w=20u (gm/ID 7)

The worst DC gain is now 75.2 dB at ss_hot with the output at 0.88 V, so the margin to the specification is small. More gain would need a longer output PMOS or a class-AB output stage.

The output PMOS was later moved to w=13u l=0.8u m=30 with a diode of its own, to fix the start-up of its gate (opamp-output-bias-startup.md). With that change the DC gain at ss_hot and 0.88 V is 72.2 dB, from benches/blocks/opamp_ol.sp, so the gain aim is missed there by 2.8 dB. The SFDR row at ss_hot judges whether that matters.


After the noise redesign (doc/attempts/noise.md) the worst DC gain is 74.5 dB at ss_hot with the output at 0.88 V, and at least 80.9 dB at the other corners over 0.43 to 0.88 V (benches/blocks/opamp_ol.sp, run outside sign-off at the four corners). The architecture now asks for at least 70 dB over the output range, which is met at every corner. At the crossings the lowest figure is 74.1 dB at ff_hot_low (ff, 1.08 V, 85 C) with the output at 0.88 V, where fast devices at the bottom of the supply have the least headroom (doc/crossings.md).
