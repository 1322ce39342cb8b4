| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent supply current at 5.0 V, typical corner, transistors | at most 2 | 1.1194 | mA | tt | 1.1194 | 1.1194 | met on the schematic |
