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

Figures from `signoff run signoff/renflo.toml` on the schematic netlists with estimated wire loads (no layout is drawn yet), at the three locked corners. The model rows have no bench yet.

| Row | Limit | tt | ss_cold | ff_hot | Where |
|---|---|---|---|---|---|
| function_typical, largest abs(Vod - 2 Vemf) | at most 40 mV | 2.23 mV | | | schematic |
| function | at most 40 mV | 2.23 mV | 1.70 mV | 2.75 mV | schematic |
| clip_current, peak abs(I(OUT+) + I(OUT-)) | at most 300 uA | 237 uA | 274 uA | 228 uA | schematic (extracted required) |
| gain | 5.92 to 6.12 dB | 6.012 dB | 6.014 dB | 6.009 dB | schematic |
| offset, worst of 30 samples | at most 15 mV | 9.14 mV | | | schematic |
| zcm | at least 20 kOhm | 76.3 kOhm | 71.5 kOhm | 74.9 kOhm | schematic |
| pm_differential | at least 55 deg | 66.1 deg | 65.3 deg | 63.8 deg | schematic |
| pm_common_mode | at least 55 deg | 68.4 deg | 59.2 deg | 86.3 deg | schematic |
| startup | at most 100 us | 18.9 us | 18.5 us | 12.7 us | schematic |
| thd | at most -70 dB | -120.6 dB | -109.1 dB | -120.5 dB | schematic |
| iq | at most 2.0 mA | 1.13 mA | | | schematic |
| model_clip | at most 300 uA | not built | | | model |
| model_agreement | at most 100 % | not built | | | model against extracted |
| noise (stretch) | at most 60 nV/rtHz | 281 | 234 | 292 | schematic, .noise |
| pm_common_mode_grounded (own row) | at least 55 deg | 64.4 deg | 70.0 deg | 55.3 deg | schematic |
| pm_common_mode_clipped (own row) | at least 55 deg | 70.8 deg | 72.0 deg | 66.7 deg | schematic |

Every row not yet met, and every part not built yet, is listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with ngspice and the SKY130 kit under `$PDK_ROOT`. It runs every bench at every corner and holds each figure to the locked limits in `signoff/renflo.limits.toml`, an unchanged copy of the lock. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends in `SIGNOFF OPEN`.

## Use

On a fresh machine:

```
make function    # set-up, then the function bench at tt with its figures
make test        # set-up, then the whole sign-off run and the pending list
```

`make bench BENCH=clip CORNER=ss_cold` runs one bench at one corner. `make crossings` runs the short benches at the crossings of the supply, temperature, process and passive ranges (`runs/crossings.toml`), outside CI; its misses are listed in `signoff/pending`. `.ci/run` calls `make test`.

## Layout of the tree

| Path | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top cell renflo |
| bench/ | plain ngspice testbenches, one per figure prefix of the limits file |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| runs/ | configurations run by hand outside CI |
| tests/faults/ | planted faults, applied by the sign-off run to a copy of the project |
| doc/ | design description, design review and design notes |
