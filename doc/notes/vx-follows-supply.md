# Settling at ss_hot with vx from an I x R reference

## 1 Failure

The settle bench gave 0.56 mV at ss_hot against 0.4 mV (`signoff sim signoff/ermsha.toml settle --corner ss_hot`), while tt gave 0.21 mV. The positive full-scale sample settled slowly near its top, and the upper output reached 0.89 V.

## 2 Cause

vx was 10 uA times an rppd resistor. With wcs resistors it rose to 0.29 V, so the output common mode rose to 0.69 V and the upper output to 0.89 V at a supply of 1.08 V. That left the output PMOS 0.19 V of Vsd, and the opamp lost gain and speed at the top of the swing.

## 3 Fix

vx is now 0.217 vdd from a divider of two rhigh resistors, copied by the same regulated follower. The ratio does not move with the resistor corner, and the top of the swing keeps the same Vsd at every supply. The table below gives vx from benches/blocks/bias.sp at each corner.

| Corner  | vx      |
|---------|---------|
| tt      | 259 mV  |
| ss_cold | 233 mV  |
| ss_hot  | 240 mV  |
| ff_cold | 283 mV  |

The settle bench now gives 0.27 mV at ss_hot and 0.21 mV at tt, and the rail scan 1.2 mV at ss_cold (`signoff run signoff/ermsha.toml`). The plan asked for vx = 0.26 V within 15 mV, which this does not meet. The lower vx at 1.08 V deepens the summing-node dip at the slow corners, which the rail scan of the sfdr bench watches.
