# Attempt: PMOS-side clamp as a device law, well current fitted to what the clamps leave

Row aimed at: model_agreement.

Change: the PMOS-side gate clamp was an exponential through the points where it takes 10 % and all of the branch current. That stack acts on the PMOS gate, which collapses towards the NMOS gate only once the NMOS gate is 0.15 to 0.25 V below rest, so against the NMOS gate the real clamp starts at a sharp knee and then rises almost linearly. The exponential reached into the class-AB range and gave the gate node 2.6 to 5.5 uS of conductance at rest that the transistors do not have, at every corner but ss_cold. At ss_cold_high it cancelled most of the -4 to -9 uS that the floating PMOS's well current gives the gate node near rest (AC admittance of the leg's gate node at 1 kHz with the stage 10 mV above VSS), and at the other corners it damped the grounded-leg loop. The clamp became an EKV law fitted in ln I to the low end of the leg sweep, down to 2 % of the branch current, and the well-current bump was fitted to the sweep less both clamps.

Run: the clip testbench over 1 to 3 ms on the model at the five corners, with the parameters refitted from the block simulations of the model_agreement bench's own extraction (extracted core, sign-off ngspice settings). The common-mode loop gain was also compared directly: the clip testbench held in the clipped state (EMF at -50 mV DC) with an AC source in OUTP's load, on the model and on the transistors.

Result: 173.9 / 182.3 / 153.7 / 260.0 / 154.6 uA on the model against 141.3 / 159.8 / 139.9 / 222.8 / 137.8 uA on the transistors (tt, ss_cold, ff_hot, ss_cold_high, ff_hot_low), so 108.5 / 70.4 / 45.8 / 83.5 / 56.1 % of the allowance. The model now makes the pulse at the clip exit at every corner, but too high at tt. In the loop-gain check, the old model with only its clamp exponential steepened to 30 mV per e-fold already matched the transistors within 1.5 dB from 10 Hz to 100 kHz at tt, ss_cold, ff_hot and ff_hot_low, where the old model was up to 9 dB short at 1 kHz. Kept as the base of the next attempt.
