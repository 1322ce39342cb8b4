# Attempt: floating class-AB PMOS in its own well, gate clamps two Vt from the rail

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped, at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm on the live leg.

Finding: with the common-mode loop opened at AC (a 1 GH inductor and 1 F in place of each 0 V probe source of the loop_faulted deck, a plain ngspice copy at ss_cold_high, schematic), a 1 A ac current into a grounded leg's NMOS gate node read -250 kOhm at 1 kHz, and -5.6 MOhm at ss_cold: a negative conductance, so the open loop has a pole in the right half plane near 160 kHz at 5.5 V and -40 C. Ammeters on every device at that node traced the missing current to the n-well of the floating class-AB PMOS. With its body at VDD and 3.1 V from GP to GN, impact ionization took 2.1 of its 27.6 uA into the well, and that share follows the pair's current.

Change: the floating PMOS and its replica in renflo_bias sit in wells on their sources. That alone raised the clip figure at ss_cold from 160 to 264 uA on the extracted core, because a clipped leg then let go of its clamp about half a microsecond later at clip exit, so the gate-drive clamps went from three to two Vt from the rail, which halves the wind-up.

Run: signoff run signoff/renflo.toml, extracted core, 2026-12-25.

Result: kept. pm_common_mode_grounded 58.3 to 75.6 deg at 5 and 20 kOhm over the five corners, where the same bench had read 31.3 deg at ss_cold_high and 41.6 deg at ff_hot_low with 20 kOhm before the change. pm_common_mode_clipped 54.3 to 57.3 deg at 20 kOhm, where a schematic run before the change read 38.4 deg at ss_cold_high. The clip figure at ss_cold_high fell from 223 to 164 uA, THD at ss_cold_high from -99.6 to -109.4 dB, and model_agreement there from 100.5 to 31 %. Still short of 55 deg: clipped at 5 kOhm (45.7 to 50.5 deg), grounded at 100 kOhm at ss_cold_high (37.0 deg), clipped at 1 MOhm at the cold corners and tt (35.8 to 43.2 deg). In the clipped state the loop gain follows the grounded leg's current, which is the live leg's load current (about 2 to 450 uA from 1 MOhm to 5 kOhm), while the phase stays within 55 deg of -180 only between about 120 and 350 kHz.
