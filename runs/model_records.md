Written by make model-records from signoff run runs/model_records.toml (model, parameters from the extracted core).

| Level (dB of full scale) | ff_hot | ff_hot_low | ss_cold | ss_cold_high | tt |
|---|---|---|---|---|---|
| -40 | -160.7 dB | -161.4 dB | -167.9 dB | -164.7 dB | -185.1 dB |
| -30 | -150.7 dB | -151.4 dB | -157.9 dB | -154.7 dB | -174.6 dB |
| -20 | -140.6 dB | -141.3 dB | -147.9 dB | -144.7 dB | -161.1 dB |
| -12 | -132.4 dB | -133.0 dB | -139.8 dB | -136.6 dB | -146.8 dB |
| -9 | -129.0 dB | -129.7 dB | -136.7 dB | -133.6 dB | -141.0 dB |
| -6 | -125.5 dB | -126.1 dB | -133.5 dB | -130.4 dB | -135.1 dB |
| -3 | -121.5 dB | -122.1 dB | -130.0 dB | -127.1 dB | -129.2 dB |
| -2 | -120.1 dB | -120.7 dB | -128.8 dB | -126.0 dB | -127.2 dB |
| -1 | -118.6 dB | -119.2 dB | -127.6 dB | -124.8 dB | -125.2 dB |
| +0 | -117.1 dB | -117.7 dB | -126.3 dB | -123.6 dB | -123.2 dB |
| +1 | -115.5 dB | -116.1 dB | -125.0 dB | -122.4 dB | -121.2 dB |
| +2 | -113.9 dB | -114.5 dB | -123.6 dB | -121.1 dB | -119.2 dB |
| +3 | -112.2 dB | -112.8 dB | -122.1 dB | -119.8 dB | -117.3 dB |

| Clip record, 20 ms | Corner | Peak abs(I(OUT+) + I(OUT-)) | Limit |
|---|---|---|---|
| OUT- at VSS | tt | 144.7 uA | at most 300 uA |
| OUT- at VSS | ss_cold | 168.2 uA | at most 300 uA |
| OUT- at VSS | ff_hot | 155.7 uA | at most 300 uA |
| OUT- at VSS | ss_cold_high | 179.2 uA | at most 300 uA |
| OUT- at VSS | ff_hot_low | 138.6 uA | at most 300 uA |
| OUT- at AGND | tt | 18.8 uA | at most 300 uA |
| OUT- at AGND | ss_cold | 18.0 uA | at most 300 uA |
| OUT- at AGND | ff_hot | 23.6 uA | at most 300 uA |
| OUT- at AGND | ss_cold_high | 19.9 uA | at most 300 uA |
| OUT- at AGND | ff_hot_low | 20.6 uA | at most 300 uA |
