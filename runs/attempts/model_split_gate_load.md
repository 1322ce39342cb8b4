# Attempt: PMOS-side gate load carried only where the PMOS gate follows

Row aimed at: model_agreement.

Change: the Miller capacitor and gate load of each leg were split into their NMOS and PMOS halves (measured separately by AC), and the PMOS half is carried through the DC relation between the two gates from the leg sweep: it follows inside the class-AB range, stands on a plateau once the PMOS is off, and rises again near the NMOS-side clamp. The folding current was then set so that the model's rest puts PI where the transistors' rest operating point has it.

Run: model/bench.py agreement (then tools/model_bench.py) at the five corners, extracted core, sign-off ngspice settings.

Result: 144.7 / 218.1 / 155.7 / 175.2 / 138.6 uA on the model against 140.2 / 157.3 / 139.9 / 219.1 / 136.3 uA, so 14.9 / 193 / 52.6 / 100.3 / 7.5 % of the allowance: met at tt, ff_hot and ff_hot_low, missed at ss_cold and by 0.3 % at ss_cold_high. With the transistors' own vid and PI, the model's folding-node equations give the gate-drive currents that ammeters between the core and the output legs read in the transistor clip deck at ss_cold_high to within 0.5 uA, so the blocks are right and the miss is in the timing of the clip exit: at ss_cold the grounded leg's gate still rises to 2.2 V (1.5 V on the transistors) before the clipped leg lets go, and at ss_cold_high the clipped leg lets go 1.5 us later than on the transistors. The pulse at clip exit is a few microseconds wide, so a 1 us step in either bench moves it by 20 % (260 against 218 uA on the model at ss_cold with 0.1 us). Kept; the row stays open.
