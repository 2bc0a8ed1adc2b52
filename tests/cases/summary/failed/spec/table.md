| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, whole circuit, typical corner | at least 1.98, at most 2.02 | 1.9994 |  | tt | 1.9994 | 1.9994 | met on the schematic |
| Differential gain, whole circuit | at least 1.98, at most 2.02 | 1.9994 |  | tt | 1.9994 | 1.9994 | met on the schematic |
| SFDR, 1.1328125 MHz, 64-sample coherent record | at least 66 |  | dBc |  |  |  | not measured |
| Model SFDR against the transistors on the sfdr bench's own record | at most 3 |  | dB |  |  |  | not measured |
