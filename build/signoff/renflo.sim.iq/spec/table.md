| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent supply current at 5.0 V, typical corner, transistors | at most 2 | 0.91117 | mA | ff_hot | 0.91117 | 0.91117 | met on the schematic |
