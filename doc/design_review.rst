Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and with small linear models of the common-mode loop. A second review of the plan brought two more cases (R9 and R10). The table keeps each finding, its fix, and the testbench or run that covers it today. Figures are from ``signoff run signoff/renflo.toml`` on the schematic unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - C3 on the stage-side sense node removes the negative term of the sense above its corner and leaves the positive pin term, so the common-mode loop latches with standard loads
     - high
     - C3 sits on the pin-side sense node, as in Hebert, "An Improved Balanced, Floating Output Driver IC", section 3.2
     - loop bench with standard, held, open and grounded loads; planted fault c3_stage_side, which fails pm_common_mode
   * - R2
     - With a plain Gm2, a clipped Gm1 is cancelled only by a standing sense voltage, which is 4 to 9 mA of common-mode current
     - high
     - integrating Gm2 (sense preamplifier, PI node, output pair), Gm1 tail 20 uA, alpha 3/4
     - clip bench at every corner, 228 to 274 uA; the model's clip record and the Gm2-tail fault are not built yet
   * - R3
     - The output common mode has no firm DC level: a Gm2 offset of 1 mV moves it by about 0.5 V with the standard load, and a sample can reach a rail
     - high
     - integrating path, cascoded folded preamplifier with an undegenerated pair; still open, the Gm2 offset is near 1 mV at one sigma against 0.3 mV
     - offset bench prints vcm_v for 30 samples: -0.66 to +0.72 V; open item common_mode_spread
   * - R4
     - The zcm budget added its terms wrongly and came out below 20 kOhm at ss_cold
     - medium
     - budget redone as the internal load in parallel with C3's term
     - zcm bench, 71.5 to 76.3 kOhm
   * - R5
     - An NMOS Gm2 input has no headroom with the taps at VSS at ss_cold
     - medium
     - PMOS input pairs for Gm1 and the Gm2 preamplifier, level shift toward AGND
     - clip bench at ss_cold, 274 uA, and at the slow, cold crossings of runs/crossings.toml, 237 and 273 uA
   * - R6
     - The start-up settle exceeds 100 us at ss_cold
     - medium
     - integrating path with C3 near 3 MHz
     - startup bench, 12.7 to 18.9 us
   * - R7
     - The noise budget left out flicker noise
     - low
     - none yet: the stretch row reads 234 to 292 nV/rtHz, dominated by Gm1's folding sources
     - noise bench (stretch); open item noise_stretch
   * - R8
     - The clipped leg's integrator winds up and its recovery makes the clip peak
     - high
     - gate-drive clamps, three Vt from each rail, in every output leg
     - clip bench at every corner
   * - R9
     - A loop probe at STAGEP and STAGEN also opens the Miller loop, so the measured margin is that of the Miller loop and can pass falsely
     - high
     - the core brings out the Miller, Rf and Gm2-output nets; the differential probe sits in series with Rf and the common-mode probe at Gm2's outputs
     - loop bench
   * - R10
     - With a grounded leg the stage is no integrator, so the common-mode loop is a double integrator below the PI zero and is badly damped while clipping
     - high
     - PI zero moved from 500 to 52 kHz with the proportional gain raised and the PI-node pole moved up; at 500 kHz the bench read 6.5 deg grounded and 11 deg clipped at tt
     - loop bench, own rows pm_common_mode_grounded (55.3 to 70.0 deg) and pm_common_mode_clipped (66.7 to 72.0 deg)

The review also found the gain budget with the 100 ohm source, the quiescent current, the differential loop, the Gm1 input range, the output swing and the class-AB levels sound. The gain bench reads 6.009 to 6.014 dB, iq 1.13 mA, and pm_differential 63.8 to 66.1 degrees.
