# Attempt: PI zero lowered from 42 to 33 kHz

Rows aimed at: pm_common_mode_grounded, pm_common_mode_clipped.

Change: the PI capacitor at 104 pF with the 40 uA preamplifier tail of that time, which put the PI zero near 33 kHz.

Run: the loop and clip benches of signoff/renflo.toml at the five corners, on the schematic.

Result: the grounded margin at ff_hot_low rose from 42 to 51 deg, still short of 55 deg; the clip figure rose to 297 to 320 uA over the corners, past its 300 uA limit. For a fixed loop gain above the zero, the integral gain is the zero frequency times that gain, so the zero trades directly against the clip figure. Not kept.
