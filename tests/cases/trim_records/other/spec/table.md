| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale 1 kHz sine, balanced load | at most 40 | 12.5 | mV | tt | 12.5 | 12.5 | met on the schematic |
