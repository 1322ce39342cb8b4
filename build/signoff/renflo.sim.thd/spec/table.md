| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 1 kHz, 4 Vpp differential into the balanced load, transistors | at most -70 | -120.53 | dB | ff_hot | -120.53 | -120.53 | met on the schematic |
