# Opamp settling tail from the output load gate

## 1 Failure

With capacitive feedback (beta 0.24) and a 0.2 V output step, the output overshot by 2.8 mV and then crept back with a time constant near 80 ns. Settling to 0.4 mV took 247 ns at tt, longer than the amplify phase.

## 2 Cause

The output PMOS load (w=20u l=1.6u m=60) shared its gate node vbp with the tail and the PMOS bias diode. The output step couples into vbp through the load's Cgd, about 5 mV for a 0.2 V step. The vbp diode (10 uA) recharges about 10 pF of gate in roughly 60 ns, so the output current carries an error that decays inside the settling window, where the loop gain is only about 6. Decoupling the NMOS cascode bias vcn or the PMOS cascode bias vcp did not move the settling time, while an ideal quiet bias on the output gate alone brought it to 83 ns.

## 3 Fix

The output load gate is fed from vbp through a 180 kohm rhigh resistor (xrbo). Together with the load's own Cgs the kick now decays in about 2 us, so within one sample it acts as a static output current error that the loop removes with its full DC gain. No DC current flows in the resistor. The table below gives the settling time from benches/blocks/opamp_cl.sp after the fix.

| Corner  | Settling to 0.4 mV | Overshoot |
|---------|--------------------|-----------|
| tt      | 82 ns              | 0.54 mV   |
| ss_cold | 79 ns              | 0.44 mV   |
| ss_hot  | 105 ns             | 0.47 mV   |
| ff_cold | 132 ns             | 0.41 mV   |

The overshoot still sits at the 0.4 mV band at ff_cold and ss_hot, which stretches those two figures.

## 4 Later change

The series resistor started the output stage several microseconds late after power-up (opamp-output-bias-startup.md), so it was removed. The output PMOS now has a diode of its own whose gate recovers from the kick in about 15 ns, well inside the amplify phase. The settling row judges the remaining tail.

## 5 The vcn tail

A second tail remained after that change, from the NMOS cascode gate line vcn. The two cascodes put about 14 pF of gate on a 5 uA diode, and the folding nodes kick it when the top plates fall. In a closed-loop step of the analog path at ss_hot with amplify stretched to 2 us (reltol=1e-6), the output was 0.385 mV high 140 ns into amplify and still 0.201 mV high at 197 ns, and this tail set the third harmonic of the SFDR record at ss_hot and ss_cold. An ideal 20 pF from vcn to vss left 0.041 mV at 197 ns and 100 pF left 0.016 mV. vcn now has twice the current and 2000 um2 of NMOS gate (doc/notes/vcn-decoupling-startup.md), which leaves 0.042 mV.
