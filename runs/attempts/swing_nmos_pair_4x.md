# Attempt: NMOS input pair at four times the transconductance

Row aimed at: clip_overrange_swing.

Change: the complementary NMOS pair of the previous attempt at four times its transconductance, with a larger tail above the switch point.

Run: the clip_overrange bench at the corners, on the schematic.

Result: OUT+ reached 3.83 V at best, against 3.9 V. The work did not land: the machine it ran on was shut down before it was committed, and only this figure was kept in the session's notes. Not kept.
