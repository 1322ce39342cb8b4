| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 1 kHz, 4 Vpp differential into the balanced load, transistors | at most -70 | -120.85 | dB | ff_hot | -120.85 | -120.85 | met on the schematic |
