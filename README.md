# Renflo

Renflo is a balanced, floating line-output driver IP for 5 V sensor chips on SKY130, built with the g5v0d10v5 devices for 4.5 to 5.5 V and -40 to 85 C. It takes a single-ended signal around half the supply and drives OUTP and OUTN differentially with a gain of 2. Like a transformer, it forces the two output currents to be equal and opposite, so the output floats with the receiver's ground. A receiver that grounds one leg while the other clips sees no current spike.

Two loops share one pair of Miller integrators. The differential loop (Gm1 with Rin and Rf) sets Vod = 2 Vemf. The common-mode loop (Gm2) senses the summed drop across the two 50 ohm build-out resistors and integrates it to zero, injecting equal currents at Gm1's folding nodes. The technique follows G. K. Hebert, "An Improved Balanced, Floating Output Driver IC" (sections 3.1 and 3.2).

```
                 Rf (40k)                                 build-out
          +-------/\/\/-------------------------+          50 ohm
          |                                     |
 EMF-100R-+-Rin-+--[ Gm1 folded cascode ]--GPP/GNP--[ class-AB leg P ]--STAGEP--/\/\--OUTP
 INP            |    PMOS pair, Miller 2x2 pF         clamps, floating AB      |          |
 INN ----Rin----+                          GPN/GNN--[ class-AB leg N ]--STAGEN--/\/\--OUTN
                      ^ ICMP   ^ ICMN                                    |   |     |    |
                      |        |                                         |   +--+--+----+
                      +--------+--[ Gm2: PI node + PMOS output pair ]<---+ level shift, alpha 3/4
                                   sense preamplifier <-- stage taps - pin taps (C3 on pin side)
```

## Results

Figures from `signoff run signoff/renflo.toml` at the five locked corners: tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C), ff_hot (5.5 V, 85 C), ss_cold_high (ss, 5.5 V, -40 C) and ff_hot_low (ff, 4.5 V, 85 C). In that run renflo_core is the netlist that Magic extracts from the drawn core (capacitance only), and renflo_bias and renflo_output are schematic with estimated wire loads; "extracted core" below means that mix. The mismatch rows are 30 samples at tt, given as least to greatest. The run's own table labels every row "schematic"; the netlist it simulates for renflo_core is the extracted one (build/signoff/renflo/netlists/renflo_core.spice). The model rows come from the Verilog-A model (model/renflo.va), whose parameters the model benches measure on the same netlists at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical, largest abs(Vod - 2 Vemf) | at most 40 mV | 2.64 mV | | | | | extracted core |
| function | at most 40 mV | 2.64 mV | 1.84 mV | 3.28 mV | 1.52 mV | 3.28 mV | extracted core |
| clip_current, peak abs(I(OUT+) + I(OUT-)) | at most 300 uA | 140 uA | 157 uA | 140 uA | 219 uA | 136 uA | extracted core |
| clip_current_mismatch, 30 samples | at most 300 uA | 127 to 198 uA | | | | | extracted core |
| clip_current_core (renflo_core.toml) | at most 300 uA | 140 uA | 157 uA | 140 uA | 219 uA | 136 uA | extracted core |
| gain | 5.92 to 6.12 dB | 6.011 dB | 6.015 dB | 6.008 dB | 6.024 dB | 6.008 dB | extracted core |
| offset, 30 samples | at most 15 mV | 0.07 to 14.1 mV | | | | | extracted core |
| zcm | at least 20 kOhm | 43.4 kOhm | 42.6 kOhm | 42.7 kOhm | 42.5 kOhm | 42.7 kOhm | extracted core |
| zcm_mismatch, 30 samples | at least 20 kOhm | 31.4 to 62.3 kOhm | | | | | extracted core |
| pm_differential | at least 55 deg | 76.5 deg | 76.1 deg | 74.9 deg | 75.8 deg | 74.8 deg | extracted core |
| pm_common_mode | at least 55 deg | 79.4 deg | 72.4 deg | 87.9 deg | 73.4 deg | 88.0 deg | extracted core |
| startup | at most 100 us | 23.7 us | 19.0 us | 16.9 us | 16.8 us | 17.9 us | extracted core |
| thd | at most -70 dB | -120.1 dB | -108.3 dB | -119.9 dB | -99.6 dB | -116.4 dB | extracted core |
| iq | at most 2.0 mA | 1.17 mA | | | | | extracted core |
| model_clip, 20 ms record | at most 300 uA | 144.7 uA | 168.2 uA | 155.7 uA | 179.2 uA | 138.6 uA | model, parameters from the extracted core |
| model_agreement | at most 100 % | 14.9 % | 34.9 % | 52.6 % | 91.0 % | 7.5 % | model against extracted core |
| noise (stretch) | at most 60 nV/rtHz | 292 | 238 | 309 | 232 | 316 | extracted core, .noise |
| pm_common_mode_grounded (own row, out of reach) | at least 55 deg | 57.4 deg | 61.4 deg | 49.0 deg | 34.5 deg | 42.6 deg | extracted core |
| pm_common_mode_clipped (own row, out of reach) | at least 55 deg | 57.2 deg | 54.5 deg | 55.1 deg | 40.3 deg | 54.0 deg | extracted core |
| offset_common_mode (own row), 30 samples | -0.5 to +0.5 V | -0.27 to +0.26 V | | | | | extracted core |
| zcm_real_10hz (own row), 30 samples | at least 20 kOhm | 35.3 to 154 kOhm | | | | | extracted core |
| clip_overrange_current (own row) | at most 300 uA | 237 uA | 247 uA | 221 uA | 270 uA | 211 uA | extracted core |
| clip_overrange_swing (own row, out of reach) | at least 3.9 V | 2.71 V | 2.72 V | 2.67 V | 3.10 V | 2.35 V | extracted core |

The drawn core is 725.8 x 602.9 um (0.438 mm2) and passes DRC (KLayout and Magic) and LVS (netgen) in `signoff run signoff/renflo_core.toml`. Outside CI, `make crossings` (runs/crossings.md, schematic) finds the locked rows held at the four crossings of the passives against the transistors, and `make light-load` (runs/light_load.md, schematic) finds the output common mode within 0.5 V over mismatch down to 20 kOhm per leg only.

The model's clip figure against the transistors', at 3 ms on the clip bench, is 144.7 / 168.2 / 155.7 / 179.2 / 138.6 uA on the model against 140.2 / 157.3 / 139.9 / 219.1 / 136.3 uA on the extracted core (tt, ss_cold, ff_hot, ss_cold_high, ff_hot_low; model_agreement bench), within the agreement limit at every corner. Under the planted fault gm2_tail the model's clip record reads 34 to 82 mA. `make model-records` writes runs/model_records.md: the 20 ms clip records with OUT- at VSS (138.6 to 179.2 uA) and at AGND (18.0 to 23.6 uA), and THD against level from -40 to +3 dB of full scale on the model (-117.1 to -126.3 dB at full scale, far below the transistors', since the model carries the large-signal limits only). The datasheet is doc/datasheet.rst.

Three own rows stay unmet after three recorded attempts each (doc/design_notes.rst) and stand in `signoff/pending` with their figures. CI prints that list.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with ngspice and the SKY130 kit under `$PDK_ROOT`. It runs every bench at every corner and holds each figure to the locked limits in `signoff/renflo.limits.toml` and `signoff/renflo_core.limits.toml`, unchanged copies of the lock. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

`signoff run --release` on each configuration (2026-12-25): renflo_core ends in SIGNOFF PASS. renflo ends in SIGNOFF OPEN, with these rows standing open, each out of reach after three recorded attempts: pm_common_mode_grounded (34.5 deg at ss_cold_high), pm_common_mode_clipped (40.3 deg at ss_cold_high) and clip_overrange_swing (2.35 V at ff_hot_low). signoff/pending also lists the noise stretch row, the light-load common-mode range and the sign-off table's netlist label.

While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`; `signoff run signoff/renflo_core.toml` judges the drawn core alone.

## Use

On a fresh machine:

```
make function    # set-up, then the function bench at tt with its figures
make layout      # the drawn core, build/gds/renflo_core.gds
make test        # set-up, the layout, the unit tests, both sign-off runs and the pending list
```

Every target that runs a bench draws the core first when build/gds/renflo_core.gds is missing or older than the layout scripts and netlists, and the model benches also compile the Verilog-A model with OpenVAF (`make model`, build/model/renflo.osdi). `make setup` installs make, patch, python3-numpy and python3-matplotlib from Debian where they are missing, and the Makefile runs its Python tools on /usr/bin/python3 and the layout scripts on $PYTHON_EXE (/opt/eda/bin/python3 when unset), which has the klayout module. `make bench BENCH=clip CORNER=ss_cold` runs one bench at one corner. `make crossings` runs the short benches at the crossings of the supply, temperature, process and passive ranges (`runs/crossings.toml`) and writes runs/crossings.md, outside CI. `make light-load` writes runs/light_load.md. `make records` runs runs/records.toml on the drawn core at the five corners (the clip bench at 8 dB over full scale, a short between the legs, both loops with 10 nF per leg, and supply rejection) and writes runs/records.md. `make layout-plot` redraws doc/renflo_core_layout.png. `make model-records` runs the model's long records (runs/model_records.toml) and writes runs/model_records.md and runs/model/thd_level.csv. `make datasheet` regenerates doc/datasheet_rows.rst and the plots in doc/plots/ from the last `signoff run signoff/renflo.toml`, `make light-load` and `make model-records`. `.ci/run` sets the kit's defaults, runs `tools/setup.sh` and calls `make test`.

## Layout of the tree

| Path | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top cell renflo |
| model/ | the Verilog-A model of the driver, renflo.va |
| bench/ | plain ngspice testbenches, one per figure prefix of the limits file |
| layout/ | the klayout.db script that draws renflo_core, its device primitives and the picture script |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| runs/ | configurations run by hand outside CI (crossings, light loads, model records), their written tables, and runs/attempts/ with the records of the attempts on the open rows |
| tools/ | set-up check, the model's parameter extraction and benches (model_extract.py, model_fit.py, model_bench.py, model_records.py), the datasheet's table generator and plots |
| tests/faults/ | planted faults, applied by the sign-off run to a copy of the project |
| tests/cases/ | inputs the project wrote for its own tests: margin-scan cases and layout unit cells |
| tests/ | unit tests of the margin scan, the model's fits, the datasheet table and the plots |
| doc/ | datasheet (with its generated table and doc/plots/), design description, design review and design notes |
