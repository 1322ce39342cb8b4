Written by make light-load from signoff run runs/light_load.toml (schematic, tt, 30 mismatch samples).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output common mode, 20 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -0.28205 | V | tt rload=20k sample 10 | -0.28205 | 0.19186 | met on the schematic |
| Output common mode, 50 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | 0.8127 | V | tt rload=50k sample 14 | -0.61815 | 0.8127 | missed on the schematic |
| Output common mode, 200 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | 2.4939 | V | tt rload=200k sample 25 | -1.5293 | 2.4939 | missed on the schematic |
| Output common mode, 1 MOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | 2.495 | V | tt rload=1meg sample 25 | -2.4947 | 2.495 | missed on the schematic |
