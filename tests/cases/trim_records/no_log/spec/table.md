| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed abs(Vcm - AGND), 1 MOhm \|\| 1 nF per leg | at most 0.5 |  | V |  |  |  | not measured |
| Trimmed abs(Vcm - AGND), 20 kOhm \|\| 1 nF per leg | at most 0.1 |  | V |  |  |  | not measured |
