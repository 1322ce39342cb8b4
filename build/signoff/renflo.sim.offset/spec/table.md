| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output offset, untrimmed, worst of the mismatch run at typical, transistors | at most 15 | 8.6632 | mV | tt sample 18 | 0.010035 | 8.6632 | met on the schematic |
