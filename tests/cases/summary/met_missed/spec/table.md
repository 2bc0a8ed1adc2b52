| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, whole circuit, typical corner | at least 1.98, at most 2.02 | 1.9994 |  | tt | 1.9994 | 1.9994 | met on the schematic |
| Differential gain, whole circuit | at least 1.98, at most 2.02 | 1.9994 |  | tt | 1.9994 | 1.9994 | met on the schematic |
| SFDR, 1.1328125 MHz, 64-sample coherent record | at least 66 | 110.3 | dBc | tt | 110.3 | 110.3 | met on the schematic |
| SFDR at typical, stretch | at least 74 | 110.3 | dBc | tt | 110.3 | 110.3 | met on the schematic (stretch) |
| Largest excursion of a switch terminal beyond a rail | at most 50 | 4.4 | mV | tt | 4.4 | 4.4 | met on the schematic |
| Model SFDR against the transistors on the sfdr bench's own record | at most 3 | 17.05 | dB | tt | 17.05 | 17.05 | missed on the schematic |
