# Attempt: gate-drive sense from the PMOS gates, 0.8 pF

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped, at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm on the live leg.

Change: the 0.8 pF gate-drive sense taken from the PMOS gates (GPP, GPN). At a clip at VSS the PMOS gate moves about 0.6 V where the NMOS gate moves 2.2 V, so the kick at clip entry should shrink for the specification's clip case.

Run: as in the NMOS-gate attempts, five corners, schematic.

Result: clipped 63.7 to 115.3 deg and grounded 86.6 to 119.5 deg where the crossing is a lag (phase-lead crossings at 100 kOhm and 1 MOhm read -160 to -170 deg in the scan). Standard load: pm_common_mode 69.0 to 76.6 deg. The clip figure stayed near its old value (134 uA tt, 235 ss_cold, 158 ss_cold_high).

Why it was dropped: the problem moved to the top rail. A leg clipping at VDD winds its PMOS gate down by about 2 V, and clip_agnd read 373 (tt) and 556 uA (ss_cold), clip_vdd 510 (ss_cold) and 617 uA (ss_cold_high). A gate-drive sense only helps if the wind-up of a clipping leg is kept out of it, for example by a follower that limits the coupled swing to the small-signal range on each side; that is the next approach to try.
