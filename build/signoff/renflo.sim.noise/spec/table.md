| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output noise at 1 kHz, estimated from .noise | at most 60 | 599.03 | nV/rtHz | ff_hot | 599.03 | 599.03 | missed on the schematic (stretch) |
