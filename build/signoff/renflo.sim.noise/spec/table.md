| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output noise at 1 kHz, estimated from .noise | at most 60 | 307.36 | nV/rtHz | ff_hot | 307.36 | 307.36 | missed on the schematic (stretch) |
