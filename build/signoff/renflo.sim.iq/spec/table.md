| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent supply current at 5.0 V, typical corner, transistors | at most 2 | 0.94114 | mA | tt | 0.94114 | 0.94114 | met on the schematic |
