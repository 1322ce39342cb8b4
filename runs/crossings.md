Written by make crossings from signoff run runs/crossings.toml (schematic, the four crossings and tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at most 40 | 2.7553 | mV | ff_hot_low_passives_high | 1.0206 | 2.7553 | met on the schematic |
| clip_current | at most 300 | 175.8 | uA | ss_cold_passives_low | 128.11 | 175.8 | met on the schematic |
| pm_differential | at least 55 | 74.605 | deg | ss_cold_high_passives_low | 74.605 | 77.522 | met on the schematic |
| pm_common_mode | at least 55 | 80.044 | deg | ff_hot_low_passives_high | 80.044 | 84.573 | met on the schematic |
| pm_common_mode_grounded | at least 55 | 18.581 | deg | ss_cold_high_passives_low | 18.581 | 65.466 | missed on the schematic |
| pm_common_mode_clipped | at least 55 | 34.555 | deg | ss_cold_high_passives_low | 34.555 | 60.314 | missed on the schematic |
| startup | at most 100 | 31.797 | us | ff_hot_passives_high | 0.19653 | 31.797 | met on the schematic |
| zcm | at least 20 | 39.514 | kOhm | ss_cold_high_passives_low | 39.514 | 46.494 | met on the schematic |
| clip_overrange_current | at most 300 | 244.12 | uA | ss_cold_high_passives_low | 209.45 | 244.12 | met on the schematic |
| clip_overrange_swing | at least 3.9 | 2.4755 | V | ss_cold_passives_low | 2.4755 | 2.9049 | missed on the schematic |
