Written by make thd-level from signoff run runs/thd_level.toml, 2026-12-25 (extracted core).

THD of Vod into the standard load (20 kOhm || 100 pF per leg), transistors. The limit of the specification's thd row is at most -70 dB at full scale and 1 kHz.

| Level (dB of full scale) | Frequency | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|
| -20 | 1 kHz | -130.6 dB | -120.2 dB | -130.6 dB | -119.5 dB | -126.9 dB |
| -6 | 1 kHz | -116.6 dB | -106.2 dB | -116.4 dB | -105.5 dB | -112.8 dB |
| +0 | 1 kHz | -110.3 dB | -100.2 dB | -109.5 dB | -99.5 dB | -106.2 dB |
| +3 | 1 kHz | -106.8 dB | -97.1 dB | -105.3 dB | -96.4 dB | -102.0 dB |
| +0 | 5 kHz | -96.6 dB | -86.3 dB | -96.6 dB | -85.6 dB | -92.9 dB |
| +0 | 10 kHz | -90.6 dB | -80.4 dB | -90.8 dB | -79.7 dB | -87.1 dB |
| +0 | 20 kHz | -80.4 dB | -74.2 dB | -82.1 dB | -73.8 dB | -79.7 dB |
