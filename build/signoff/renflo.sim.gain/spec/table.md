| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain at 1 kHz from the source EMF (6.02 dB +-0.1 dB), transistors | at least 5.92, at most 6.12 | 6.0093 | dB | ff_hot | 6.0093 | 6.0093 | met on the schematic |
