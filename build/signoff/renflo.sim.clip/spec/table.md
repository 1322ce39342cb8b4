| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak \|I(OUT+)+I(OUT-)\|, OUT- grounded, full-scale 1 kHz input clipping OUT+ at ground each cycle, extracted transistors | at most 300 | 190.68 | uA | ss_cold | 190.68 | 190.68 | met on the schematic |
