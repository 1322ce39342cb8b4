# Attempt: one gate node per leg, geometric class-AB law, linear clamps

Row aimed at: model_agreement.

Change: the first model/renflo.va. Each leg had one gate-drive node carrying both Miller capacitors and both gate loads, the output devices followed a class-AB law whose two currents keep their product at iq squared, with the spread of each side fitted at its own clamp level, and the gate clamps were resistors beyond a knee.

Run: model/bench.py agreement (then tools/model_bench.py) at tt on the extracted core of signoff/renflo.toml, in the sign-off's own ngspice settings (the block decks, the model clip deck and the transistor clip deck, 1 to 3 ms).

Result: 455 uA on the model against 140.2 uA on the transistors at tt, then 357 uA with Gear integration, because trapezoidal steps rang on the PI node after each clip exit. The spike came when the clipped leg left its clamp: a linear clamp holds the gate at its knee until the drive reverses, so the gate let go late and all at once, and the grounded leg's PMOS, whose current the geometric law made steep around rest, took the pulse. Not kept.
