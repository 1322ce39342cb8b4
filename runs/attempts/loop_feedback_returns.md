# Attempt: feedback ground returns and a margin over every crossing

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped, clip_overrange_swing.

Change: Rg = 20 kOhm from each summing node to AGND, for a feedback factor of 1/5, which keeps the summing nodes inside Gm1's PMOS input range with a grounded leg; the loop bench judges the worst margin over every 0 dB crossing (bench/margin_scan.cir).

Runs: signoff/renflo.toml at the five corners, first on the schematic, then with renflo_core extracted from its layout (capacitance only).

Result: grounded 48 deg at ff_hot_low on the schematic; on the extracted core grounded 39.6 deg and clipped 43.7 deg at ss_cold_high. OUT+ with a 2 V peak input reached 2.38 to 3.13 V on the extracted core, against 3.9 V. Kept.
