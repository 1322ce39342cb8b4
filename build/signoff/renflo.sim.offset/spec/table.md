| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output offset, untrimmed, worst of the mismatch run at typical, transistors | at most 15 | 13.775 | mV | tt sample 6 | 0.010458 | 13.775 | met on the schematic |
