# Attempt: exponential clamps and EKV device laws from the leg sweep

Row aimed at: model_agreement.

Change: the gate clamps became diode-stack exponentials through the points where they take 10 % and all of the branch current, and each output device got its own EKV law (weak to strong inversion, with the power free between 1 and 2) fitted in ln I to the leg sweep, the NMOS from the PMOS-side clamp to past its own clamp and the PMOS from just below rest to where it is off. The triode saturation voltage was fitted against those laws.

Run: model/bench.py agreement (then tools/model_bench.py) at the five corners, extracted core, sign-off ngspice settings.

Result: model against transistors 143.2 / 318.6 / 150.3 / 201.5 / 156.2 uA against 140.2 / 157.3 / 139.9 / 219.1 / 136.3 uA (tt, ss_cold, ff_hot, ss_cold_high, ff_hot_low), so 9.8 / 513 / 34.6 / 40.1 / 66.1 % of the allowance. At ss_cold the clipped leg's gate still left its clamp about 3 us after the transistors' and the grounded leg's gate rose to 1.9 V where the transistors' stays near 1.5 V. Kept as the base of the next attempt.
