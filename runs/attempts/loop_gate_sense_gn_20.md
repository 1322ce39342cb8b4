# Attempt: gate-drive sense from the NMOS gates, 0.8 pF

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped, at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm on the live leg.

Idea: with a leg held at a rail, its stage no longer integrates and the loop reaches the sense only through that leg's output transconductance, which follows the live leg's load current. A capacitor from each leg's NMOS gate (GNP, GNN) to the pin-side sense node adds a term that sees the integrator's own output, so the crossover in those states is set by the capacitor ratio and the Miller capacitance instead. In the standard state the gates barely move, so the term is small there.

Change: cap_mim_m3_1 of 20 x 20 um (about 0.8 pF) from GNP and from GNN to SNSO, on top of the rail-to-rail sense preamplifier.

Run: `signoff sim signoff/renflo.toml loop_faulted --at rlive=5k,20k,100k,1meg --schematic` and the loop, clip, clip_agnd, clip_vdd and clip_overrange benches, five corners, schematic.

Result: every grounded and clipped margin rose. Clipped: 63.9 to 142.8 deg over the four loads and five corners (was 12.5 to 55.7, and -12.6 at ss_cold_high with 1 MOhm). Grounded: 87.3 to 116.7 deg where the phase at crossover is a lag; at 100 kOhm and 1 MOhm at tt and the ff corners the scan reads -146 to -159 deg, which are crossings with 20 to 35 deg of phase lead that the scan folds into (-360, 0]. Standard load: pm_common_mode 76.4 to 83.3 deg, held outputs 65 to 68 deg.

Why it was dropped: at clip entry the clipped leg's NMOS gate winds about 2.2 V up to its clamp within 8 us, and the capacitor passes that into the sense as if the common mode had moved. The clip figure rose to 405 (tt), 515 (ss_cold), 306 (ff_hot), 447 (ss_cold_high) and 304 uA (ff_hot_low), clip_agnd to 221 to 524 uA and clip_overrange to 461 to 763 uA, all over the 300 uA limit.
