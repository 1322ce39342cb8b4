| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 63.802 | deg | ff_hot | 63.802 | 63.802 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 85.94 | deg | ff_hot | 85.94 | 85.94 | met on the schematic |
