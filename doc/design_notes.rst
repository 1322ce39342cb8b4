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
