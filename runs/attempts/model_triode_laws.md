# Attempt: triode conductance laws, both clamps as laws, Gm2 and Gm1 fitted where the driver works

Row aimed at: model_agreement.

Change: four steps on top of the drain-voltage shift, each measured in the block simulations at the bench's corner:

- The output transconductor's law is the least-squares fit over PI from 0.8 V below rest to 0.4 V above it. The old fit took its slope from 45 to 80 % of the largest current, while the driver works at 10 to 35 %, where the slope was 10 to 25 % low.
- The well-current bump is refined by least squares after the half-point rule, which left its slope 10 to 50 % short between 1.1 and 1.25 V at ss_cold_high, where the two edges overlap.
- Gm1's offset is the zero crossing of the cascode difference. At the cold corners the saturated levels differ by 2 % (+25.1 and -24.6 uA at ss_cold_high), and their midpoint put the offset 1 mV off the balance.
- The NMOS-side clamp is an EKV law too, and each output device's channel conductance 10 mV from its rail has its own EKV law, in place of a saturation voltage fitted at two points. The old form read the grounded leg's NMOS 5 to 10 % high at 10 mV between 1.15 and 1.45 V at the cold corners.

Run: model_agreement with `signoff sim signoff/renflo.toml model_agreement --corner C --samples 0` at the five corners on the extracted core.

Result: 134.7 / 175.8 / 133.4 / 201.1 / 125.2 uA on the model against 141.3 / 159.8 / 139.9 / 222.8 / 137.8 uA, so 21.9 / 50.1 / 21.8 / 48.7 / 42.0 % of the allowance. The Gm2 step alone gave 21.7 / 38.8 / 22.0 / 101.0 / 42.0 %, and the least-squares bump brought ss_cold_high to 50 %. With 0.1 us time steps the exit pulse peaks at 165 / 202 / 120 / 277 / 137 uA on the model against 135 / 162 / 116 / 229 / 135 uA on the transistors (the model before these attempts: 80 / 203 / 94 / 139 / 112 uA), so the model now carries the pulse at every corner but makes it up to 30 % higher and narrower at tt and the ss corners, and the bench's 1 us steps sample it lower. Delaying the source by 0.13 to 0.85 us on both moves the share to 13 to 78 % at ss_cold and 34 to 63 % at ss_cold_high. Adding the core's own capacitance at the gate nodes (0.26 to 0.30 pF beside the Miller capacitors) raised the pulses by another 4 to 6 % and was left out.

The loop-gain check (clip testbench held at an EMF of -50 mV, AC source in OUTP's load) agrees within 3 dB from 10 Hz to 100 kHz at tt, ss_cold, ff_hot and ff_hot_low. At ss_cold_high both show the right-half-plane pole of the negative gate-node conductance, but the model reads 82 dB at 10 Hz against 68 dB and 7 dB less at 1 to 10 kHz. There the well current's -5 uS and an estimated +3 uS that the grounded stage feeds back to its gate through Rf and Gm1 nearly cancel, so small errors in either move the pole. Kept.
