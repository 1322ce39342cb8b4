| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak \|I(OUT+)+I(OUT-)\|, OUT- grounded, full-scale 1 kHz input clipping OUT+ at ground each cycle, extracted transistors | at most 300 | 162.28 | uA | ff_hot | 162.28 | 162.28 | met on the schematic |
