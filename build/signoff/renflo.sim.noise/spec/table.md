| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output noise at 1 kHz, estimated from .noise | at most 60 | 569.06 | nV/rtHz | tt | 569.06 | 569.06 | missed on the schematic (stretch) |
