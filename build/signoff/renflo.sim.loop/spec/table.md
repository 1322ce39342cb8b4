| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 77.119 | deg | tt | 77.119 | 77.119 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 94.066 | deg | tt | 94.066 | 94.066 | met on the schematic |
