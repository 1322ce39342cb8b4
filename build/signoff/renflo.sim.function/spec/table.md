| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale 1 kHz sine, balanced load: largest \|Vod - 2 Vemf\| over the last cycle, transistors, typical | at most 40 | 2.7466 | mV | ff_hot | 2.7466 | 2.7466 | met on the schematic |
| Full-scale 1 kHz sine, balanced load: largest \|Vod - 2 Vemf\| over the last cycle, transistors | at most 40 | 2.7466 | mV | ff_hot | 2.7466 | 2.7466 | met on the schematic |
