| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 65.016 | deg | tt | 65.016 | 65.016 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 69.648 | deg | tt | 69.648 | 69.648 | met on the schematic |
