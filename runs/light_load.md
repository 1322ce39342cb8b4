Written by make light-load from signoff run runs/light_load.toml (schematic, tt, 30 mismatch samples).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output common mode, 20 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -0.28591 | V | tt rload=20k sample 30 | -0.28591 | 0.20389 | met on the schematic |
| Output common mode, 50 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -0.60474 | V | tt rload=50k sample 6 | -0.60474 | 0.43971 | missed on the schematic |
| Output common mode, 200 kOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -1.5573 | V | tt rload=200k sample 6 | -1.5573 | 1.0418 | missed on the schematic |
| Output common mode, 1 MOhm \|\| 100 pF per leg to AGND, mismatch run at typical | at least -0.5, at most 0.5 | -2.4964 | V | tt rload=1meg sample 6 | -2.4964 | 1.2656 | missed on the schematic |
