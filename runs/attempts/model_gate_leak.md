# Attempt: the output leg's own gate-node current around rest

Row aimed at: model_agreement.

Change: the leg sweep shows, at the cold corners, a current into the gate-drive node that the clamps do not explain: about 0.5 uA at ss_cold and 2.5 uA at ss_cold_high, largest just above rest and gone once the NMOS gate is well above the class-AB range. At the rest point the balancing folding current absorbed it, so on the plateau, where a grounded leg's gate sits before a clip exit, the model's gate node took that much more current than the transistors'. With the transistors' own vid and PI, ammeters between the core and the output legs in the clip deck at ss_cold showed the model's folding-node currents 0.3 to 0.8 uA high on both legs. The model now carries the current as a bump of two tanh edges, with its height, half points and widths fitted to the leg sweep.

Run: model/bench.py agreement (then tools/model_bench.py) at the five corners, extracted core, sign-off ngspice settings.

Result: 144.7 / 168.2 / 155.7 / 179.2 / 138.6 uA on the model against 140.2 / 157.3 / 139.9 / 219.1 / 136.3 uA on the transistors, so 14.9 / 34.9 / 52.6 / 91.0 / 7.5 % of the allowance: met at every corner. The margin is thin at ss_cold_high, where the clipped leg still lets go of its clamp about 0.5 us after the transistors'. Kept.
