# Attempt: gate-drive sense from the NMOS gates, 0.2 pF

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped, at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm on the live leg.

Change: the gate-drive sense of the 0.8 pF attempt with cap_mim_m3_1 of 10 x 10 um (about 0.2 pF), a quarter of the charge at clip entry.

Run: as in the 0.8 pF attempt, five corners, schematic.

Result: grounded 57.7 to 96.5 deg where the crossing is a lag, except -173 and -176 deg at 100 kOhm and 1 MOhm (phase-lead crossings, see the 0.8 pF attempt). Clipped 45.5 to 79.0 deg, but 26.7 and 14.1 deg at ss_cold_high with 100 kOhm and 1 MOhm, and 45.5 to 55.9 deg with 5 kOhm at every corner. Standard load: pm_common_mode 78.7 to 85.8 deg.

Why it was dropped: the clip figure still rose, to 196 (tt), 244 (ss_cold) and 228 uA (ss_cold_high), clip_agnd to 240 uA at ss_cold and clip_overrange to 361 uA at ss_cold, over its 300 uA own row; the mismatch run already reaches 198 uA without it. The clipped margins still miss 55 deg.
