| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale 1 kHz sine, balanced load | at most 40 | 12.5 | mV | tt | 12.5 | 12.5 | met on the schematic |
| Trimmed abs(Vcm - AGND), 1 MOhm \|\| 1 nF per leg | at most 0.5 |  | V |  |  |  | not measured |
| Trimmed abs(Vcm - AGND), 20 kOhm \|\| 1 nF per leg | at most 0.1 |  | V |  |  |  | not measured |
