# Phase lines kicked past the rails by their drivers

## 1 Failure

At ss devices, 1.08 V and -20 C with bcs passives, pha_late rose 51.6 mV above vdd at the start of every falling edge, for 28 ps above half that peak, against the 50 mV of the rail row. phr reached 43.7 mV and pha 40.9 mV. The figures are from benches/rails.sp, whose time steps are 3.4 ps or less wherever a phase line is beyond a rail, on the drivers before the fix (`signoff sim signoff/ermsha.toml rails_bcs --corner ss_cold` on a copy of the tree with the earlier spice/ermsha_phases.sp).

## 2 Cause

As a driver's input starts to rise, its gate-drain capacitance lifts the output above vdd before the NMOS takes over, and a falling input pulls it below vss. The kick is that capacitance's share of the line's capacitance. The drivers of phr, phrb, pha and pha_late were sized for loads of 150, 80, 250 and 250 fF, while their lines take 107, 75, 94 and 74 fF from the block at tt (switch gates, wire estimates and the gates inside the block, with the coupling between phr and phrb counted twice). The kick grows at the slow, cold corner with bcs passives, where the NMOS takes over latest and the wires carry least capacitance.

phr and phrb run beside each other in the drawn core with 16.4 fF between them. When phrb rises ahead of phr's fall, it lifts phr in the same way, so the two lines must switch together.

## 3 Fix

Each driver is sized for its own line: 2u/4u on phr, 1.3u/2.6u on phrb, 2u/4u on pha and 1.5u/3u on pha_late, with the pha_late taper at 0.5u/1u and 0.8u/1.6u. phr keeps its 1.5u/3u pre-driver, so that phr and phrb still cross mid-supply within 0.13 ns of each other. The edges at tt are 0.14 to 0.22 ns, and the phase timing stays within the budget of the datasheet's Section 3.

The crossing is a sign-off row of its own, rail_excursion_ss_cold_bcs, which runs benches/rails.sp through `python3 -m ermsha.passives bcs` with the ss_cold header's res, cap and hbt sections set to bcs. The table below gives the largest excursion of each phase line and of hold and holdb from benches/rails.sp with the fixed drivers and the 20 fF on hold and on holdb of Section 4, from the rails_bcs bench of the CI of 0765c88 at the crossing and `make rails` at the four corners. phr is the worst phase line at every point. No sample of these lines beyond a rail by over 1 mV has a step above 3.33 ps at any of these points. The sfdr record's own scan in the same CI read phr at 25.3, 25.0, 21.8 and 28.2 mV at the four corners, within 0.4 mV of this deck.

| Line | tt | ss_cold | ss_hot | ff_cold | crossing |
|---|---|---|---|---|---|
| phr (mV) | 25.2 | 25.0 | 22.2 | 27.8 | 27.5 |
| phrb (mV) | 9.3 | 10.8 | 8.7 | 9.9 | 11.3 |
| pha (mV) | 20.8 | 22.4 | 19.4 | 21.7 | 24.2 |
| pha_late (mV) | 21.3 | 21.3 | 19.2 | 22.9 | 23.5 |
| hold (mV) | 28.4 | 33.2 | 27.9 | 28.5 | 33.2 |
| holdb (mV) | 37.0 | 43.6 | 36.3 | 37.4 | 43.6 |

## 4 hold and holdb

The drivers of hold and holdb kick their lines in the same way. The next stage's switch gates alone leave the kick little to divide into, so holdb rose 81.4 mV above vdd at the crossing. The fix is the least load of the datasheet's Section 2: each line carries at least 20 fF besides those gates, and the harness carries 20 fF on each. The figures with and without it are there. pha's pre-driver is driven by hold, so the load on hold also moves pha's kick, down by 1.3 to 2.1 mV (table above, against the same decks without the 20 fF).
