Written by make model-records from signoff run model/records.toml (model, parameters from the extracted core).

THD of Vod at 1 kHz against level:

| Level (dB of full scale) | ff_hot | ff_hot_low | ss_cold | ss_cold_high | tt |
|---|---|---|---|---|---|
| -40 | -150.6 dB | -146.9 dB | -140.3 dB | -139.6 dB | -150.5 dB |
| -30 | -140.6 dB | -136.9 dB | -130.3 dB | -129.6 dB | -140.5 dB |
| -20 | -130.6 dB | -126.9 dB | -120.3 dB | -119.6 dB | -130.5 dB |
| -12 | -122.4 dB | -118.8 dB | -112.3 dB | -111.6 dB | -122.5 dB |
| -9 | -119.3 dB | -115.6 dB | -109.3 dB | -108.6 dB | -119.5 dB |
| -6 | -116.0 dB | -112.4 dB | -106.3 dB | -105.5 dB | -116.4 dB |
| -3 | -112.6 dB | -109.0 dB | -103.3 dB | -102.5 dB | -113.3 dB |
| -2 | -111.4 dB | -107.9 dB | -102.3 dB | -101.5 dB | -112.3 dB |
| -1 | -110.2 dB | -106.7 dB | -101.3 dB | -100.5 dB | -111.2 dB |
| +0 | -109.0 dB | -105.6 dB | -100.3 dB | -99.5 dB | -110.2 dB |
| +1 | -107.8 dB | -104.4 dB | -99.3 dB | -98.5 dB | -109.1 dB |
| +2 | -106.5 dB | -103.3 dB | -98.3 dB | -97.5 dB | -108.1 dB |
| +3 | -105.3 dB | -102.2 dB | -97.3 dB | -96.5 dB | -107.1 dB |

THD of Vod at full scale against frequency:

| Frequency | ff_hot | ff_hot_low | ss_cold | ss_cold_high | tt |
|---|---|---|---|---|---|
| 20 Hz | -114.8 dB | -112.4 dB | -134.2 dB | -133.5 dB | -136.6 dB |
| 50 Hz | -114.8 dB | -112.4 dB | -126.3 dB | -125.5 dB | -133.8 dB |
| 100 Hz | -114.7 dB | -112.3 dB | -120.3 dB | -119.5 dB | -129.4 dB |
| 200 Hz | -114.4 dB | -111.8 dB | -114.3 dB | -113.5 dB | -124.0 dB |
| 500 Hz | -112.5 dB | -109.5 dB | -106.3 dB | -105.6 dB | -116.2 dB |
| 1 kHz | -109.0 dB | -105.6 dB | -100.3 dB | -99.5 dB | -110.2 dB |
| 2 kHz | -103.9 dB | -100.3 dB | -94.3 dB | -93.5 dB | -104.2 dB |
| 5 kHz | -96.5 dB | -92.7 dB | -86.4 dB | -85.6 dB | -96.5 dB |
| 10 kHz | -90.7 dB | -87.0 dB | -80.5 dB | -79.7 dB | -90.4 dB |
| 20 kHz | -81.5 dB | -79.4 dB | -74.2 dB | -73.7 dB | -79.5 dB |

| Clip record, 20 ms | Corner | Peak abs(I(OUT+) + I(OUT-)) | Limit |
|---|---|---|---|
| OUT- at VSS | tt | 137.3 uA | at most 300 uA |
| OUT- at VSS | ss_cold | 146.5 uA | at most 300 uA |
| OUT- at VSS | ff_hot | 136.3 uA | at most 300 uA |
| OUT- at VSS | ss_cold_high | 159.6 uA | at most 300 uA |
| OUT- at VSS | ff_hot_low | 128.3 uA | at most 300 uA |
| OUT- at AGND | tt | 19.8 uA | at most 300 uA |
| OUT- at AGND | ss_cold | 19.4 uA | at most 300 uA |
| OUT- at AGND | ff_hot | 24.1 uA | at most 300 uA |
| OUT- at AGND | ss_cold_high | 20.6 uA | at most 300 uA |
| OUT- at AGND | ff_hot_low | 21.3 uA | at most 300 uA |
