Design notes
============

Failures met while bringing up the first circuit, each with its cause and fix. The runs are single benches at one corner on the schematic, made with ``signoff sim`` or with a plain ngspice deck of the same circuit.

Outputs latched at VSS: Gm2 output out of compliance
----------------------------------------------------
The first Gm2 sank its two currents from the folding nodes through degenerated NMOS devices. The folding nodes sit near 0.44 V, while each NMOS needed about 0.7 V (0.4 V across its 20 kOhm plus Vdsat). At the operating point both stages sat at 25 mV. We turned the output pair into PMOS sources from VDD that push current into the folding nodes, with a PMOS mirror behind the degenerated transconductor.

Outputs latched at VDD: sense pair cut off
------------------------------------------
With both outputs near VDD the sense nodes rise to about 4.3 V, the PMOS sense pair turns off and nothing pulls the loop back. A PMOS from the preamplifier tail node, gated by PBIAS, then steered the tail into the diode side when the tail node rose. At rest it sat 0.7 V below threshold. It was replaced later by an NMOS sense pair (see "A leg held at a rail" below).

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

Feedback-leg layout fault went stale
------------------------------------
The planted feedback-leg patch changes one line of the layout script. When the Rg ground returns entered the feedback array the line moved, the patch no longer applied, and the fault stage failed. The patch was regenerated against the new array; it now wires the Rf unit of the positive side to FBN, and lvs catches it.

C3 fault had nothing to catch on the extracted core
---------------------------------------------------
Once renflo_core was simulated from its layout, the C3 patch changed only the netlist, and the extracted core still had C3 on the pin side: pm_common_mode stayed at 59 to 74 deg under the fault. The patch now moves C3 in the layout script too and the fault rebuilds the layout (``build = "make layout"``). Under the fault pm_common_mode reads -9.6 to -12.6 deg over the five corners in the sign-off run.

Common-mode margin lost with extraction
---------------------------------------
On the extracted core pm_common_mode fell from 58.0 (schematic) to 53.3 deg at ss_cold_high, with the standard-load crossover at 3.3 MHz. A plain ngspice copy of the sign-off deck, with groups of extracted capacitors removed, put the loss at the PI node (5.5 deg, about 250 fF of wiring beside the gates of the output pair, behind the 37 kOhm Rz), the preamplifier's tail and folding nodes (2.2 deg) and the pin-side sense node (2.7 deg). A chain of transfer functions at 3.3 MHz showed 32 deg of lag from the sense input to the PI node, nearly all of it from the PI node's own pole near 5 MHz. Three steps, each run with the loop bench at ss_cold_high on the extracted core:

- Rz at 80% (29 kOhm): 66.6 deg, but the over-range clip current rose to 302 uA at ss_cold, and the grounded margin fell to 35 deg.
- Output pair at L = 1 um instead of 2 um, Rz as before: 60.0 deg, grounded 38.7 deg, clip figures unchanged.
- With the output degeneration at 20 kOhm (see the over-range clip below) Rz went to 21 kOhm to keep the loop gain above the zero: 72.4 to 87.9 deg over the corners.

The held-output margin (printed, not judged) reads about 40 deg at ss_cold_high.

Loop bench operating point fell back to a transient op
------------------------------------------------------
With five drivers in one deck, the operating point at ss_cold_high failed Newton, gmin stepping and source stepping on some sizes and fell back to ngspice's transient op. That state was not settled: pm_common_mode read 50.6 deg where the same circuit alone gave 60.0, and the sign-off run noted the fallback. Each driver alone converged. The grounded and clipped drivers moved to their own bench, loop_faulted, and both decks now converge at every corner.

Real part of Zcm negative at 10 Hz on two samples
-------------------------------------------------
On the extracted core samples 29 and 30 of the mismatch run read -746 and -257 kOhm at 10 Hz. A ratio error between the stage-side and pin-side level shifts is sensed as a common-mode conductance of either sign, beside the pin-side shift's own 10 uS, and its spread over 30 samples is about +-10 uS. The last stage-side unit to AGND is now 0.24% long, which adds about 8 uS on purpose. In a schematic mismatch run 0.47% gave 28 to 60 kOhm, but added 40 uA to the clip figure at ss_cold_high, so half of it was kept. The extracted run now reads 35.3 to 154 kOhm.

Over-range clip current against the common-mode margin
------------------------------------------------------
The over-range clip current (OUT- grounded, 2 V peak) rose to 329 uA at ss_cold_high with the output pair at L = 1 um and the ratio bias. Its peak is a pulse of about 25 us when the live leg enters its clip at VSS. Lowering Rz lowers it a little (302 to 296 uA for 10% on Rz) and costs margin; a lower output degeneration lowers it a lot, but raises the loop gain. In plain ngspice copies of the sign-off decks at ss_cold_high, 23 kOhm with Rz 27.6 kOhm gave 286 uA and 64 deg, and 20 kOhm with Rz 21 kOhm gave 270 uA and 72 deg. The second was kept: the sign-off run reads 211 to 270 uA and the clip figure 136 to 219 uA. The differential offset grew with the lower degeneration, from 9.6 to 14.1 mV worst of 30 samples, because the output pair's mismatch reaches Gm1's input with less degeneration in front of it.

Margins with a grounded leg: three attempts
-------------------------------------------
pm_common_mode_grounded and pm_common_mode_clipped stay unmet. Each attempt has its record in runs/attempts/, which the rows' out_of_reach keys name.

1. PI zero lowered from 42 to 33 kHz: grounded at ff_hot_low rose from 42 to 51 deg on the schematic, but the clip figure rose to 297 to 320 uA.
2. Gm2 authority (80 uA preamplifier tail, 30 kOhm output degeneration, 104 pF): still short of 55 deg at ff_hot_low and ss_cold_high.
3. Feedback ground returns for beta 1/5, with the bench judging every 0 dB crossing: 48 deg grounded at ff_hot_low on the schematic, 39.6 deg at ss_cold_high on the extracted core.

The retuning for the locked margin on the extracted core then lowered both: 34.5 deg grounded and 40.3 deg clipped at ss_cold_high. The grounded loop is a double integrator below the PI zero, and its phase is still rising where it crosses (100 to 200 kHz), so every step that lowers the loop gain above the zero (which the standard load needs) costs this state margin. A zero low enough for both costs clip current (attempt 1). At 5.5 V the grounded state is much worse than at 4.5 V (34.5 against 61.4 deg at ss). A plain ngspice copy of the loop_faulted deck, with the transfer from the common-mode probe current to each node, shows where: at ss_cold the grounded leg's gate nodes integrate (134 dB ohm at 1 kHz, still rising), while at ss_cold_high they flatten to about 107 dB ohm (near 220 kOhm) below 30 kHz, so the loop gain at 1 kHz is 23 dB lower and its phase there is 80 deg later. The operating points of the two corners track the supply and show no device out of its region; what loads those nodes at 5.5 V was not traced in that release. The later note on the floating PMOS's well traces it.

Over-range swing: three attempts
--------------------------------
With OUT- at VSS, I(OUT-) cannot go negative, so OUT+ at 3.9 V into 20 kOhm to AGND forces at least 70 uA of common-mode current, within the 300 uA limit. In that state the common-mode loop must lose to Gm1, while in the clip bench's clipped half it must beat Gm1; both are "Gm1 pushes a leg up", so the difference must come from Gm1 itself.

1. A complementary NMOS input pair in Gm1 with its tail steered in above AGND + 0.3 V: OUT+ reached 3.07 V at tt on the schematic, with 399 uA over range and a clip spread of 97 to 335 uA over mismatch.
2. The same pair at four times the transconductance: 3.83 V at best on the schematic.
3. Feedback ground returns, which keep the summing nodes inside the PMOS pair's range: 2.35 to 3.10 V on the extracted core.

The row stays unmet, with its records in runs/attempts/. The next step is a Gm1 whose maximum current depends on state: more current only while a summing node sits above AGND, which the NMOS pair of attempt 2 began. Since the gate clamps moved to two Vt from the rail the swing reads 2.18 to 3.00 V.

Model: block sweeps that never converged
----------------------------------------
With the sign-off's ngspice settings (``ngbehavior=hsa``) a DC sweep of renflo_core needed gmin stepping at every point, so the Gm1 sweep alone took six minutes at tt on the extracted core. Without those settings it took three seconds, but the model's parameters must come from the same simulator setup as the transistors they are compared with. Every sweep is now a slow transient ramp (300 us after 20 us of settling), which converges at once and stays quasi-static: the capacitive currents are tens of nanoamperes against microamperes measured. The PI node is the one inner net that the block decks hold, because an integrator's node has no stable DC point in a sweep. The extractor adds it as a port of a copy of renflo_core and leaves the devices as they are.

Model: the clip-exit pulse came out three times too large
---------------------------------------------------------
The first model read 455 uA at tt against 140 uA on the transistors (model/bench.py agreement, model against the extracted core). Trapezoidal steps rang on the PI node after each clip exit, so the model decks use Gear integration. The rest of the error came from the clipped leg's exit from its clamp. A linear clamp holds the gate at its knee until the drive reverses, and one gate node carrying both Miller capacitors makes it let go twice as slowly as the transistors, whose PMOS gate stops following once the PMOS is off. The clamps are now exponentials through the 10 % and 100 % points of the branch current, each output device has an EKV law fitted to the leg sweep, and the PMOS-side Miller capacitor and gate load act only where the PMOS gate follows. This gave 145 uA at tt, 156 uA at ff_hot and 139 uA at ff_hot_low, but the row still missed at ss_cold and ss_cold_high (runs/attempts/model_*.md).

Model: rest point tens of millivolts off
----------------------------------------
The folding current measured in the Gm1 block came out within about a microampere of the one that balances the driver, and 1 uA moves PI by about 30 mV through the output transconductor. That was enough to delay the clip exit by a microsecond at ss_cold_high. The extractor now sets the folding current so that every gate node carries no current at the transistors' own rest point (the whole driver's operating point with the standard load). The other parameters still come from the block simulations.

Model: a gate-node current that only the cold corners show
-----------------------------------------------------------
At ss_cold the model still read 218 uA against 157 uA (model_agreement bench of ``signoff run signoff/renflo.toml``, extracted core). Ammeters placed between the core and the output legs in a copy of the transistor clip deck gave the gate-drive currents of both legs, and with the transistors' own vid and PI the model's folding-node equations came out 0.3 to 0.8 uA high. The leg sweep shows why: at the cold corners the output leg itself puts a current into its gate node around and just above rest (0.5 uA at ss_cold, 2.5 uA at ss_cold_high), which fades once the NMOS gate is well above the class-AB range. The balancing folding current had absorbed it at rest, so a grounded leg's gate, which sits above that range before a clip exit, drifted up too fast. The model now carries that current as a bump fitted to the sweep, and model_agreement reads 7.5 to 91 % of its allowance over the corners in ``signoff run signoff/renflo.toml --release``. The worst is ss_cold_high, where the clipped leg still lets go of its clamp about half a microsecond late.

A leg held at a rail: the overflow device pulled the wrong way
--------------------------------------------------------------
With OUT- held at AGND and a 1.6 V peak input, OUT+ clips at both rails. At ss_cold the common-mode current stood near -780 uA for the whole top clip (peak 962 uA on the schematic, 1052 uA on the extracted core), and with OUT+ shorted to VDD it read 32 to 38 mA. A plain ngspice copy of the clip deck with device currents saved showed the cause at ss_cold. The sense nodes sat at 3.07 V with VDD at 4.5 V, above the PMOS sense pair's range, so the pair's tail node rose to 4.36 V and the tail starved to 53 of 80 uA. The overflow device then put 4.8 uA into the diode side, which balanced the pair at a sense error of -15 mV, and the loop held that error as a standing common-mode current. Giving the output transconductor more reach would not have helped, because the 20 uA rest current was still 15 uA in that state.

The overflow device is gone. A current switch gated 0.2 V above AGND now hands the tail to an NMOS pair, whose drains feed PMOS mirrors into the opposite folding nodes. On the schematic the clip_agnd bench fell to 105 uA (tt) and 148 uA (ss_cold) and clip_vdd to 123 and 164 uA on the first try.

NMOS pair's mirrors starved the folding cascodes at 5.5 V
---------------------------------------------------------
With the first NMOS pair (60/2, mirrors 1:1 at L = 2 um) clip_vdd still read 1033 to 1125 uA at ss_cold_high, with the common mode ringing in the clipped half. A scratch loop deck with OUT+ held at VDD showed the common-mode loop gain 30 dB below its value at ss_cold, and a chain of node transfers put the loss between the sense nodes and PI. The operating point showed why: the NMOS tail mirror and the PMOS mirrors, each with several volts more across the output device than across the diode, delivered 48 uA into each folding node beside 84 uA in the tail, and the folding cascodes kept 15 nA. The mirrors are now 3/4 at L = 4 um and the tail mirror is at L = 8 um, so the cascodes keep about 30 uA. clip_vdd then read 226 uA at ss_cold_high on the schematic and 202 uA on the extracted core. The pair itself went to 600/2 for transconductance and then to 300/1, half the gate area on the sense nodes for the same W/L, which took the clip figure at ss_cold_high from 228.5 to 222.8 uA on the extracted core.

Current switch leakage and the common-mode impedance
----------------------------------------------------
With the switch's gate 0.2 V above AGND, the first sign-off run on the extracted core failed zcm_mismatch (10.4 kOhm on one sample) and zcm_real_10hz (-311 to +507 kOhm), and offset_common_mode read up to 0.59 V. In the standard state the switch still took about 0.1 uA from the tail, and that current moves exponentially with the sense nodes' common mode, so the mismatch between the two pairs' paths turned an output common-mode move into a sense offset. With the gate 0.4 V above AGND a schematic mismatch run read 30.9 to 59.3 kOhm at 1 kHz and 34 to 113 kOhm at 10 Hz, and the clip_agnd and clip_vdd figures moved by a few microamperes.

Gate-drive sense against the clip figure
----------------------------------------
A new approach to the grounded and clipped margins coupled each leg's gate-drive node into the pin-side sense node through a small MIM capacitor, so that a leg held at a rail still shows the loop its integrator's output. The margins rose far above 55 deg at every load and corner (0.8 pF from the NMOS gates: clipped 63.9 to 142.8 deg). But a clipping leg winds its gate about 2.2 V up to the clamp within 8 us, and the capacitor passes that ramp into the sense as a common-mode error. The loop answers it with a real common-mode current of about Cg dV/dt times the sense node's resistance over alpha x 25 ohm, which is several hundred microamperes. The clip figure rose to 304 to 515 uA with 0.8 pF, to 244 uA at ss_cold with 0.2 pF, and taking the PMOS gates instead moved the problem to the top rail (clip_vdd 617 uA). A gate clamp two Vt from the rail instead of three halved the wind-up but still left 315 uA at ss_cold with 0.8 pF. The three attempts are in runs/attempts/loop_gate_sense_*.md. A gate-drive sense can only work with the wind-up kept out of it.

Scratch probe decks without the sign-off start-up file
------------------------------------------------------
A copy of a sign-off deck run from another folder lost the tool's ``set ngbehavior=hsa`` and read 69.6 deg where the sign-off run gave 35.2 deg, and 130 uA where it gave 1125 uA. Every scratch copy now runs with SPICE_USERINIT_DIR set to the run's own spice folder.

Grounded loop crossing below the sweep
--------------------------------------
With 1 MOhm on the live leg at tt the grounded loop gain is only 24 dB at 10 Hz and crosses 0 dB near 600 Hz, below the loop_faulted bench's old 1 kHz start, so the bench printed no grounded margin and the row was not measured there. The sweep now starts at 10 Hz. That crossing has 104 deg of margin.

Margin scan and phase-lead crossings
------------------------------------
The margin scan folds every crossover phase into (-360, 0], which is right for a crossing that lags. With the gate-drive sense, and in a scratch loop deck with OUT+ held at VDD, the loop gain dips and comes back above 0 dB with 8 to 35 deg of phase lead, far from -180 deg, and the scan reads those crossings as -146 to -176 deg. The rows that use the scan do not see such crossings in this release, except pm_common_mode_grounded in the attempt runs at 100 kOhm and 1 MOhm. A fold that keeps the branch of the first point would read them right but would misread a loop with more than 270 deg of lag at 1 kHz, which the grounded state at ss_cold_high comes close to, so the scan is unchanged.

Model: a clamp tail that hid the gate node's conductance
--------------------------------------------------------
With the NMOS sense pair in Gm2, model_agreement read 100.5 % at ss_cold_high (178.0 uA on the model against 222.8 uA, ``signoff sim`` on the extracted core). The transistors' figure there is a pulse at the clip exit, which the model hardly made (139 against 229 uA at 0.1 us steps, and 80 against 135 uA at tt). The AC admittance of a leg's gate node at 1 kHz, with the stage 10 mV above VSS, showed the cause. The floating PMOS's well current (impact ionization, 2.4 uA at ss_cold_high) gives the gate node -4 to -9 uS around rest, and the model's PMOS-side clamp, an exponential through 10 % and 100 % of the branch current, added +2.6 to +5.5 uS at rest at every corner but ss_cold. The real stack acts on the PMOS gate, which collapses only once the NMOS gate is 0.15 to 0.25 V below rest, so against the NMOS gate it starts at a sharp knee. Both clamps are now EKV laws fitted to their own ends of the leg sweep, and the well current is fitted by least squares to what the clamps leave (runs/attempts/model_clamp_laws.md).

Model: Gm2 output law fitted away from where the driver works
-------------------------------------------------------------
Without the clamp tail the exit pulse came out too high at tt (174 against 141 uA), because in the clipped half the grounded leg's gate rose 40 mV more than the transistors'. The output transconductor's law took its slope from 45 to 80 % of its largest current, but the driver works PI from 0.8 V below rest to just above it, at 10 to 35 % of that current, where the law's slope was 10 to 25 % low. The law is now the least-squares fit over that band and holds the slope within 2 % (runs/attempts/model_triode_laws.md).

Model: clipped leg let go of its clamp late at the cold corners
---------------------------------------------------------------
At ss_cold_high the model's clipped leg still left its clamp about 0.5 us after the transistors'. With the transistors' own vid and PI, the model's core put 0.5 to 0.9 uA more into the clipped leg's gate node than ammeters between the core and the leg read. Gm1's offset was the midpoint between its saturated levels, and at the cold corners those differ by 2 % (+25.1 and -24.6 uA), which put the offset 1 mV off the pair's balance. The offset is now the zero crossing of the cascode difference, and the two exits line up within 0.1 us.

Model: the grounded leg's devices with the supply across them
-------------------------------------------------------------
In the leg sweep with the stage 10 mV above VSS the PMOS carries 9 to 30 % more than at mid-supply, and the grounded leg's PMOS works that way. The model's laws came from the mid-supply sweep only, and its triode, a saturation voltage fitted at two gate voltages, read the grounded NMOS 5 to 10 % high between 1.15 and 1.45 V at the cold corners. Each device law now shifts its gate by the drain voltage, by a coefficient from the two sweeps (2.4 to 6.9 mV/V), and each device's channel conductance 10 mV from its rail has its own law (runs/attempts/model_drain_shift.md, runs/attempts/model_triode_laws.md). model_agreement now reads 21.9 / 50.1 / 21.8 / 48.7 / 42.0 % over the corners. The model's exit pulse is still up to 30 % higher and narrower than the transistors' at tt and the ss corners, and the 1 us steps of the clip testbench sample it lower, so the margin at ss_cold and ss_cold_high rests partly on that.

Model: the Gm2 fault stopped the extraction
-------------------------------------------
The first band fit of the output transconductor refused any law that missed by more than 5 % of the current's rise over the band. Under the planted gm2_tail fault Gm2's output is a switched tail (0 to 21 uA within 0.6 V of PI), the law missed by 0.9 uA at ss_cold_high, and the model_clip bench stopped with an error instead of a figure. The limit is now 20 % of the rise, and under the fault the model's clip record reads 33.6, 32.3 and 27.6 mA at tt, ss_cold_high and ff_hot_low.

Model: a well current that is no longer there
---------------------------------------------
Once the floating PMOS sat in a well on its source, the well-current fit stopped the extraction at four corners ("crossing: need two or more points"). Between rest and the NMOS-side clamp the clamp laws then leave only tens of nanoamperes, which sink towards the clamp without coming back up, so the bump had no falling edge to fit. A dip with no falling edge before the clamp is now taken as no well current, and model_agreement reads 3 to 20 % over the corners in ``signoff sim`` runs on the extracted core.

Model: the Gm2 fault stopped the extraction again
-------------------------------------------------
With the new circuit, the first sign-off run failed the gm2_tail fault stage at ss_cold and one more corner: under the fault Gm2's output is a 20 uA tail that saturates before the band where the driver works, so the band fit of the output transconductor had fewer than ten points and the model_clip bench stopped with an error instead of a figure. Where the band holds fewer than ten points below saturation, the law now comes from the rising part of the whole sweep. Under the fault model_clip reads 30 to 37 mA over the five corners (``signoff sim`` in a patched copy), and without it the model's figures are unchanged.

Negative conductance at a grounded leg's gate node
--------------------------------------------------
The grounded-leg margin fell smoothly with the supply, 63 deg at 4.5 V to 36 deg at 5.5 V at ss. In a plain ngspice copy of the loop_faulted deck the common-mode loop was opened at AC by a 1 GH inductor and 1 F in place of each 0 V probe source, and a 1 A ac current was put into the grounded leg's NMOS gate node. The node read -250 kOhm at 1 kHz at ss_cold_high and -5.6 MOhm at ss_cold, a negative conductance, so the open loop had a pole in the right half plane near 160 kHz at 5.5 V. Opening the differential loop and replacing Gm1's tail by an ideal source changed nothing. Ammeters on every device at the node found the missing current in the body of the floating class-AB PMOS: with its well at VDD and 3.1 V from GP to GN, impact ionization took 2.1 of its 27.6 uA into the well, and that share follows the pair's current. The PMOS and its replica in renflo_bias now sit in wells on their sources. With L = 4 um instead, the node also turned positive. Either change alone raised the clip figure at ss_cold, from 166 to 198 uA on the schematic with L = 4 um and from 160 to 264 uA on the extracted core with the well on the source, because the clipped leg let go of its clamp later. The gate clamps at two Vt from the rail took it back to 161 uA (runs/attempts/loop_floating_pmos_well.md).

What sets the THD
-----------------
We found the mechanisms behind the thd row by taking them out one at a time in copies of the THD testbench (``make thd-mechanisms``, runs/thd_mechanisms.md, schematic, five corners, 2026-12-25). The schematic reads the same THD as the extracted core within 0.05 dB. H2 sets the THD at every corner. The single-ended source drives INP while INN sits at AGND, so both summing nodes swing about 0.2 V peak in common mode at full scale. Gm1's PMOS pair has its well at VDD, and that common mode moves its threshold and so its transconductance. The product of the transconductance change and the error voltage at the pair's input is H2, which grows with frequency as the error voltage does. H3 comes from the output legs and, at the fast corners, from the gate-drive clamps, whose subthreshold current (46 nA at rest at ff_hot and 0.07 nA at ss_cold, from an operating point of the schematic) loads the integrators' inputs. That current acts like an input error, so the clamps' H3 does not fall with the loop gain at low frequency.

A copy's share is 1 - P(copy)/P(base), with P the power of H2 plus H3 against the fundamental. The copies overlap, so the shares need not add up to 100 %.

==================================================  ==========  ======  =======  ======  ============  ==========
Copy                                                Level       tt      ss_cold  ff_hot  ss_cold_high  ff_hot_low
==================================================  ==========  ======  =======  ======  ============  ==========
balanced_source (no input common mode)              full scale  95.1 %  99.6 %   79.9 %  99.8 %        86.8 %
\                                                   +3 dB       87.3 %  98.8 %   61.8 %  99.4 %        69.3 %
pair_linear (Gm1 pair as a linear transconductor)   full scale  94.9 %  99.5 %   79.3 %  99.7 %        86.4 %
\                                                   +3 dB       86.8 %  98.4 %   61.6 %  99.1 %        69.1 %
pair_body (the pair's bodies on its tail)           full scale  62.4 %  99.5 %   50.0 %  99.2 %        68.6 %
\                                                   +3 dB       57.7 %  98.5 %   36.9 %  98.7 %        53.2 %
legs_linear (output pairs linear at rest)           full scale  9.1 %   0.6 %    26.7 %  0.5 %         18.5 %
\                                                   +3 dB       18.5 %  1.7 %    44.6 %  1.1 %         36.7 %
clamps_off (no gate-drive clamps)                   full scale  0.4 %   0.0 %    19.3 %  0.0 %         13.0 %
\                                                   +3 dB       0.7 %   0.0 %    32.8 %  0.0 %         25.5 %
folding_ideal (ideal Gm1 cascodes)                  full scale  -1.5 %  2.8 %    1.8 %   2.7 %         1.5 %
\                                                   +3 dB       -0.7 %  2.8 %    6.2 %   2.7 %         5.4 %
feedback_ideal, buildout_ideal (ideal resistors)    both        0.0 %   0.0 %    0.0 %   0.0 %         0.0 %
==================================================  ==========  ======  =======  ======  ============  ==========

The feedback and build-out copies read exactly the base figures, because the kit's res_high_po and res_generic_po are linear resistors in ngspice (the voltage-coefficient cards of res_high_po are commented out in the kit) and its MIM capacitors are linear too. This is a limit of the simulation: the resistors' voltage coefficient on silicon is not covered. The folding and branch cascodes stay under 7 %, so the integrators' swing does not matter. The body effect is nearly all of H2 at the slow corners. At tt and the fast corners the pair's other responses to its common mode make up the rest, which the linear pair removes and the body copy keeps.

The copies that linearize devices run an unchanged driver at rest beside the copy, take its devices' operating point after an op, write it into the copy with alterparam and run the transient after a reset. They print nothing unless the copy starts within 50 mV of the reference. The linear legs first found a second operating point with the stages tens of volts below VSS, and two rail diodes with no capacitance on each stage removed it.

Model: THD 10 to 50 dB below the transistors'
---------------------------------------------
The model read -123 to -151 dB at full scale (``make model-records`` of the previous release) where the thd row read -99.5 to -110 dB on the extracted core. Four things were missing, and each is now measured by a block simulation at the corner being judged (model/extract.py).

* Loop gain across the audio band. The output legs' R-C lead branches (8 pF with 280 kOhm, 1.5 pF with 40 kOhm) had been lumped into gate-to-ground capacitances measured at 1 MHz, where they are mostly resistive. Below their zeros they are Miller capacitance, 9.5 pF beside the 4 pF MIM capacitors, so the model's loop gain was about 10 dB high at 1 and 20 kHz. Its closed-loop phase at 1 kHz was -0.044 deg against the transistors' -0.138 deg (plain ngspice copies of the THD testbench at tt, model against the schematic). Each gate's network from the stage is now fitted to the AC admittance of a leg with both gates held (a direct capacitance beside an R-C branch), and the model's phase reads -0.138 deg.
* Gm1's transconductance against its input common mode, from two ramps of the common mode with a small differential step of either sign (model_thd bench of ``signoff run signoff/renflo.toml``, extracted core): -1.2 %/V at tt and ff_hot, -1.9 %/V at ff_hot_low, and +4.6 and +5.5 %/V at the ss corners.
* The output leg's current near rest. The device laws are fitted from rail to rail for the clip records, and near rest their third-order term came out 2.4 to 2.8 times the transistors' (leg ramps at tt and ff_hot on the extracted core's parameters). Faded polynomial terms in the gate voltage and the stage voltage now carry the difference over 50 mV about rest and the full-scale stage swing. A first fit over 100 mV left 24 uA rms of the difference, and the 50 mV span leaves 1.3 uA.
* The gate-drive clamps' subthreshold current near rest, from a ramp up and down 60 mV about rest whose mean takes out the capacitive current.

With the first two alone H2 agreed within 0.5 dB, but H3 at the fast corners was 12 dB low (the same plain ngspice copies at the five corners), and the mechanism copies above pointed at the legs and the clamps. The model_thd bench of ``signoff run signoff/renflo.toml`` (2026-12-25) now reads within 1 dB at full scale, 3 dB over it and 20 kHz at every corner, and ``make model-records`` agrees with ``make thd-level`` within 0.4 dB at -20 and -6 dB of full scale and at 5 and 10 kHz. The clip agreement moved from 3 to 20 % to 10 to 14 % of its allowance in the same run.

Trim controller
---------------

Outputs that never moved under d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first smoke deck ran renflo_trim in ngspice through d_cosim and Icarus, and every output stayed at its initial value, even for a module that only copied its input to its output. The RTL had no timescale, so Icarus took its default unit of 1 s. With ```timescale 1ns / 1ps`` at the top of rtl/renflo_trim.sv the copy follows its input within a nanosecond and the search ends at the expected code.

Per-corner slack in the final report
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Our final-report hook first asked ``report_worst_slack -corner``, which the installed OpenROAD refuses (STA-0562), since its timer names corners as scenes. The hook now writes ``report_checks -scenes CORNER -format slack_only`` for setup and hold at each corner, and flow/trim_flow.py takes the worst group of each.

A failed step that make took as done
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
After the hook failed, a second ``make`` in the same work folder returned 0 without running the report again, because the failed step had left its log behind. flow/trim_flow.py therefore empties its work folder before every run, and fails on any report or log it can't find or read.

The SDC is read from the flow's results
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The flow copies the SDC into its results folder and reads that copy, so a ``source`` of a file beside the SDC stopped the flow at synth_odb. The derates are written in the SDC itself, and the flow's own write_sdc carries them into every later step (6_1_fill.sdc has them, and the report reader checks that).

Trim search
-----------

A comparator that never reached the controller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first search on transistors ended at code +31 with the output common mode at +1.96 V. The comparator decided correctly, but CMP stayed near 1 mV. ngspice keeps event nodes and analog nodes in one namespace without regard to case, so the bridge's digital node ``cmp`` was the pin ``CMP`` itself. Every event node of bench/trim_search.py now starts with ``d_``, and the search at tt ends at code 0 with the light load's common mode at -28 mV (``signoff sim signoff/renflo.toml trim_search --corner tt``).

d_cosim survives one analysis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A second ``tran`` in the same ngspice process, with or without ``reset``, leaves d_cosim with no Icarus ports (a warning of 0 inputs and 0 outputs), and the controller's outputs stay low. We therefore run each analysis in its own process from the same deck. The devices and their order are the same and the seed is the run's, so every process draws the same mismatch. The untrimmed common mode, read before the search starts or the code is written, is therefore the same in every process, and the bench fails if the search's and the light read's at 27 C differ by more than 1 mV.

Node names that differ only in case
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The DAC testbench put ammeters between TRIMA and a node ``trima``, which ngspice reads as the same node, and every run stopped on a shorted source. The DAC's side of each ammeter is now ``dac_a`` and ``dac_b``.

The model's decks and the VCCD supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The testbenches' supply file gained VCCD, and the model's clip deck stopped on an undefined ``vccd``. The model leaves the trim pins open, so model/bench.py only sets the parameter for the supply file. In CI on a clean clone the model benches model_agreement and model_thd stopped on "unknown subckt" for renflo_level_up: their transistor decks build the top cell, which now holds the trim, but their cell lists named only the bias, core and output cells, so the sign-off netlist lacked the trim's blocks. The three model benches now list the trim cells too, and model_agreement and model_thd read at tt what they read before (137.3 against 140.8 uA; 0, 0.26 and 0.98 dB). In the CI run before that, the drawn core's configuration met the VCCD error: its locked corners set no ``vccd``, so the clip row gave no value. That configuration now includes bench/vccd_nominal.spice, which sets VCCD to 1.8 V; its clip bench ties the trim pins low, and the row reads 140.8 uA at tt as before.

A written code that the driver did not follow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first 30-sample run each read loaded the code found and waited with the search load off. Sample 8 searched to its code correctly, but after the load its output common mode stayed at +1.12 V with 1 MOhm per leg at every temperature. With the outputs that far above AGND the sense preamplifier's NMOS pair carries the loop, and with the light load the driver holds that second operating point. A load now starts a settling phase as long as the MSB trial, 512 clocks with the search load on and the comparator idle, before done rises. The search load pulls the outputs back to the PMOS pair's range, and the driver then settles to the code's common mode. Samples 6, 8, 10, 15 and 29 of that run, run again with the phase, all read within 0.5 V, and so does every sample of the later 30-sample runs. The controller's bench checks the phase clock by clock.

Reads paced by a clock they no longer needed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A sample of the 30-sample run took about 6.5 minutes, and the three light-load reads took two thirds of it: the 1 MHz clock kept running through the 2 ms of free settling, and its edges held ngspice's steps to half a microsecond. After a written code's settling phase the registers hold their state, so each read's clock now stops 10 us after that phase (a controller still busy at the end fails the read), and the read's steps may grow to 5 us. A light-load read took 65 s and now takes about 10 s, with the same figures on sample 1 to 0.01 mV (``signoff sim signoff/renflo.toml trim_search --corner tt --samples 2``), and the free settling grew to 3 ms, six and a half of the slowest time constant.

Icarus ahead of a step that ngspice cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first 30-sample run three samples stopped on "Error: time reversal (A->B) in Icarus Shim VPI!", printed where the controller's outputs switch the search load and the comparator off. ngspice had cut a step that Icarus had already run through, and the shim waits until ngspice catches up. With the reads' steps at 5 us the reversal reached 3.8 us, and with the search's at 1 us 0.75 us, which spans a falling clock edge: ngspice then gives Icarus that edge and the next rising one again, a clock counted twice. An analog pulse as the clock, whose edges are breakpoints, would bound the reversal too, but its 2000 breakpoints a millisecond made a trial search more than five times slower (over 270 s against 45 s for sample 1). The search's steps are now at most 0.4 of a clock period, so a cut step holds at most the one edge that Icarus sees again at the same level, and the bench accepts a reversal shorter than half a period; a search that lasts a clock more or less than its 1792 clocks fails. A read's clock only times its settling phase, so a read accepts a reversal shorter than its 5 us step and checks the code held and the controller idle at the end. Every other line that starts with "Error" still fails the deck.

A planted fault on one core
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the trim search, its rows and the DAC fault in signoff/renflo.toml, CI on a clean clone ran the driver's rows in 17 minutes and then the planted faults. signoff gives each fault the run's cores divided by the number of faults, one core among five, and the DAC fault's 30-sample search took 1.4 minutes a sample there, about 42 minutes in all. The search, its two rows and that fault now have a configuration of their own, signoff/renflo_trim.toml, at the same typical corner and with the same samples, whose single fault gets every core.

A planted fault that no longer applied
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When the core brought out its pin-side sense node for the trim, the node SNSO became the port SENSE, and the patch of the planted fault c3_stage_side no longer applied: the sign-off run on a clean clone reported the fault as an error. The patch now moves C3 from SENSE to SNSS, and ``signoff sim signoff/renflo.toml loop --corner tt`` on a patched copy reads a common-mode margin of 6.4 deg.

Trim blocks
-----------

The comparator's load on the sense node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first comparator had an NMOS pair of 80 um2 a device on the sense node and added 145 fF to it, over the architecture's 0.1 pF. Its pair is now PMOS, 288 um2 a device for the offset, each on its own source behind 1 MOhm, so that the source follows the gate and the pair's gate capacitance counts about a tenth; cross-coupled 3.5 x 3.5 um MIM capacitors from each gate to the other drain take back the Miller charge of the gate-drain overlap, and transmission gates open the input while the comparator is disabled. The trim_comp bench reads 40 to 67 fF enabled and 1.4 to 1.6 fF disabled over the five corners, and an offset of -1.87 to +2.93 mV over 30 mismatch samples at tt, sigma 1.41 mV (``signoff sim signoff/renflo.toml trim_comp``).

Decisions taken by the simulator's steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The comparator bench's offset bisection read up to 16 mV at ss_cold with ngspice's default steps: the latch resolves an imbalance of a few millivolts in about a nanosecond, and the integration error of a long step decided instead. Each decision now runs with steps of at most 0.2 ns, and at every corner the decisions 1 mV either side of the bisected offset come out right.

Overload recovery
~~~~~~~~~~~~~~~~~
With the 1 MOhm source resistors the preamplifier needs more than a microsecond to recover after 0.4 V at its input, and a 1 mV decision 1 us after such an overload came out wrong. In the search the sense node moves with the common-mode loop's tens of microseconds and each trial settles for 256 clocks, so the bench now gives the 1 mV decision after an overload 3.5 us, and every corner decides it right.

Start-up testbench
------------------

A reference current that flowed before the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The startup testbench fed IREF from an ideal 10 uA source hung from a node that ramps with VDD. An ideal source forces its current into IREF while VDD is still 0 V, so the bias was already running when the supply ramped, and the startup row read 23.0 to 31.7 us. A reference on the same supply can't do that. IREF now scales with the ramp, from zero at 0 V to 10 uA at its end. Both outputs first rise to VDD together and stay within 0.1 V of it for 37 us at tt and 42 us at ss_cold after the supply's 90 % point (plain ngspice copies of the testbench with the sign-off start-up file), then come down to AGND. The startup row now reads 55.1 to 75.8 us over the corners on the extracted core (``signoff sim signoff/renflo.toml startup``), still within its 100 us, and startup_vccd_late and startup_vccd_first read the same within 0.1 us.
