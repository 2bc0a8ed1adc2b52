| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, whole circuit | at least 1.98, at most 2.02 | 1.9994 |  | tt | 1.9994 | 1.9994 | met on the schematic |
