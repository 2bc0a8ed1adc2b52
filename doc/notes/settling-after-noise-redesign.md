# Settling lost in the noise redesign

## 1 Failure

The first noise redesign (tail 260 uA, Cc 8.9 pF, output stage 120 uA, Cu 0.6 pF) met the noise row with 167.3 uV at ff_cold but left 3.59 mV of error at the end of amplify at ss_hot, against 0.4 mV (`signoff sim signoff/ermsha.toml settle --corner ss_hot`).

## 2 Cause

Two causes were separated on copies of the settle deck at ss_hot.

- The outputs leave reset at vx and rise by up to 0.6 V at the start of amplify. The rising edge is carried by the output PMOS alone, and with cascode compensation it charges Cc as well as the load, because fx is held by the NMOS cascode. With 120 uA into 8.9 pF plus about 2.5 pF the slew took most of the phase. The old opamp with the larger units alone gave 0.6 mV, and the new opamp with the old units 3.1 mV.
- The error was largest on the step from the negative to the positive full scale, so part of it was memory of the previous sample. In reset the summing node (Cs + Cf + Cx + Cp, now 5 pF) is reset through Sr and Sa, 3.0 k and 2.4 k at tt and about 5 k at ss_hot, which left too few time constants in the phase.

## 3 Fix

The pair was widened to w=240u (gm/ID 19), so that the same gm1 needs less tail current and Cc could drop to 7.3 pF at a higher bandwidth. The current saved went into the output stage, now 266 uA, which keeps the power at 1.742 mW at tt (`signoff sim signoff/ermsha.toml power --corner tt`). Sr and Sa were made 1.5 times wider (1.9 k and 1.6 k at tt, benches/blocks/switches.sp), which keeps betar at 0.447. The settling error is now 0.19 mV at ss_hot and 0.09 mV at ss_cold, and the noise 171.0 uV at ff_cold (`signoff sim signoff/ermsha.toml settle noise --schematic`). The attempts are listed in doc/attempts/noise.md.
