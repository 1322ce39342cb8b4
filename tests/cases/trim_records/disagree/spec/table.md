| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed abs(Vcm - AGND), 1 MOhm \|\| 1 nF per leg | at most 0.5 | 0.6 | V | tt sample 1 | 0.6 | 0.6 | met on the schematic |
| Trimmed abs(Vcm - AGND), 20 kOhm \|\| 1 nF per leg | at most 0.1 | 0.01 | V | tt sample 1 | 0.01 | 0.01 | met on the schematic |
