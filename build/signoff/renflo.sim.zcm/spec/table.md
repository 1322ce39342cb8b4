| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Common-mode output impedance at 1 kHz, both legs driven together, transistors | at least 20 | 73.388 | kOhm | ff_hot | 73.388 | 73.388 | met on the schematic |
