# THD mechanisms of the driver

Written by `make thd-mechanisms` from `signoff run runs/thd_mechanisms.toml` (schematic, the five corners), 2026-12-25.

Each copy of the THD bench (1 kHz, single-ended source on INP, 20 kOhm || 100 pF per leg) takes one mechanism out. H2 and H3 are against the fundamental of Vod over the last period of a 3 ms run.

| Copy | Takes out |
|---|---|
| base | nothing: bench/thd.spice as it is |
| balanced_source | the input common mode: half the EMF on each input, each through 100 ohm |
| pair_body | the input pair's body effect: its bodies on the tail node |
| pair_linear | the input pair and tail: a linear transconductor at the pair's own gm |
| feedback_ideal | the feedback resistors' model: ideal resistors of the kit's value |
| buildout_ideal | the build-out's model: an ideal resistor of the kit's value |
| legs_linear | the output pairs: linear devices at their operating point |
| folding_ideal | Gm1's cascodes: ideal current buffers at their operating point |
| clamps_off | the gate-drive clamps: both diode stacks of each output leg left out |

## Share of the harmonic power

The share of a copy is 1 - P(copy) / P(base), with P the power of H2 plus H3 against the fundamental. A share near 100 % means that the mechanism sets the distortion there, and a negative share means that taking it out made the distortion worse.

| Copy | Level | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|
| balanced_source | full scale | 95.1 % | 99.6 % | 79.9 % | 99.8 % | 86.8 % |
| balanced_source | +3 dB | 87.3 % | 98.8 % | 61.8 % | 99.4 % | 69.3 % |
| pair_body | full scale | 62.4 % | 99.5 % | 50.0 % | 99.2 % | 68.6 % |
| pair_body | +3 dB | 57.7 % | 98.5 % | 36.9 % | 98.7 % | 53.2 % |
| pair_linear | full scale | 94.9 % | 99.5 % | 79.3 % | 99.7 % | 86.4 % |
| pair_linear | +3 dB | 86.8 % | 98.4 % | 61.6 % | 99.1 % | 69.1 % |
| feedback_ideal | full scale | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| feedback_ideal | +3 dB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| buildout_ideal | full scale | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| buildout_ideal | +3 dB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| legs_linear | full scale | 9.1 % | 0.6 % | 26.7 % | 0.5 % | 18.5 % |
| legs_linear | +3 dB | 18.5 % | 1.7 % | 44.6 % | 1.1 % | 36.7 % |
| folding_ideal | full scale | -1.5 % | 2.8 % | 1.8 % | 2.7 % | 1.5 % |
| folding_ideal | +3 dB | -0.7 % | 2.8 % | 6.2 % | 2.7 % | 5.4 % |
| clamps_off | full scale | 0.4 % | 0.0 % | 19.3 % | 0.0 % | 13.0 % |
| clamps_off | +3 dB | 0.7 % | 0.0 % | 32.8 % | 0.0 % | 25.5 % |

## Harmonics

| Copy | Level | Figure | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| base | full scale | THD | -110.4 dB | -100.2 dB | -109.5 dB | -99.5 dB | -106.2 dB |
| base | full scale | H2 | -110.7 dB | -100.2 dB | -110.6 dB | -99.5 dB | -106.9 dB |
| base | full scale | H3 | -122.3 dB | -123.3 dB | -116.1 dB | -124.8 dB | -114.5 dB |
| base | +3 dB | THD | -106.9 dB | -97.2 dB | -105.3 dB | -96.5 dB | -102.1 dB |
| base | +3 dB | H2 | -107.6 dB | -97.2 dB | -107.6 dB | -96.5 dB | -103.9 dB |
| base | +3 dB | H3 | -114.8 dB | -115.5 dB | -109.1 dB | -117.6 dB | -106.7 dB |
| balanced_source | full scale | THD | -123.5 dB | -124.2 dB | -116.5 dB | -126.0 dB | -115.0 dB |
| balanced_source | full scale | H2 | -162.8 dB | -152.1 dB | -162.2 dB | -151.3 dB | -157.9 dB |
| balanced_source | full scale | H3 | -123.5 dB | -124.3 dB | -116.5 dB | -126.0 dB | -115.0 dB |
| balanced_source | +3 dB | THD | -115.7 dB | -116.3 dB | -109.4 dB | -118.6 dB | -107.2 dB |
| balanced_source | +3 dB | H2 | -160.0 dB | -149.0 dB | -160.0 dB | -148.2 dB | -155.3 dB |
| balanced_source | +3 dB | H3 | -115.8 dB | -116.4 dB | -109.4 dB | -118.7 dB | -107.2 dB |
| pair_body | full scale | THD | -114.6 dB | -122.9 dB | -112.5 dB | -120.4 dB | -111.3 dB |
| pair_body | full scale | H2 | -115.2 dB | -131.7 dB | -115.1 dB | -122.3 dB | -113.9 dB |
| pair_body | full scale | H3 | -123.4 dB | -123.6 dB | -116.1 dB | -124.9 dB | -114.6 dB |
| pair_body | +3 dB | THD | -110.6 dB | -115.3 dB | -107.3 dB | -115.2 dB | -105.3 dB |
| pair_body | +3 dB | H2 | -112.2 dB | -128.7 dB | -112.1 dB | -119.3 dB | -110.9 dB |
| pair_body | +3 dB | H3 | -115.7 dB | -115.6 dB | -109.0 dB | -117.4 dB | -106.8 dB |
| pair_linear | full scale | THD | -123.3 dB | -122.9 dB | -116.4 dB | -124.2 dB | -114.9 dB |
| pair_linear | full scale | H2 | -146.7 dB | -162.4 dB | -131.3 dB | -175.2 dB | -129.7 dB |
| pair_linear | full scale | H3 | -123.3 dB | -122.9 dB | -116.5 dB | -124.2 dB | -115.0 dB |
| pair_linear | +3 dB | THD | -115.6 dB | -115.0 dB | -109.4 dB | -116.8 dB | -107.1 dB |
| pair_linear | +3 dB | H2 | -143.7 dB | -160.2 dB | -128.2 dB | -170.7 dB | -126.7 dB |
| pair_linear | +3 dB | H3 | -115.6 dB | -115.1 dB | -109.5 dB | -116.8 dB | -107.2 dB |
| feedback_ideal | full scale | THD | -110.4 dB | -100.2 dB | -109.5 dB | -99.5 dB | -106.2 dB |
| feedback_ideal | full scale | H2 | -110.7 dB | -100.2 dB | -110.6 dB | -99.5 dB | -106.9 dB |
| feedback_ideal | full scale | H3 | -122.3 dB | -123.3 dB | -116.1 dB | -124.8 dB | -114.5 dB |
| feedback_ideal | +3 dB | THD | -106.9 dB | -97.2 dB | -105.3 dB | -96.5 dB | -102.1 dB |
| feedback_ideal | +3 dB | H2 | -107.6 dB | -97.2 dB | -107.6 dB | -96.5 dB | -103.9 dB |
| feedback_ideal | +3 dB | H3 | -114.8 dB | -115.5 dB | -109.1 dB | -117.6 dB | -106.7 dB |
| buildout_ideal | full scale | THD | -110.4 dB | -100.2 dB | -109.5 dB | -99.5 dB | -106.2 dB |
| buildout_ideal | full scale | H2 | -110.7 dB | -100.2 dB | -110.6 dB | -99.5 dB | -106.9 dB |
| buildout_ideal | full scale | H3 | -122.3 dB | -123.3 dB | -116.1 dB | -124.8 dB | -114.5 dB |
| buildout_ideal | +3 dB | THD | -106.9 dB | -97.2 dB | -105.3 dB | -96.5 dB | -102.1 dB |
| buildout_ideal | +3 dB | H2 | -107.6 dB | -97.2 dB | -107.6 dB | -96.5 dB | -103.9 dB |
| buildout_ideal | +3 dB | H3 | -114.8 dB | -115.5 dB | -109.1 dB | -117.6 dB | -106.7 dB |
| legs_linear | full scale | THD | -110.8 dB | -100.2 dB | -110.9 dB | -99.5 dB | -107.1 dB |
| legs_linear | full scale | H2 | -110.8 dB | -100.2 dB | -110.9 dB | -99.5 dB | -107.1 dB |
| legs_linear | full scale | H3 | -141.6 dB | -144.2 dB | -131.6 dB | -144.3 dB | -129.1 dB |
| legs_linear | +3 dB | THD | -107.8 dB | -97.2 dB | -107.8 dB | -96.5 dB | -104.1 dB |
| legs_linear | +3 dB | H2 | -107.8 dB | -97.2 dB | -107.9 dB | -96.5 dB | -104.1 dB |
| legs_linear | +3 dB | H3 | -135.6 dB | -138.0 dB | -125.6 dB | -138.3 dB | -123.0 dB |
| folding_ideal | full scale | THD | -110.3 dB | -100.3 dB | -109.6 dB | -99.6 dB | -106.3 dB |
| folding_ideal | full scale | H2 | -110.6 dB | -100.3 dB | -110.5 dB | -99.6 dB | -106.9 dB |
| folding_ideal | full scale | H3 | -122.6 dB | -123.4 dB | -117.1 dB | -125.1 dB | -115.4 dB |
| folding_ideal | +3 dB | THD | -106.8 dB | -97.3 dB | -105.5 dB | -96.6 dB | -102.3 dB |
| folding_ideal | +3 dB | H2 | -107.5 dB | -97.3 dB | -107.4 dB | -96.6 dB | -103.8 dB |
| folding_ideal | +3 dB | H3 | -115.1 dB | -115.7 dB | -110.0 dB | -117.8 dB | -107.6 dB |
| clamps_off | full scale | THD | -110.4 dB | -100.2 dB | -110.5 dB | -99.5 dB | -106.8 dB |
| clamps_off | full scale | H2 | -110.7 dB | -100.2 dB | -110.8 dB | -99.5 dB | -107.1 dB |
| clamps_off | full scale | H3 | -122.5 dB | -123.3 dB | -122.0 dB | -124.9 dB | -119.5 dB |
| clamps_off | +3 dB | THD | -106.9 dB | -97.2 dB | -107.0 dB | -96.5 dB | -103.3 dB |
| clamps_off | +3 dB | H2 | -107.6 dB | -97.2 dB | -107.8 dB | -96.5 dB | -104.0 dB |
| clamps_off | +3 dB | H3 | -115.0 dB | -115.6 dB | -114.9 dB | -117.7 dB | -111.7 dB |
