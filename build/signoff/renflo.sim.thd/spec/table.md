| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 1 kHz, 4 Vpp differential into the balanced load, transistors | at most -70 | -120.65 | dB | tt | -120.65 | -120.65 | met on the schematic |
