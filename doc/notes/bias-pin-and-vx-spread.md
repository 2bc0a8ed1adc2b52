# Bias pin window and vx spread over corners

## 1 ibias pin above 0.7 V at ff_cold

The ibias pin is the gate of a PMOS diode (w=10u l=3u) and sits at vdd minus Vsg. The supply alone moves the pin by 0.24 V between ss_cold and ff_cold, and Vsg falls by a further 0.1 V from slow to fast devices. That spread of 0.34 V is wider than the 0.3 V window. The diode is sized to keep the low end inside the window, because the sink that drives the pin needs headroom there. The table below gives the pin voltage from benches/blocks/bias.sp.

| Corner  | Pin     |
|---------|---------|
| tt      | 0.586 V |
| ss_cold | 0.417 V |
| ss_hot  | 0.425 V |
| ff_cold | 0.755 V |

The pin exceeds 0.7 V by 55 mV at ff_cold. An NMOS input would bring it inside the window, but it reverses the current direction of the port, so the pin stays a PMOS diode for now and the miss is listed.

## 2 vx follows the rppd sheet resistance

vx is 10 uA times a 26 kohm rppd resistor, so with an ideal input current it moves with the resistor corner (plus or minus 10 %). The buffer adds less than 3 mV. When the input current is made as a voltage over an rppd resistor (a bandgap over rppd), the resistor ratio cancels the corner. The bench runs both cases, and the table below gives vx for each.

| Corner  | Ideal 10 uA | Current tracking rppd |
|---------|-------------|-----------------------|
| tt      | 261.5 mV    | 261.4 mV              |
| ss_cold | 282.5 mV    | 259.0 mV              |
| ss_hot  | 290.0 mV    | 262.0 mV              |
| ff_cold | 234.8 mV    | 261.6 mV              |

With an ideal input current vx spreads by -27 to +29 mV, outside the 15 mV aim. With a tracking input current it stays within 3 mV.

## 3 Later change

The I x R reference for vx was replaced by a supply divider, because the high vx at ss_hot cost settling (vx-follows-supply.md). The spread of section 2 no longer applies.

The port's window is now 0.4 to 0.8 V, so the 0.755 V at ff_cold is inside it, and benches/blocks/bias.sp checks the pin against that window.
