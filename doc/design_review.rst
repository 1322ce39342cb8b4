Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and with small linear models of the common-mode loop. A second review of the plan brought two more cases (R9 and R10), a review of the first circuit six more (R11 to R16), a review of the drawn core and the model the cases R17 to R22 and R28 on, and a review of the trim and companion receiver plan R23 to R27. The table keeps each finding, its fix, and the testbench or run that covers it today. Figures are from ``signoff run signoff/renflo.toml`` with renflo_core extracted from its layout (capacitance only) and the bias and output cells on the schematic, at the five locked corners, unless a line says otherwise.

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
     - clip bench at every corner, 131 to 164 uA; the model's 20 ms clip record (model_clip, 128 to 160 uA); planted fault gm2_tail, under which model_clip reads tens of milliamperes
   * - R3
     - The output common mode has no firm DC level: a Gm2 offset of 1 mV moves it by about 0.5 V with the standard load, and a sample can reach a rail
     - high
     - integrating path, cascoded folded preamplifier with a 600/8 pair and 300/20 folding sources (see R12)
     - own row offset_common_mode: -0.21 to +0.32 V over 30 samples
   * - R4
     - The zcm budget added its terms wrongly and came out below 20 kOhm at ss_cold
     - medium
     - budget redone as the internal load in parallel with C3's term
     - zcm bench, 42.4 to 43.5 kOhm; zcm_mismatch 26.3 to 66.3 kOhm
   * - R5
     - An NMOS Gm2 input has no headroom with the taps at VSS at ss_cold
     - medium
     - PMOS input pairs for Gm1 and the Gm2 preamplifier, level shift toward AGND
     - clip bench at ss_cold and ss_cold_high, 151 and 164 uA, and at the crossings of runs/crossings.toml (schematic), at most 155 uA
   * - R6
     - The start-up settle exceeds 100 us at ss_cold
     - medium
     - integrating path with C3 near 3 MHz
     - startup bench with IREF rising with the supply and own rows startup_vccd_late and startup_vccd_first, 55.1 to 75.8 us
   * - R7
     - The noise budget left out flicker noise
     - low
     - none yet: the stretch row reads 223 to 316 nV/rtHz, dominated by Gm1's folding sources
     - noise bench (stretch); open item noise_stretch
   * - R8
     - The clipped leg's integrator winds up and its recovery makes the clip peak
     - high
     - gate-drive clamps in every output leg, two Vt from each rail since the first clamps at three Vt wound up too far
     - clip bench at every corner; the Verilog-A model carries the clamps as exponentials measured on the output leg (model_clip, model_agreement)
   * - R9
     - A loop probe at STAGEP and STAGEN also opens the Miller loop, so the measured margin is that of the Miller loop and can pass falsely
     - high
     - the core brings out the Miller, Rf and Gm2-output nets; the differential probe sits in series with Rf and the common-mode probe at Gm2's outputs
     - loop bench
   * - R10
     - With a grounded leg the stage is no integrator, so the common-mode loop is a double integrator below the PI zero and is badly damped while clipping
     - high
     - PI zero moved from 500 kHz to the 40 to 70 kHz range with the proportional gain raised and the PI-node pole moved up; at 500 kHz the bench read 6.5 deg grounded and 11 deg clipped at tt. R20 found the cause at 5.5 V
     - loop_faulted bench, own rows pm_common_mode_grounded and pm_common_mode_clipped (R20)

   * - R11
     - The 14 sense-network resistor units set the clip spread (102 to 358 uA over 30 samples) and the Zcm spread, negative at DC on some samples
     - high
     - units of 5 x 380 um in interleaved arrays with dummies, a 1.8 pF speed-up across each stage-side upper leg, a 600/8 sense pair, and a 0.24% stage-side ratio bias that keeps the common-mode conductance positive
     - clip_current_mismatch 96.4 to 201 uA, zcm_mismatch 26.3 to 66.3 kOhm, own row zcm_real_10hz 28.4 to 284 kOhm, all over 30 samples at tt on the extracted core
   * - R12
     - The output common mode has no DC anchor with light loads
     - high
     - the R11 fixes, 300/20 folding sources and wider load resistors in the preamplifier; the trim comes after the specification
     - own row offset_common_mode, -0.21 to +0.32 V over 30 samples; ``make light-load`` writes runs/light_load.md; pending item light_load_common_mode
   * - R13
     - pm_common_mode, grounded and clipped margins missed at ss, 5.5 V, -40 C and ff, 4.5 V, 85 C
     - high
     - the two crossings are locked corners; Gm2's output pair at L = 1 um, 20 kOhm degeneration and Rz 21 kOhm for the PI-node pole of the drawn core; the loop bench split in two so each operating point converges
     - every row at five corners: pm_common_mode 92.4 to 114 deg, pm_differential 88.5 to 89.3 deg; the grounded and clipped rows are out of reach at some loads (R20)
   * - R14
     - The clip margin was thin before extraction (274 uA at ss_cold)
     - medium
     - Gm2's pull-down range raised (80 uA preamplifier tail, then 20 kOhm output degeneration); the worst figure on the extracted core leaves 45% of the limit
     - clip_current_core and clip_current on the extracted core, 131 to 164 uA
   * - R15
     - The feedback resistors alone exceed the noise stretch limit
     - low
     - none in this release; the stretch row gates nothing
     - noise stretch row, 223 to 316 nV/rtHz; pending item noise_stretch
   * - R16
     - An over-range input with a grounded leg folds the live leg back
     - high
     - Rg ground returns keep the summing nodes inside Gm1's input range; the clip current is met, the swing is not: three recorded attempts in the design notes
     - own rows clip_overrange_current, 212 to 264 uA, and clip_overrange_swing, 2.18 to 3.00 V against 3.9 V (out of reach, listed in signoff/pending)
   * - R17
     - OUT- held at AGND with a 1.6 V peak input: OUT+ clips at both rails, and at ss_cold the common-mode current stood near 1 mA for the whole top clip
     - high
     - the sense nodes had left the PMOS sense pair's range, and the old overflow device steered the starved tail the wrong way. A current switch gated 0.4 V above AGND now hands the tail to an NMOS pair whose mirrors feed the opposite folding nodes. Gm2's 20 uA rest current then covers Gm1's 10 uA I1max with room, so its output stage was left as it is
     - own row clip_agnd_current at every corner, 88.7 to 138 uA
   * - R18
     - At 8 dB over full scale (2.5 V peak, OUT- at VSS) the clip figure reached 316 uA at ss_cold_high
     - medium
     - the fixes of R17 and R20; recorded, not gated
     - ``make records`` (runs/records.md), clip at 2.5 V peak at every corner: 250 to 307 uA, still over 300 uA at ss_cold_high
   * - R19
     - The model's THD at full scale was 18 and 24 dB better than the transistors' at ss_cold and ss_cold_high, and the datasheet's THD plot was drawn from it
     - high
     - the model now carries what sets the transistors' THD, each measured by block simulation: the output legs' lead branches and gate-drain capacitances as stage-to-gate networks (which set the loop gain across the audio band), Gm1's transconductance against its input common mode (H2 from the single-ended source), and the output leg's current and the gate clamps' subthreshold current near rest (H3). The THD plots draw the model only where its THD agreement is met
     - own rows model_thd_agreement (0 to 0.63 dB), model_thd_agreement_over (0.07 to 0.26 dB) and model_thd_agreement_20k (0.03 to 0.98 dB), model against the extracted core at every corner, limit 3 dB; planted fault model_common_mode_reference, which fails model_thd_agreement; the mechanism study ``make thd-mechanisms`` (schematic) and the transistor records ``make thd-level``, which the model follows within 0.4 dB at -20 and -6 dB and at 5 and 10 kHz
   * - R20
     - The grounded and clipped margins fall with the supply and with a light load on the live leg (34.5 deg grounded at ss_cold_high; 12.5 deg clipped with 100 kOhm)
     - high
     - at 5.5 V and -40 C impact ionization in the floating class-AB PMOS made a grounded leg's gate node a negative conductance, an open-loop pole near 160 kHz. That PMOS now sits in a well on its source, the gate clamps sit two Vt from the rail, and R-C lead branches into the gates (R28) add phase near 100 kHz. The clipped loop's gain still follows the live leg's load current, so the light and heavy loads stay short of 55 deg: out of reach, with the attempts in runs/attempts/
     - own rows pm_common_mode_grounded (32.3 to 139 deg) and pm_common_mode_clipped (35.3 to 91.9 deg) at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm, listed in signoff/pending; with 20 kOhm both hold 58.9 deg or more at every corner
   * - R21
     - With 1 MOhm || 100 pF per leg the output common mode of 10 samples at tt spread from -2.22 to +0.87 V, and where a leg reached a rail the differential error reached 1147 mV; the companion receiver is such a load
     - high
     - the common-mode trim: a 6-bit DAC into the sense preamplifier's folding nodes, a comparator on the pin-side sense node, a switched search load and a successive-approximation controller in SystemVerilog. Untrimmed the 30 samples read -1.93 to +1.41 V with 1 MOhm per leg; trimmed at 27 C they read -389 to +94 mV at -40 C, -210 to -11 mV at 27 C and -212 to +41 mV at 85 C
     - own rows trim_common_mode_light (at most 0.5 V) and trim_common_mode_standard (at most 0.1 V, 22.4 mV worst) on the trim search bench, 30 samples at tt, transistors with the controller in Icarus; planted fault trim_dac_sign, which fails trim_common_mode_light
   * - R22
     - tools/setup.sh installed matplotlib with pip, which a Debian-managed python3 refuses
     - low
     - set-up installs make, patch, python3-numpy and python3-matplotlib with apt, and the Makefile runs its tools on /usr/bin/python3
     - .ci/run on a clean clone with an empty HOME and a bare PATH
   * - R23
     - The common-mode loop makes the outputs look like about 2 nF to AGND (about 4 nF on the drawn core), so with 1 MOhm per leg a 128 us trial settles only 38% and a sample whose null lies between codes returns the untrimmed code
     - high
     - a search load of about 20 kOhm per leg to AGND, switched in only while TRIM_EN is high (18.3 to 22.5 kOhm over the corners, 5 to 108 pA off); 256 clocks a trial at 1 MHz and 512 for the MSB trial, when the load switches on. The controller's bench model carries the time constant with and without the load
     - trim search bench (30 samples, 100 pF per leg); own rows trim_load_resistance, trim_load_leakage_vss and trim_load_leakage_vdd at every corner; the search with 10 m of cable at 1 MHz and 500 kHz, ``make trim-records`` (runs/trim_search.md)
   * - R24
     - The receiver's input range left out the driver's common mode, the ground difference and the trim residual
     - high
     - none yet: the companion receiver comes after the trim; the trim's residual with the standard load is 22.4 mV at most
     - not built yet: the receiver's rows stand in signoff/pending
   * - R25
     - Complementary input pairs in the receiver put an offset step inside the signal
     - high
     - none yet: the companion receiver comes after the trim
     - not built yet: the receiver's rows stand in signoff/pending
   * - R26
     - In offset binary all inputs low is full-scale trim, so with the 1.8 V logic unpowered the driver would run at -32 steps and every bench with the trim pins low would too
     - medium
     - two's complement, so all inputs low is code 0; reset gives code 0 and never starts a search; each level-up shifter's output stays low with VCCD absent (0.02 to 0.05 V) and after VCCD falls away
     - own rows startup_vccd_late and startup_vccd_first (VCCD 1 ms after and 1 ms before VDD), level_up_vccd_absent and level_up_vccd_lost at every corner; locked row trim_reset; every other bench runs with the trim pins low and keeps its figures
   * - R27
     - DAC units from a fixed bias follow 1 / gm of the sense pair over temperature while the offset they cancel does not, leaving 0.53 to 0.76 V with 1 MOhm on a 0.6 mV sample at -40 C
     - medium
     - the DAC's unit comes from a replica of the sense pair (15/8 against 600/8) at the pair's current density, with 2 % of AGND between its gates, so the trim is a voltage at the preamplifier's input; its step reads 34.1 to 42.7 uV over the corners
     - trim_common_mode_light reads each sample at -40, 27 and 85 C with the code found at 27 C; runs/trim_search.md lists the five samples with the largest codes at -40 and 85 C; own rows trim_dac_step and trim_dac_monotonic at every corner
   * - R28
     - With 1 nF per leg the margins fell to 47.7 deg differential and 47.3 deg common mode
     - high
     - each output leg has an R-C branch from its stage into each gate (8 pF and 280 kOhm into GP, 1.5 pF and 40 kOhm into GN), which adds Miller capacitance below its zero and phase above it
     - own rows pm_differential_cable (64.1 to 69.7 deg) and pm_common_mode_cable (61.7 to 71.5 deg) with 20 kOhm || 1 nF per leg; at 10 nF ``make records`` reads 71.3 to 79.5 and 52.8 to 56.4 deg
   * - R29
     - OUT+ shorted to VDD drew 24 to 38 mA: the sense pair starved and the overflow device pulled the legs down
     - high
     - as R17
     - own row clip_vdd_current at every corner, 107 to 124 uA; a short between the legs draws 8.5 to 17.8 mA (``make records``)
   * - R31
     - ``make function`` failed as the first command in a fresh clone, because the drawn core had not been built
     - medium
     - every target that runs a bench builds the layout first, and the model benches build the model
     - ``make function`` in a fresh clone
   * - R33
     - The startup testbench forced 10 uA into IREF at 0 V of VDD, so the bias ran before the supply
     - medium
     - IREF rises from zero with the supply
     - the three startup rows (R6)

The review also found the gain budget with the 100 ohm source, the quiescent current, the differential loop, the Gm1 input range, the output swing and the class-AB levels sound. The gain bench reads 6.006 to 6.013 dB and iq 1.23 mA on the extracted core.
