| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 65.284 | deg | ss_cold | 65.284 | 65.284 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 100 pF loads, transistors | at least 55 | 64.348 | deg | ss_cold | 64.348 | 64.348 | met on the schematic |
