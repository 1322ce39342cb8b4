Written by make crossings from signoff run runs/crossings.toml (schematic, the four crossings and tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at most 40 | 6.4582 | mV | ff_hot_low_passives_high | 4.274 | 6.4582 | met on the schematic |
| clip_current | at most 300 | 154.79 | uA | ss_cold_high_passives_low | 128.06 | 154.79 | met on the schematic |
| pm_differential | at least 55 | 88.247 | deg | ss_cold_high_passives_low | 88.247 | 90.421 | met on the schematic |
| pm_common_mode | at least 55 | 100.89 | deg | ff_hot_passives_high | 100.89 | 108.01 | met on the schematic |
| pm_common_mode_grounded | at least 55 | 59.083 | deg | ss_cold_passives_low | 59.083 | 89.669 | met on the schematic |
| pm_common_mode_clipped | at least 55 | 71.92 | deg | ss_cold_high_passives_low | 71.92 | 79.134 | met on the schematic |
| startup | at most 100 | 70.814 | us | ff_hot_low_passives_high | 53.173 | 70.814 | met on the schematic |
| zcm | at least 20 | 39.531 | kOhm | ss_cold_high_passives_low | 39.531 | 46.613 | met on the schematic |
| clip_overrange_current | at most 300 | 242.54 | uA | ss_cold_high_passives_low | 209.51 | 242.54 | met on the schematic |
| clip_overrange_swing | at least 3.9 | 2.3505 | V | ss_cold_passives_low | 2.3505 | 2.7469 | missed on the schematic |
