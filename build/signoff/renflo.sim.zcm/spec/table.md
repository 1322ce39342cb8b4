| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Common-mode output impedance at 1 kHz, both legs driven together, transistors | at least 20 | 75.234 | kOhm | tt | 75.234 | 75.234 | met on the schematic |
