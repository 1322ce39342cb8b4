# Renflo

Renflo is a balanced, floating line-output driver IP for 5 V sensor chips on SKY130, built with the g5v0d10v5 devices for 4.5 to 5.5 V and -40 to 85 C. It takes a single-ended signal around half the supply and drives OUTP and OUTN differentially with a gain of 2. Like a transformer, it forces the two output currents to be equal and opposite, so the output common mode follows the loads' return, which is AGND in normal use. A receiver that grounds one leg while the other clips sees no current spike.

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
                                         ^ TRIMA/TRIMB                          | SENSE
 1.8 V logic (VCCD)          5 V (VDD)   |                                      v
 TRIM[5:0] --[ level up x6 ]--[ trim DAC, replica of the sense pair ]   [ comparator ]--[ level down ]-- CMP
 TRIM_CLK ---[ level up ]--------------------------------------------------> clock ^ enable
 TRIM_EN ----[ level up ]--+-----------------------------------------------------+
                           +--[ search load, 20 kOhm from OUTP and OUTN to AGND ]

 rtl/renflo_trim.sv: successive-approximation controller and code register, 1.8 V standard cells
```

A 6-bit common-mode trim anchors the output common mode with light loads. A DAC ahead of the PI integrator cancels the sense preamplifier's offset, and a comparator on the pin-side sense node gives the sign of the output common mode. The search runs in the controller, a SystemVerilog block for the stock OpenROAD flow, while a switched 20 kOhm load per leg speeds each trial.

## Results

Figures from `signoff run signoff/renflo.toml` at the five locked corners: tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C), ff_hot (5.5 V, 85 C), ss_cold_high (ss, 5.5 V, -40 C) and ff_hot_low (ff, 4.5 V, 85 C). In that run renflo_core is the netlist that Magic extracts from the drawn core (capacitance only), and renflo_bias and renflo_output are schematic with estimated wire loads; "extracted core" below means that mix. The mismatch rows are 30 samples at tt, given as least to greatest. The run's own table labels every row "schematic"; the netlist it simulates for renflo_core is the extracted one (build/signoff/renflo/netlists/renflo_core.spice). The model rows come from the Verilog-A model (model/renflo.va), whose parameters the model benches measure on the same netlists at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical, largest abs(Vod - 2 Vemf) | at most 40 mV | 5.31 mV | | | | | extracted core |
| function | at most 40 mV | 5.31 mV | 4.64 mV | 5.72 mV | 4.36 mV | 5.84 mV | extracted core |
| clip_current, peak abs(I(OUT+) + I(OUT-)) | at most 300 uA | 141 uA | 151 uA | 140 uA | 164 uA | 131 uA | extracted core |
| clip_current_mismatch, 30 samples | at most 300 uA | 96.4 to 201 uA | | | | | extracted core |
| clip_current_core (renflo_core.toml) | at most 300 uA | 141 uA | 151 uA | 140 uA | 151 uAH | 140 uAL | extracted core |
| gain | 5.92 to 6.12 dB | 6.011 dB | 6.013 dB | 6.006 dB | 6.013 dB | 6.006 dB | extracted core |
| offset, 30 samples | at most 15 mV | 0.58 to 13.6 mV | | | | | extracted core |
| zcm | at least 20 kOhm | 43.5 kOhm | 42.6 kOhm | 42.8 kOhm | 42.4 kOhm | 42.8 kOhm | extracted core |
| zcm_mismatch, 30 samples | at least 20 kOhm | 26.3 to 66.3 kOhm | | | | | extracted core |
| pm_differential | at least 55 deg | 89.3 deg | 88.8 deg | 88.5 deg | 88.5 deg | 88.6 deg | extracted core |
| pm_common_mode | at least 55 deg | 102 deg | 92.4 deg | 114 deg | 92.7 deg | 114 deg | extracted core |
| startup, IREF rising with the supply | at most 100 us | 68.7 us | 75.8 us | 55.1 us | 70.9 us | 61.0 us | extracted core |
| thd | at most -70 dB | -110 dB | -100 dB | -110 dB | -99.5 dB | -106 dB | extracted core |
| iq | at most 2.0 mA | 1.23 mA | | | | | extracted core |
| model_clip, 20 ms record | at most 300 uA | 137 uA | 147 uA | 136 uA | 160 uA | 128 uA | model, parameters from the extracted core |
| model_agreement | at most 100 % | 11.9 % | 13.8 % | 11.2 % | 14.3 % | 10.0 % | model against extracted core |
| model_thd_agreement (own row), 1 kHz at full scale, each side raised to -110 dB | at most 3 dB | 0 dB | 0.14 dB | 0.55 dB | 0.08 dB | 0.63 dB | model against extracted core |
| model_thd_agreement_over (own row), 1 kHz at +3 dB | at most 3 dB | 0.26 dB | 0.17 dB | 0.07 dB | 0.09 dB | 0.11 dB | model against extracted core |
| model_thd_agreement_20k (own row), 20 kHz at full scale | at most 3 dB | 0.98 dB | 0.03 dB | 0.66 dB | 0.07 dB | 0.27 dB | model against extracted core |
| noise (stretch) | at most 60 nV/rtHz | 291 | 237 | 309 | 223 | 316 | extracted core, .noise |
| clip_agnd_current (own row) | at most 300 uA | 110 uA | 138 uA | 88.7 uA | 111 uA | 113 uA | extracted core |
| clip_vdd_current (own row) | at most 300 uA | 108 uA | 112 uA | 124 uA | 121 uA | 107 uA | extracted core |
| pm_differential_cable (own row), 1 nF per leg | at least 55 deg | 67.3 deg | 69.4 deg | 64.3 deg | 69.7 deg | 64.1 deg | extracted core |
| pm_common_mode_cable (own row), 1 nF per leg | at least 55 deg | 65.7 deg | 61.7 deg | 71.1 deg | 62.0 deg | 71.5 deg | extracted core |
| pm_common_mode_grounded (own row, out of reach), worst of 5k, 20k, 100k and 1M on the live leg | at least 55 deg | 74.1 deg | 56.2 deg | 65.8 deg | 32.3 deg (100k) | 58.9 deg | extracted core |
| pm_common_mode_clipped (own row, out of reach), worst of the same loads | at least 55 deg | 35.3 deg (1M) | 35.8 deg (1M) | 52.1 deg (100k) | 38.9 deg (1M) | 51.3 deg (100k) | extracted core |
| offset_common_mode (own row), 30 samples | -0.5 to +0.5 V | -0.21 to +0.32 V | | | | | extracted core |
| zcm_real_10hz (own row), 30 samples | at least 20 kOhm | 28.4 to 284 kOhm | | | | | extracted core |
| clip_overrange_current (own row) | at most 300 uA | 226 uA | 245 uA | 222 uA | 264 uA | 212 uA | extracted core |
| clip_overrange_swing (own row, out of reach) | at least 3.9 V | 2.57 V | 2.63 V | 2.47 V | 3.00 V | 2.18 V | extracted core |
| trim_logic, failures of the controller's self-checking bench | at most 0 | 0 | | | | | RTL in Icarus |
| trim_reset, unknown outputs after reset | at most 0 | 0 | | | | | RTL in Icarus |
| trim_flow_violations | at most 0 | 0 | | | | | stock flow, sky130hd |
| trim_setup_slack, worse of slow and fast, 100 ns clock, 5% derate | at least 0 ns | 76.69 ns | | | | | routed controller |
| trim_hold_slack, worse of slow and fast | at least 0 ns | 0.121 ns | | | | | routed controller |
| trim_common_mode_light (own row, renflo_trim.toml), 1 MOhm \|\| 100 pF per leg, worst of -40, 27 and 85 C, 30 samples | at most 0.5 V | 0.014 to 0.389 V | | | | | extracted core, trim blocks schematic, controller in Icarus |
| trim_common_mode_standard (own row, renflo_trim.toml), standard load, 30 samples | at most 0.1 V | 2.5 to 22.4 mV | | | | | the same |
| startup_vccd_late (own row), VCCD 1 ms after VDD | at most 100 us | 68.7 us | 75.8 us | 55.1 us | 70.8 us | 61.0 us | extracted core |
| startup_vccd_first (own row), VCCD 1 ms before VDD | at most 100 us | 68.7 us | 75.8 us | 55.1 us | 70.8 us | 61.0 us | extracted core |
| trim_dac_step (own row), at the preamplifier's input | 25 to 50 uV | 38.4 uV | 34.1 uV | 42.7 uV | 41.4 uV | 35.3 uV | schematic |
| trim_dac_monotonic (own row), smallest step in mean steps | at least 0.5 | 0.95 | 0.87 | 0.77 | 0.86 | 0.72 | schematic |
| trim_comp_cap (own row), on the sense node | at most 100 fF | 53.2 fF | 42.1 fF | 64.6 fF | 40.3 fF | 66.7 fF | schematic |
| trim_comp_decisions (own row), wrong at 1 mV | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| trim_load_resistance (own row), on, per leg | 15 to 25 kOhm | 20.5 kOhm | 22.5 kOhm | 18.3 kOhm | 22.4 kOhm | 18.5 kOhm | schematic |
| trim_load_leakage_vss and _vdd (own rows), off | at most 1000 pA | 13 pA | 5 pA | 108 pA | 45 pA | 66 pA | schematic |
| level_up_vccd_absent (own row), output with VCCD absent | at most 0.5 V | 0.034 V | 0.048 V | 0.021 V | 0.048 V | 0.021 V | schematic |

The common-mode trim's search and its two rows come from `signoff run signoff/renflo_trim.toml` (2026-12-25), a configuration of their own at the typical corner, and the controller's and the trim blocks' rows from `signoff run signoff/renflo.toml`. The trim search runs the whole driver in ngspice (the extracted core, the trim blocks on the schematic) with the controller in Icarus through d_cosim at 1 MHz, searches at 27 C with 1 MOhm || 100 pF per leg and reads each of the 30 samples at -40, 27 and 85 C. Untrimmed they read -1.93 to +1.41 V with 1 MOhm per leg. Trimmed they read -389 to +94 mV at -40 C, -210 to -11 mV at 27 C and -212 to +41 mV at 85 C, and within 22.4 mV with the standard load. The codes found run from -21 to +13, and every search takes 1792.5 us. The controller routes through the stock flow in 164 cells and 1688 um2, with 76.69 / 78.88 ns of setup slack and 0.299 / 0.121 ns of hold slack at the slow / fast corner against a 100 ns clock. The other trim block rows (DAC and comparator currents, level shifters) are met at every corner (doc/datasheet_rows.rst). `make trim-records` (runs/trim_search.md) repeats the search with 10 m of cable (1 nF per leg) at 1 MHz and 500 kHz: the same codes, and -383 to +93 mV at -40 C with 1 MOhm.

The drawn core is 730.8 x 617.3 um (0.451 mm2) and passes DRC (KLayout and Magic) and LVS (netgen) in `signoff run signoff/renflo_core.toml`. Outside CI, `make crossings` (runs/crossings.md, schematic) finds the locked rows held at the four crossings of the passives against the transistors, and `make light-load` (runs/light_load.md, schematic) finds the untrimmed output common mode within 0.5 V over the 30 samples down to 20 kOhm per leg only. A die beyond those samples can sit outside the window with the standard load too, held there by the sense preamplifier's NMOS pair with less common-mode margin, until it is trimmed.

The model's clip figure against the transistors', at 3 ms on the clip bench, is 137.3 / 146.5 / 136.3 / 159.5 / 128.3 uA on the model against 140.8 / 150.7 / 139.6 / 164.2 / 131.3 uA on the extracted core (tt, ss_cold, ff_hot, ss_cold_high, ff_hot_low; model_agreement bench), within the agreement limit at every corner. Under the planted fault gm2_tail the model's clip record reads 27 to 37 mA. The model also carries what sets the THD (doc/design_notes.rst, "What sets the THD"), and its THD is within 1 dB of the transistors' at full scale, 3 dB over it and 20 kHz at every corner (model_thd bench): -110.2 / -100.3 / -109.0 / -99.5 / -105.6 dB on the model against -110.3 / -100.2 / -109.5 / -99.5 / -106.2 dB at 1 kHz and full scale, -79.5 / -74.2 / -81.5 / -73.7 / -79.4 dB against -80.4 / -74.2 / -82.1 / -73.8 / -79.7 dB at 20 kHz. `make model-records` writes model/records.md: the 20 ms clip records with OUT- at VSS (128.3 to 159.6 uA) and at AGND (19.4 to 24.1 uA), THD against level from -40 to +3 dB of full scale, and THD at full scale from 20 Hz to 20 kHz, on the model. At -20 and -6 dB and at 5 and 10 kHz it agrees with the transistor runs of `make thd-level` (runs/thd_level.md, extracted core) within 0.4 dB. `make thd-mechanisms` (runs/thd_mechanisms.md, schematic) takes the mechanisms out one at a time: H2 comes from the input common mode on Gm1's input pair, H3 from the output legs and the gate clamps. `make records` writes runs/records.md (extracted core, five corners): supply rejection of 89.7 to 103.1 dB at 1 kHz with the output common mode following the supply at -20.4 to -37.3 dB, 8.5 to 17.8 mA in a short between the legs, 250 to 307 uA of clip current at 8 dB over full scale, and at 10 nF per leg 71.3 to 79.5 deg differential and 52.8 to 56.4 deg common-mode margin. The datasheet is doc/datasheet.rst.

Three own rows stay unmet after their recorded attempts (runs/attempts/, doc/design_notes.rst) and stand in `signoff/pending` with their figures: the grounded and clipped common-mode margins at the lightest and heaviest live-leg loads, and the over-range swing. CI prints that list.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with ngspice and the SKY130 kit under `$PDK_ROOT`. It runs every bench at every corner and holds each figure to the locked limits in `signoff/renflo.limits.toml` and `signoff/renflo_core.limits.toml`, unchanged copies of the lock. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

`signoff run` on each configuration (2026-12-26, from a clean clone by `.ci/run` in 86 minutes on 8 cores): renflo_core ends in SIGNOFF PASS, and so does renflo_trim, the trim search over the 30 mismatch samples, whose planted fault trim_dac_sign (a DAC bit wired with the wrong sign) is caught by trim_common_mode_light. renflo ends in SIGNOFF OPEN: every locked row of the driver is met at the five corners and over the mismatch run, with the trim pins low in every bench, and so are the model's three THD agreement rows, the five rows of the trim controller (its Icarus bench, its reset test and the stock flow) and the trim blocks' own rows. Its four planted faults are caught: gm2_tail by model_clip, c3_stage_side by pm_common_mode, model_common_mode_reference (the model's common mode taken from VSS) by model_thd_agreement, and trim_logic_sense (a controller bit kept on the wrong comparator sense) by trim_logic. The open items are the receiver rows, which are not built yet, the three out-of-reach own rows, the noise stretch row, the sign-off table's netlist label, and the review cases R30 and R32, which wait for the core's second pass. A `--release` run stays closed while the receiver rows are open.

While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`; `signoff run signoff/renflo_core.toml` judges the drawn core alone.

## Use

On a fresh machine:

```
make function    # set-up, then the function bench at tt with its figures
make layout      # the drawn core, build/gds/renflo_core.gds
make test        # set-up, the layout, the unit tests, the three sign-off runs and the pending list
```

Every target that runs a bench draws the core first when build/gds/renflo_core.gds is missing or older than the layout scripts and netlists, and the model benches also compile the Verilog-A model with OpenVAF (`make model`, build/model/renflo.osdi). `make setup` installs make, patch, python3-numpy and python3-matplotlib from Debian where they are missing, and the Makefile runs its Python tools on /usr/bin/python3 and the layout scripts on $PYTHON_EXE (/opt/eda/bin/python3 when unset), which has the klayout module. `make bench BENCH=clip CORNER=ss_cold` runs one bench at one corner. `make crossings` runs the short benches at the crossings of the supply, temperature, process and passive ranges (`runs/crossings.toml`) and writes runs/crossings.md, outside CI. `make light-load` writes runs/light_load.md. `make records` runs runs/records.toml on the drawn core at the five corners (the clip bench at 8 dB over full scale, a short between the legs, both loops with 10 nF per leg, and supply rejection) and writes runs/records.md. `make layout-plot` redraws doc/renflo_core_layout.png. `make thd-level` runs runs/thd_level.toml on the drawn core at the five corners (THD at -20, -6, 0 and +3 dB of full scale at 1 kHz, and at full scale at 5, 10 and 20 kHz) and writes runs/thd_level.md and runs/thd_level.csv. `make thd-mechanisms` runs runs/thd_mechanisms.toml, copies of the THD bench that each take one mechanism out, on the schematic at the five corners at full scale and 3 dB over, and writes runs/thd_mechanisms.md. `make model-records` runs the model's long records (model/records.toml) and writes model/records.md, model/thd_level.csv and model/thd_frequency.csv (full scale, 20 Hz to 20 kHz). Each of the three takes `JOBS=N` to cap the cores of its run. `make datasheet` regenerates doc/datasheet_rows.rst and the plots in doc/plots/ from the last `signoff run signoff/renflo.toml`, `make light-load`, `make model-records` and `make thd-level`. The THD plots against level and frequency draw the model's curve at a corner only where that sign-off run's model_thd_agreement row is at most 3 dB (for the frequency plot, model_thd_agreement_20k too), and the transistor points of runs/thd_level.csv at the other corners. `make trim-records` runs runs/trim_search.toml, the trim search over the 30 mismatch samples with 10 m of cable (1 nF per leg) at 1 MHz and at 500 kHz, and writes runs/trim_search.md with each sample's code and trimmed common mode, adding the 100 pF search of the last `signoff run signoff/renflo.toml` when build/signoff/renflo holds one (`make trim-record` rewrites the record alone). `.ci/run` sets the kit's defaults, runs `tools/setup.sh` and calls `make test`. `tools/setup.sh` also checks for Icarus Verilog (iverilog, vvp), ngspice's Icarus library (ivlng.so), Yosys, OpenROAD and the stock flow under `$FLOW_HOME`.

## Layout of the tree

| Path | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top cell renflo |
| rtl/ | the trim controller in synthesisable SystemVerilog (renflo_trim.sv) |
| flow/ | the controller's run through the stock OpenROAD flow: trim_flow.py, its config.mk, constraints and report hook |
| model/ | the Verilog-A model of the driver (renflo.va), the block simulations and fits that give it its parameters (extract.py, fit.py), its command benches (bench.py) and its long records (records.py, records.toml, records.md, thd_level.csv, thd_frequency.csv) |
| bench/ | plain ngspice testbenches, one per figure prefix of the limits file; the trim search (trim_search.py, the driver in ngspice with the controller in Icarus) and the controller's self-checking Icarus bench (trim_logic.sv, trim_logic.sh) |
| layout/ | the klayout.db script that draws renflo_core, its device primitives and the picture script |
| signoff/ | the three sign-off configurations (the drawn core, the driver, the trim search), the locked limits and the pending list |
| runs/ | configurations run by hand outside CI (crossings, light loads, records and THD on the drawn core, the THD mechanism study with its testbench copies in runs/thd_mechanisms/, the trim search with cable), their written tables, the generators of the THD tables and the trim record (thd_level.py, thd_mechanisms.py, trim_records.py), and runs/attempts/ with the records of the attempts on the open rows |
| tools/ | set-up check |
| tests/faults/ | planted faults, applied by the sign-off run to a copy of the project |
| tests/cases/ | inputs the project wrote for its own tests: margin-scan cases, layout unit cells, flow reports and trim records |
| tests/ | unit tests of the margin scan, the model's fits, benches and records, the trim search's readings, the flow script, the trim record, the THD tables, the datasheet table and the plots |
| doc/ | datasheet (with its generated table and doc/plots/), the generators of both (datasheet_table.py, plots.py), design description, design review and design notes |
