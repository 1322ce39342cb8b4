Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and with small linear models of the common-mode loop. A second review of the plan brought two more cases (R9 and R10). The table keeps each finding, its fix, and the testbench or run that covers it today. Figures are from ``signoff run signoff/renflo.toml`` on the schematic unless a line says otherwise.

=====  ==================================================  ========  ==================================================  ==================================================
ID     Failing case                                        Severity  Fix, or reason for none                             Covered by
=====  ==================================================  ========  ==================================================  ==================================================
R1     C3 on the stage-side sense node removes the         high      C3 sits on the pin-side sense node, as in Hebert,   loop bench with standard, held, open and grounded
       negative term of the sense above its corner and                "An Improved Balanced, Floating Output Driver IC",  loads; planted fault c3_stage_side, which takes
       leaves the positive pin term, so the common-mode               section 3.2                                         pm_common_mode to -84 deg at tt
       loop latches with standard loads
R2     With a plain Gm2, a clipped Gm1 is cancelled only   high      integrating Gm2 (sense preamplifier, PI node,       clip bench at every corner, 228 to 274 uA; the
       by a standing sense voltage, which is 4 to 9 mA              output pair), Gm1 tail 20 uA, alpha 3/4             model's clip record and the Gm2-tail fault are
       of common-mode current                                                                                             not built yet
R3     The output common mode has no firm DC level: a      high      integrating path, cascoded folded preamplifier      offset bench prints vcm_v for 30 samples: -0.66 to
       Gm2 offset of 1 mV moves it by about 0.5 V with               with an undegenerated pair; still open, the Gm2     +0.72 V; open item common_mode_spread
       the standard load, and a sample can reach a rail              offset is near 1 mV at one sigma against 0.3 mV
R4     The zcm budget added its terms wrongly and came     medium    budget redone as the internal load in parallel      zcm bench, 71.5 to 76.3 kOhm
       out below 20 kOhm at ss_cold                                  with C3's term
R5     An NMOS Gm2 input has no headroom with the taps     medium    PMOS input pairs for Gm1 and the Gm2 preamplifier,  clip bench at ss_cold, 274 uA; the crossing runs
       at VSS at ss_cold                                             level shift toward AGND                             are not run yet
R6     The start-up settle exceeds 100 us at ss_cold       medium    integrating path with C3 near 3 MHz                 startup bench, 12.7 to 18.9 us
R7     The noise budget left out flicker noise             low       none yet: the stretch row reads 234 to 292          noise bench (stretch); open item noise_stretch
                                                                     nV/rtHz, dominated by Gm1's folding sources
R8     The clipped leg's integrator winds up and its       high      gate-drive clamps, three Vt from each rail, in      clip bench at every corner
       recovery makes the clip peak                                  every output leg
R9     A loop probe at STAGEP and STAGEN also opens the    high      the core brings out the Miller, Rf and Gm2-output   loop bench
       Miller loop, so the measured margin is that of                nets; the differential probe sits in series with
       the Miller loop and can pass falsely                          Rf and the common-mode probe at Gm2's outputs
R10    With a grounded leg the stage is no integrator,     high      PI zero moved from 500 to 52 kHz with the           loop bench, own rows pm_common_mode_grounded
       so the common-mode loop is a double integrator                proportional gain raised and the PI-node pole       (55.3 to 70.0 deg) and
       below the PI zero and is badly damped while                   moved up; at 500 kHz the bench read 6.5 deg         pm_common_mode_clipped (66.7 to 72.0 deg)
       clipping                                                      grounded and 11 deg clipped at tt
=====  ==================================================  ========  ==================================================  ==================================================

The review also found the gain budget with the 100 ohm source, the quiescent current, the differential loop, the Gm1 input range, the output swing and the class-AB levels sound. The gain bench reads 6.009 to 6.014 dB, iq 1.13 mA, and pm_differential 63.8 to 66.1 degrees.
