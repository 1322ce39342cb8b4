Design notes
============

Failures met while bringing up the first circuit, each with its cause and fix. The runs are single benches at one corner on the schematic, made with ``signoff sim`` or with a plain ngspice deck of the same circuit.

Outputs latched at VSS: Gm2 output out of compliance
----------------------------------------------------
The first Gm2 sank its two currents from the folding nodes through degenerated NMOS devices. The folding nodes sit near 0.44 V, while each NMOS needed about 0.7 V (0.4 V across its 20 kOhm plus Vdsat). At the operating point both stages sat at 25 mV. We turned the output pair into PMOS sources from VDD that push current into the folding nodes, with a PMOS mirror behind the degenerated transconductor.

Outputs latched at VDD: sense pair cut off
------------------------------------------
With both outputs near VDD the sense nodes rise to about 4.3 V, the PMOS sense pair turns off and nothing pulls the loop back. A PMOS from the preamplifier tail node, gated by PBIAS, now steers the tail into the diode side when the tail node rises. At rest it sits 0.7 V below threshold.

Grounded leg sourcing current it could not control
--------------------------------------------------
In the clip bench OUT+ never left VSS and the common-mode current stood near 80 uA. The grounded leg sourced about 190 uA into VSS through its build-out. Three causes added up:

- The floating class-AB devices had a low Vov, so taking all of the branch current barely turned the other output device off.
- At L = 0.5 um the output PMOS, with 5 V across it, kept conducting through DIBL.
- The Rf current from the summing node (about 140 uA with 10 kOhm) flows into the grounded stage node, and the NMOS in triode at a few millivolts cannot take all of it, so part of it leaves through the build-out.

The floating devices now run at a Vov near 0.8 V, the output devices at L = 1 um, the gate-drive clamps at three Vt so the NMOS of a grounded leg can reach about 17 ohm, and Rf and Rin are 40 and 20 kOhm. OUT+ then reaches 1.9 V on the positive half cycles at tt.

Preamplifier gain too low
-------------------------
With a plain NMOS mirror load the preamplifier gain was about 300. In the clipped state PI had to move 0.33 V to supply the extra Gm2 current, which left 1 mV at the sense input, or about 50 uA of common-mode current. The preamplifier became a folded cascode with a cascoded, degenerated PMOS load, and the output transconductor copies that load.

Common-mode loop badly damped with a grounded leg
-------------------------------------------------
With the PI zero at 500 kHz, the loop bench gave 6.5 degrees with OUT- grounded and 11 degrees with OUT+ also clipped at tt, and the clip bench rang with spikes of 200 to 460 uA after each clip exit. The Miller capacitors went from 4 to 2 pF per gate, the PI zero moved down, and the proportional gain rose. The PI node's parasitic pole was then near 600 kHz, because of the large gates of the output transconductor, so those devices were cut to 56/2. With the zero at 52 kHz the margins are 55 to 70 degrees grounded and 67 to 72 degrees clipped. The zero trades against the clip current, which reads 274 uA at ss_cold.

Gm2 mirror load in triode at ss_cold
------------------------------------
At ss_cold both outputs sat at VSS. The cascode of the degenerated PMOS mirror load, gated by the shared PCASC, left the mirror device with 7 mV across it. Removing the cascodes fixed the latch but dropped the preamplifier gain to about 100, which gave a systematic 0.66 mV at the sense input and put the open-load outputs at VSS. The load now has its own cascode gate, a replica of the degeneration drop plus one high-Vov diode.

Common-mode spread over mismatch
--------------------------------
The first mismatch run gave an output common mode from -2.49 to +0.99 V over 30 samples, four of them at VSS. The sense preamplifier's folding sources and degeneration resistors, referred through its degenerated 83 uS, gave about 2.7 mV at one sigma. The pair is no longer degenerated, the folding sources are 80/8, and the output transconductor carries 60 kOhm so that the path gain stays put. The run now spans -0.66 to +0.72 V. That is still short of the 0.3 mV budget, and the item stays open.

Loop bench measures
-------------------
Under the sign-off command's settings, ``meas ... when ... fall=last`` failed on one crossing that ``cross=last`` finds, and ``cph`` drifted by a full turn in some states, which printed margins above 400 degrees. The bench now uses ``cross=last`` and takes the crossover phase into (-360, 0] before forming the margin.

Sense network matching and the clip spread
------------------------------------------
Over the 30-sample mismatch run at tt the clip figure spread from 102 to 358 uA and Zcm at 1 kHz from 16.6 to 116 kOhm. The 14 level-shift units of 1 x 76 um (0.24% at one sigma) set most of it, because a ratio error between the stage-side and pin-side shifts is sensed as common-mode current whenever a leg sits away from AGND. The units are now 5 x 380 um (about 0.05%). On the first try the larger units and the larger sense pair slowed the stage-side sense node to about 1.5 MHz, and pm_common_mode fell to 30 to 53 degrees. A 1.8 pF MIM capacitor across each upper leg of the stage-side divider keeps that node fast. With the full ratio (3.6 pF each) the standard-load crossover rose to 4.3 MHz and the margin fell to 43 degrees at ss_cold_high, so the capacitors are left short of full compensation.

A first attempt used 5 kOhm stage-side units, which are fast without capacitors. With a grounded leg their current flows into the grounded stage node, and the loop gain in that state fell by 13 dB at 10 kHz (37 to 24 dB at tt). The grounded crossover moved down to 45 kHz, next to the PI zero, and that margin dropped to 40 degrees. Those units were dropped.

Sense preamplifier offset
-------------------------
The output common mode over the mismatch run still spanned -0.41 to +0.41 V after the pair grew to 600/8. Giving each device group the kit's mismatch multiplier of 1e6 in a copy showed where it came from, as shares of a 0.19 V sigma: folding sources 0.145 V, pair 0.105 V and mirror load 0.08 V. The folding sources reach the input through gm_fold / gm_pair, which is close to one in this folded cascode. They are now 300/20 (6000 um2, L = 20 um is the longest model bin), and the load resistors are four times wider. The run now spans -0.30 to +0.23 V.

Mirror pole from a large load
-----------------------------
Raising the mirror load to 224/8 put about 10 pF on its gate node behind 33 kOhm, a pole near 450 kHz in half of the signal path. The margin with held outputs fell to about 0 degrees. The load went back to 56/2, and its matching comes from wider degeneration resistors instead.

Gm2 pull-down range equal to I1max
----------------------------------
In the clipped half of the clip bench the PI node sat at its lower limit (1.39 V at tt), where the output transconductor gave 11.6 uA above rest against 10.3 uA from the saturated Gm1. The loop held only because the two nearly cancelled. The output transconductor's degeneration went from 60 to 30 kOhm, which gives about three times Gm1's I1max, and the PI node now sits 0.44 V below rest in the clipped half. The preamplifier tail went to 80 uA at the same time, which raised the integral gain, and the PI capacitor to 104 pF (zero near 42 kHz). The clip figure at tt fell from 237 to 226 uA with the zero lower than before.

PI zero against the clip figure
-------------------------------
Lowering the PI zero to 33 kHz with 104 pF and the old 40 uA tail raised the grounded margin at ff_hot_low from 42 to 51 degrees, but the clip figure rose to 297 to 320 uA over the corners. For a fixed high-frequency gain the integral gain is the zero frequency times that gain, so the zero trades directly against the clip figure. The final sizes raise the preamplifier's gain instead and keep the standard-load crossover in check with the stage-side divider.

Loop bench with a shared AGND
-----------------------------
The five drivers of the loop bench shared one AGND behind 10 ohm and 1 uF, so the probe currents of one driver could move the reference of the others. Each driver now has its own AGND network. The margins moved by less than half a degree.
