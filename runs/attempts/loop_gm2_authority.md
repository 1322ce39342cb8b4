# Attempt: Gm2 authority

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped.

Change: preamplifier tail from 40 to 80 uA, output transconductor degeneration from 60 to 30 kOhm (about three times Gm1's I1max of pull-down range), PI capacitor 104 pF, zero near 42 kHz.

Run: the loop bench of signoff/renflo.toml at the five corners, on the schematic.

Result: the grounded and clipped margins stayed short of 55 deg at ff_hot_low and at ss_cold_high; the figures of that run were not kept, and the next recorded ones are in the feedback-returns attempt. The sizes were kept for the clip figure, which fell from 237 to 226 uA at tt.
