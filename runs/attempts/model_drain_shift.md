# Attempt: drain-voltage shift of the output devices

Row aimed at: model_agreement.

Change: the grounded leg's PMOS has the whole supply across it, and in the leg sweep with the stage 10 mV above VSS it carries 9 to 30 % more current than in the sweep at mid-supply, most in weak inversion. The model's device laws come from the mid-supply sweep. Each law now shifts its gate by the drain voltage as drain-induced barrier lowering does, by a coefficient measured from the two sweeps at seven currents from a thirtieth of rest to rest (3.2 to 5.0 mV/V on the PMOS, 2.4 to 6.9 mV/V on the NMOS over the corners). The triode saturation voltages were refitted against the shifted laws at 10 mV.

Run: as for the clamp law, the clip testbench over 1 to 3 ms on the model at the five corners with the parameters refitted from the model_agreement bench's extraction.

Result: 171.2 / 186.3 / 153.7 / 240.9 / 153.5 uA on the model against 141.3 / 159.8 / 139.9 / 222.8 / 137.8 uA, so 99.6 / 83.0 / 45.8 / 40.6 / 52.3 % of the allowance. In the clipped half the grounded leg's gate still rose about 40 mV more than the transistors' at tt. Kept as the base of the next attempt.
