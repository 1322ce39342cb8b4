Written by make model-records from signoff run runs/model_records.toml (model, parameters from the extracted core).

| Level (dB of full scale) | ff_hot | ff_hot_low | ss_cold | ss_cold_high | tt |
|---|---|---|---|---|---|
| -40 | -165.1 dB | -166.1 dB | -192.0 dB | -193.0 dB | -186.1 dB |
| -30 | -155.1 dB | -156.1 dB | -182.0 dB | -183.0 dB | -176.1 dB |
| -20 | -145.1 dB | -146.0 dB | -172.0 dB | -173.0 dB | -166.1 dB |
| -12 | -136.9 dB | -138.0 dB | -163.9 dB | -164.8 dB | -158.1 dB |
| -9 | -133.8 dB | -134.9 dB | -160.8 dB | -161.6 dB | -155.0 dB |
| -6 | -130.5 dB | -131.8 dB | -157.6 dB | -158.3 dB | -151.9 dB |
| -3 | -127.0 dB | -128.5 dB | -154.2 dB | -154.6 dB | -148.8 dB |
| -2 | -125.8 dB | -127.3 dB | -153.1 dB | -153.3 dB | -147.7 dB |
| -1 | -124.5 dB | -126.2 dB | -151.8 dB | -151.9 dB | -146.6 dB |
| +0 | -123.2 dB | -125.0 dB | -150.6 dB | -150.5 dB | -145.4 dB |
| +1 | -121.8 dB | -123.8 dB | -149.3 dB | -149.0 dB | -144.3 dB |
| +2 | -120.4 dB | -122.5 dB | -147.9 dB | -147.5 dB | -143.1 dB |
| +3 | -118.9 dB | -121.1 dB | -146.5 dB | -145.9 dB | -141.9 dB |

| Clip record, 20 ms | Corner | Peak abs(I(OUT+) + I(OUT-)) | Limit |
|---|---|---|---|
| OUT- at VSS | tt | 136.7 uA | at most 300 uA |
| OUT- at VSS | ss_cold | 156.7 uA | at most 300 uA |
| OUT- at VSS | ff_hot | 135.6 uA | at most 300 uA |
| OUT- at VSS | ss_cold_high | 163.2 uA | at most 300 uA |
| OUT- at VSS | ff_hot_low | 127.0 uA | at most 300 uA |
| OUT- at AGND | tt | 20.0 uA | at most 300 uA |
| OUT- at AGND | ss_cold | 19.6 uA | at most 300 uA |
| OUT- at AGND | ff_hot | 24.2 uA | at most 300 uA |
| OUT- at AGND | ss_cold_high | 20.7 uA | at most 300 uA |
| OUT- at AGND | ff_hot_low | 21.4 uA | at most 300 uA |
