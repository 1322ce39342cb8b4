Written by make light-load from signoff run runs/light_load.toml (schematic, tt, 30 mismatch samples).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output common mode, 20 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -0.30184 | V | tt rload=20k sample 30 | -0.30184 | 0.23123 | met on the schematic |
| Output common mode, 50 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -0.70304 | V | tt rload=50k sample 6 | -0.70304 | 0.54743 | missed on the schematic |
| Output common mode, 200 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -2.4958 | V | tt rload=200k sample 6 | -2.4958 | 1.2745 | missed on the schematic |
| Output common mode, 1 MOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -2.4967 | V | tt rload=1meg sample 6 | -2.4967 | 1.3211 | missed on the schematic |
