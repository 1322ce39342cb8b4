# Notes on the THD mechanism study

The driver's THD at 1 kHz is set by the input common mode acting on Gm1's PMOS input pair, which gives H2, and by the output legs, which give most of H3. This note reads the figures of runs/thd_mechanisms.md (`make thd-mechanisms`, schematic, 2026-12-25). Every figure below is taken from that table.

The single-ended source drives INP while INN sits at AGND, so both summing nodes carry part of the EMF as common mode. The input pair's body is on VDD, so that common mode moves the pair's threshold and its transconductance. The base copy gives H2 of -110.7, -100.2, -110.6, -99.5 and -106.9 dB at tt, ss_cold, ff_hot, ss_cold_high and ff_hot_low, as the earlier scratch runs found, and H3 of -114.5 to -124.8 dB.

## How a share is read

Each copy takes one mechanism out of bench/thd.spice. Its share is 1 - P(copy) / P(base), with P the power of H2 plus H3 against the fundamental at the same corner and level. A mechanism that sets the distortion has a share near 100 %, and one that doesn't matter has a share near 0 %. The copies overlap, so their shares need not add up to 100 %. For example, at ff_hot the input common mode and the output legs together come to more than 100 %, because each of the two copies also trims the other's harmonic a little.

## Shares

| Copy | What it takes out | Level | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| balanced_source | input common mode (EMF split into INP and INN, 100 ohm each) | full scale | 95.1 % | 99.6 % | 79.9 % | 99.8 % | 86.8 % |
| | | +3 dB | 87.3 % | 98.8 % | 61.8 % | 99.4 % | 69.3 % |
| pair_linear | input pair and tail as a linear transconductor at the pair's own gm | full scale | 94.9 % | 99.5 % | 79.3 % | 99.7 % | 86.4 % |
| | | +3 dB | 86.8 % | 98.4 % | 61.6 % | 99.1 % | 69.1 % |
| pair_body | input pair's body effect (bodies on the tail) | full scale | 62.4 % | 99.5 % | 50.0 % | 99.2 % | 68.6 % |
| | | +3 dB | 57.7 % | 98.5 % | 36.9 % | 98.7 % | 53.2 % |
| legs_linear | output pairs as linear devices at their operating point | full scale | 9.1 % | 0.6 % | 26.7 % | 0.5 % | 18.5 % |
| | | +3 dB | 18.5 % | 1.7 % | 44.6 % | 1.1 % | 36.7 % |
| folding_ideal | Gm1's NMOS folding cascodes and PMOS branch cascodes as ideal buffers | full scale | -1.5 % | 2.8 % | 1.8 % | 2.7 % | 1.5 % |
| | | +3 dB | -0.7 % | 2.8 % | 6.2 % | 2.7 % | 5.4 % |
| feedback_ideal | res_high_po units of Rin, Rf and the returns as ideal resistors | full scale | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| | | +3 dB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| buildout_ideal | res_generic_po build-out as an ideal resistor | full scale | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| | | +3 dB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |

## What matters

Two mechanisms are over 10 % of the harmonic power at some corner.

- The input common mode on Gm1's input pair. The balanced source and the linear pair each take 61.6 to 99.8 % out, and both leave H3 within 1.2 dB of the base copy's. With the linear pair H2 falls to -129.7 dB (ff_hot_low) or below at full scale. The body effect alone is most of it at the slow corners (99.2 % and 99.5 %) and about half of it at the others (50.0 to 68.6 % at full scale). The rest of the pair's share at tt and the fast corners must come from the pair's other responses to the common mode (its transfer and its capacitances with the tail moving), which the pair_body copy keeps.
- The output legs. With linear output pairs H3 falls from -116.1 to -131.6 dB at ff_hot and from -114.5 to -129.1 dB at ff_hot_low at full scale, and from -122.3 to -141.6 dB at tt, while H2 hardly moves. Their share is largest at the fast corners (26.7 % at full scale, 44.6 % at +3 dB at ff_hot) and grows with level, as a crossover or class-AB transfer term should.

The folding and branch cascodes stay under 3 % at full scale and reach 6.2 % at +3 dB at ff_hot, so the integrators' gate-drive swing is not a mechanism worth chasing.

## Simulation limit of the passives

The feedback and build-out copies read exactly the base figures at every corner and level (to the six digits of the run's values.csv), so their share is 0.0 %. This is a limit of the simulation and not a property of the chip. The kit's res_high_po and res_generic_po are plain linear resistors in ngspice, because the voltage-coefficient cards of res_high_po are commented out in the kit's models_resistors.spice, and the MIM capacitors are linear too. The resistors' voltage coefficient on silicon is therefore not covered by this study.

## How the copies were made

Every copy defines its own subcircuits (for example renflo_ota_pair_body and renflo_pair_body) and runs on the schematic, because the swapped blocks sit inside renflo_core, which the extracted netlist flattens.

- pair_linear, folding_ideal and legs_linear need the operating point of the real devices at that corner. Each deck holds a second, unchanged renflo (xref) at rest on its own AGND and IREF. An op is run first, the gm, currents, voltages and capacitances of xref's devices are written into the copy's parameters by alterparam, and after a reset the transient runs. The deck prints no figure unless the copy's stage nodes start within 50 mV of xref's.
- pair_linear puts half the tail current plus gm/2 times the difference of the summing nodes into each folding node, with gm one input device's own. The pair's gate capacitance is not carried over.
- legs_linear replaces each output device by a VCCS of its gm, a resistor of 1/gds, a fixed current for the operating point, its intrinsic gate capacitance plus the model card's overlap terms, and its drain junction capacitance at the operating point. The floating class-AB pair, the clamps, the lead branches and the build-out stay as they are. The linearised class-AB pair is therefore not part of this copy.
- folding_ideal holds each cascode's source node at its operating-point voltage with a voltage source, and a CCCS passes that source's current to the gate-drive node.
- feedback_ideal and buildout_ideal take their values from spare kit units of the same sizes held at 1 V in the same deck, so the resistance is the kit's own at that corner and temperature and only the model changes. The build-out is therefore the kit unit's value at the corner rather than exactly 50 ohm. The units' small parasitic capacitance to VSS is dropped.

## What did not work first

- The first legs_linear copy ran into a second operating point with both stages tens of volts below VSS at ss_cold, ff_hot, ss_cold_high and ff_hot_low, which a linear output pair allows. The start check caught it and the deck printed nothing. Node sets taken from xref's gate and stage voltages did not help, because ngspice still fell back to gmin stepping and landed on the same point. Two rail diodes on each stage with no capacitance and a saturation current of 1e-18 A removed that operating point, and every corner then started within the check.
- The start check was first 10 mV, and pair_linear at ss_cold_high failed it because its stages sat a few millivolts above xref's. That offset comes from the linear pair and is far too small to matter for THD, so the check was widened to 50 mV, which still rejects any false operating point.
