# Output stage starved after power-up

## 1 Failure

In the whole circuit (`signoff sim signoff/ermsha.toml function --corner tt`) the outputs ramped at about 5 V/us in amplify, ten times slower than the output stage allows, and reached their final value only at the end of the phase.

## 2 Cause

The gate of the output PMOS (about 10 pF of Cgs) was fed from vbp through 180 kohm, to keep the Cgd kick of the output swing static. The supply ramp pulled that gate up with vdd through Cgs, and it then discharged toward vbp with a time constant near 2 us. For several microseconds after power-up the output PMOS carried a fraction of its 300 uA.

## 3 Fix

The output PMOS (w=13u l=0.8u m=30) now has its own 10 uA diode and no series resistor. Its gate settles within tens of nanoseconds of any kick, at power-up as well as after each output swing. The settling error at the end of amplify is now 0.21 mV at tt and 0.27 mV at ss_hot, and the first valid sample after a 10 us supply ramp is within 0.0007 mV of the tenth (`signoff run signoff/ermsha.toml`).
