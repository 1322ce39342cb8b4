Written by make records from signoff run runs/records.toml (extracted core, the five corners).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak \|I(OUT+)+I(OUT-)\|, OUT- at VSS, 1 kHz input 8 dB over full scale (2.5 V peak), transistors | at most 300 | 307.3 | uA | ss_cold_high amplitude=2.5 | 249.56 | 307.3 | missed on the schematic |
| Peak current in a short from OUT+ to OUT-, standard load on each leg, full-scale 1 kHz input, transistors | at most 25 | 17.764 | mA | ss_cold_high | 8.4567 | 17.764 | met on the schematic |
| Peak \|I(OUT+)+I(OUT-)\| with OUT+ shorted to OUT-, standard load on each leg, full-scale 1 kHz input, transistors | at most 300 | 17.826 | uA | ff_hot | 4.1884 | 17.826 | met on the schematic |
| Phase margin of the differential loop with 20 kOhm \|\| 10 nF per leg (about 100 m of cable), transistors | at least 55 | 71.263 | deg | ff_hot_low cload=10n | 71.263 | 79.458 | met on the schematic |
| Phase margin of the common-mode loop with 20 kOhm \|\| 10 nF per leg (about 100 m of cable), transistors | at least 55 | 52.76 | deg | ss_cold cload=10n | 52.76 | 56.377 | missed on the schematic |
| Vod against 1 V on VDD at 1 kHz, input at AGND, clean AGND, standard load, transistors | at least 60 | 89.696 | dB | ff_hot | 89.696 | 103.09 | met on the schematic |
| Vod against 1 V on VDD at 100 kHz, input at AGND, clean AGND, standard load, transistors | at least 40 | 59.324 | dB | ff_hot_low | 59.324 | 62.411 | met on the schematic |
| Output common mode against 1 V on VDD at 1 kHz, input at AGND, clean AGND, standard load, transistors | at most -12 | -20.428 | dB | ff_hot | -37.344 | -20.428 | met on the schematic |
