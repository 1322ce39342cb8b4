| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 62.91 | deg | ff_hot | 62.91 | 62.91 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 79.474 | deg | ff_hot | 79.474 | 79.474 | met on the schematic |
