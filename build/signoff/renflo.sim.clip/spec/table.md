| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak \|I(OUT+)+I(OUT-)\|, OUT- grounded, full-scale 1 kHz input clipping OUT+ at ground each cycle, extracted transistors | at most 300 | 170.88 | uA | tt | 170.88 | 170.88 | met on the schematic |
