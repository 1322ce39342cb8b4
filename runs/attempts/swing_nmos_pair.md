# Attempt: complementary NMOS input pair in Gm1

Row aimed at: clip_overrange_swing.

Change: an NMOS input pair beside Gm1's PMOS pair, with its tail steered in only above AGND + 0.3 V, so that Gm1 keeps control when a summing node leaves the PMOS pair's range.

Run: the clip_overrange, clip and thd benches at tt, and the clip bench over the 30-sample mismatch run, on the schematic (before the feedback ground returns).

Result: OUT+ reached 3.07 V against 3.9 V, with 399 uA of over-range common-mode current; clip 237 uA at tt and 97 to 335 uA over mismatch; THD -91.4 dB at tt. Not kept.
