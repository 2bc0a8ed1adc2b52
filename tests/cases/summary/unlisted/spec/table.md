| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 1.1328125 MHz, 64-sample coherent record | at least 66 | 71.2 | dBc | tt | 71.2 | 71.2 | met on the schematic |
| SFDR at typical, stretch | at least 74 | 71.2 | dBc | tt | 71.2 | 71.2 | missed on the schematic (stretch) |
| Largest excursion of a switch terminal beyond a rail | at most 50 | 62.5 | mV | tt | 62.5 | 62.5 | missed on the schematic |
| Model SFDR against the transistors on the sfdr bench's own record | at most 3 | 0.8 | dB | tt | 0.8 | 0.8 | met on the schematic |
