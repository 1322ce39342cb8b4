Renflo datasheet
================

Renflo is a balanced, floating line-output driver for 5 V sensor chips on SKY130, built from the g5v0d10v5 devices. It takes a single-ended signal around AGND and drives OUTP and OUTN differentially with a gain of 2. Like a line transformer, it forces the two output currents to be equal and opposite, so the output common mode follows the loads' return, which is AGND in normal use. A receiver that grounds one leg sees no current spike when the other leg clips.

Two loops share one pair of Miller integrators. The differential loop (Gm1 with Rin and Rf) sets Vod = 2 Vemf. The common-mode loop (Gm2) senses the summed drop across the two 50 ohm build-out resistors and integrates it to zero. The technique follows G. K. Hebert, "An Improved Balanced, Floating Output Driver IC", sections 3.1 and 3.2.

Block diagram
-------------

::

                    Rf (40k)                                 build-out
             +-------/\/\/-------------------------+          50 ohm
             |                                     |
    EMF-100R-+-Rin-+--[ Gm1 folded cascode ]--GPP/GNP--[ class-AB leg P ]--STAGEP--/\/\--OUTP
    INP            |    PMOS pair, Miller 2x2 pF         clamps, floating AB      |          |
    INN ----Rin----+                          GPN/GNN--[ class-AB leg N ]--STAGEN--/\/\--OUTN
                         ^ ICMP   ^ ICMN                                    |   |     |    |
                         |        |                                         |   +--+--+----+
                         +--------+--[ Gm2: PI node + PMOS output pair ]<---+ level shift, alpha 3/4
                                      sense preamplifier <-- stage taps - pin taps (C3 on pin side)
                                            ^ TRIMA/TRIMB                          | SENSE
    1.8 V logic (VCCD)          5 V (VDD)   |                                      v
    TRIM[5:0] --[ level up x6 ]--[ trim DAC, replica of the sense pair ]   [ comparator ]--[ level down ]-- CMP
    TRIM_CLK ---[ level up ]--------------------------------------------------> clock ^ enable
    TRIM_EN ----[ level up ]--+-----------------------------------------------------+
                              +--[ search load, 20 kOhm from OUTP and OUTN to AGND ]

The bias cell (renflo_bias) derives every bias from the current into IREF. The matched core (renflo_core) holds Gm1, Gm2 and the feedback resistors, and is the only drawn cell in this release. Each output leg (renflo_output) is a class-AB stage with gate-drive clamps, R-C lead branches from its stage into both gates for cable loads, and its 50 ohm build-out resistor. Gm2's sense preamplifier has a PMOS pair and an NMOS pair behind a current switch, so the common-mode loop keeps its hold with either pin at either rail. The common-mode trim (below) adds a DAC into the preamplifier's folding nodes, a clocked comparator on the pin-side sense node, a switched search load and the level shifters to the 1.8 V logic, all on the schematic in this release; its successive-approximation controller (rtl/renflo_trim.sv) is 1.8 V standard-cell logic beside the driver.

Pins
----

The top cell is ``renflo``. The levels are those of the testbenches.

=========  ============  ==============================================================================
Pin        Direction     Function and level
=========  ============  ==============================================================================
VDD        supply        Positive supply, 4.5 to 5.5 V
VSS        supply        Ground, 0 V
AGND       input         Analog reference at half the supply (the testbenches drive it from VDD/2
                         through 10 ohm, with 1 uF to VSS). The loads return to it.
IREF       input         Bias current, 10 uA into the pin
INP        input         Signal input, 1 V peak about AGND at full scale, from a 100 ohm source
INN        input         Return of the source, tied to AGND in every testbench
OUTP       output        Positive output, 1 V peak about AGND at full scale, through 50 ohm
OUTN       output        Negative output, in antiphase with OUTP, through 50 ohm
VCCD       supply        1.8 V logic supply of the trim, 1.62 to 1.98 V
TRIM5..0   input         Trim code in two's complement, TRIM5 the sign; all low is no trim. 1.8 V
                         levels; the DAC sees every bit low whenever VCCD is absent
TRIM_EN    input         1.8 V; high switches the comparator and the search load on
TRIM_CLK   input         1.8 V; the comparator decides on each rising edge and holds while it is high
CMP        output        1.8 V; high when the output common mode is above AGND
=========  ============  ==============================================================================

At full scale the differential output is 2 V peak (4 Vpp). With no signal both outputs sit at AGND, within the common-mode window given below.

Operating conditions
--------------------

==============================  ====================================================
Condition                       Range
==============================  ====================================================
Supply VDD                      4.5 to 5.5 V
Logic supply VCCD               1.62 to 1.98 V, in either order with VDD
Temperature                     -40 to 85 C
Reference current into IREF     10 uA
Standard load                   20 kOhm || 100 pF from each output to AGND
Source                          100 ohm, figures referred to its EMF
==============================  ====================================================

Every row is judged at the specification's five corners. The two crossings join supply and temperature the other way round from ss_cold and ff_hot, because the schematic first missed a margin there.

=============  =========  ==========  ============  ==================
Corner         Process    VDD (V)     Temperature   Resistors and MIM
=============  =========  ==========  ============  ==================
tt             tt         5.0         27 C          typical
ss_cold        ss         4.5         -40 C         high
ff_hot         ff         5.5         85 C          low
ss_cold_high   ss         5.5         -40 C         high
ff_hot_low     ff         4.5         85 C          low
=============  =========  ==========  ============  ==================

Performance
-----------

The table below is generated from the figures of ``signoff run signoff/renflo.toml``. In that run renflo_core is the netlist that Magic extracts from the drawn core (capacitance only), while renflo_bias and renflo_output are schematic with estimated wire loads. We call that mix the extracted core. The run's own table labels every row "schematic", so the generator takes the netlist label from its command line instead.

For each row the table gives the worst figure over the five corners, or over the 30 samples of the mismatch run at tt for a row with samples. The worst figure is the one nearest to its limit or furthest past it. A row with a lower and an upper limit shows the figure with the least margin. The rows from clip_agnd_current on are the project's own, beyond the specification's.

.. include:: datasheet_rows.rst

============================  ===========================================================================
Row                           Measurement
============================  ===========================================================================
function                      Largest abs(Vod - 2 Vemf) over the last cycle of a full-scale 1 kHz sine
clip_current                  Peak abs(I(OUTP) + I(OUTN)) with OUTN grounded and OUTP clipping at ground
                              each cycle, full-scale 1 kHz input
gain                          Differential gain at 1 kHz from the source EMF
offset                        Differential output offset, untrimmed
zcm                           Common-mode output impedance at 1 kHz, both legs driven together
pm_differential               Phase margin of the differential loop, standard load
pm_common_mode                Phase margin of the common-mode loop, standard load
startup                       Time from the supply reaching 90% of its ramp until Vod stays within 10 mV
                              and the output common mode within 0.5 V of AGND, with IREF rising with the
                              supply. Both outputs first rise to VDD together.
thd                           THD at 1 kHz, 4 Vpp differential, standard load
iq                            Quiescent supply current, tt at 5.0 V
noise                         Differential output noise at 1 kHz from .noise (stretch row, gates nothing)
clip_agnd_current             As clip_current, with OUTN held at AGND and a 1.6 V peak input, so OUTP clips
                              at both rails
clip_vdd_current              Peak abs(I(OUTP) + I(OUTN)) with OUTP shorted to VDD, full-scale input
pm_differential_cable         As pm_differential, with 20 kOhm || 1 nF per leg (10 m of cable)
pm_common_mode_cable          As pm_common_mode, with 20 kOhm || 1 nF per leg
pm_common_mode_grounded       Common-mode margin with OUTN at VSS and OUTP 1 V above it, OUTP's load
                              5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm
pm_common_mode_clipped        Common-mode margin with OUTN at VSS and OUTP clipped at VSS by the input,
                              the same four loads
offset_common_mode            Output common mode from AGND with the input at AGND, standard load
zcm_real_10hz                 Real part of the common-mode output impedance at 10 Hz
clip_overrange_current        As clip_current, with a 2 V peak input (6 dB over full scale)
clip_overrange_swing          Peak of OUTP with OUTN grounded and a 2 V peak input
model_thd_agreement           Distance between the model's THD and the transistors', 1 kHz at full scale,
                              each raised to -110 dB first; _over at 3 dB over full scale, _20k at 20 kHz
trim_logic                    Failures of the controller's self-checking bench in Icarus, around a model of the driver
trim_reset                    Unknown controller outputs after reset in Icarus
trim_flow_violations          Violations of the controller routed by the stock flow (DRC, antenna, unrouted)
trim_setup_slack              Worst setup slack of the routed controller, slow and fast corners, 100 ns clock
trim_hold_slack               Worst hold slack of the same
startup_vccd_late             As startup, with VCCD 1 ms after VDD and the trim pins low
startup_vccd_first            As startup, with VCCD 1 ms before VDD
trim_dac_monotonic            Smallest of the DAC's 63 steps, in mean steps
trim_dac_step                 Mean DAC step at the sense preamplifier's input
trim_dac_current              Largest supply current of the DAC over its codes
trim_dac_idle_current         Supply current of the DAC at code 0
trim_comp_cap                 Capacitance the comparator adds to the pin-side sense node, enabled or disabled
trim_comp_decisions           Wrong comparator decisions at 1 mV to 0.4 V beside its offset
trim_comp_current             Comparator supply current, enabled and clocked
trim_comp_disabled_current    Comparator supply current, disabled
level_up_vccd_absent          Level-up output with VDD up and VCCD absent
level_up_vccd_lost            Level-up output driven high, after VCCD falls away
level_down_delay              Delay of the comparator's level-down shifter into a 1.8 V input
trim_load_leakage_vss         Search load off: leakage at a pin held at 0 V
trim_load_leakage_vdd         Search load off: leakage at a pin held at VDD
trim_load_resistance          Search load on, per leg to AGND
trim_common_mode_light        Trimmed abs(Vcm - AGND) with 1 MOhm || 100 pF per leg, worst of -40, 27 and 85 C,
                              code found at 27 C, 30 mismatch samples at tt (signoff/renflo_trim.toml)
trim_common_mode_standard     The same with the standard load, code found with 1 MOhm || 100 pF
============================  ===========================================================================

A row with the suffix _typical or _mismatch repeats a measurement at the typical corner only or over the mismatch run.

Distortion
----------

With the standard load ``make thd-level`` reads these on the extracted core (runs/thd_level.md, signoff run runs/thd_level.toml, 2026-12-25):

=============================  ==========  ==========  ==========  ============  ==========
THD of Vod                     tt          ss_cold     ff_hot      ss_cold_high  ff_hot_low
=============================  ==========  ==========  ==========  ============  ==========
1 kHz, -20 dB of full scale    -130.6 dB   -120.2 dB   -130.6 dB   -119.5 dB     -126.9 dB
1 kHz, -6 dB                   -116.6 dB   -106.2 dB   -116.4 dB   -105.5 dB     -112.8 dB
1 kHz, full scale              -110.3 dB   -100.2 dB   -109.5 dB   -99.5 dB      -106.2 dB
1 kHz, +3 dB                   -106.8 dB   -97.1 dB    -105.3 dB   -96.4 dB      -102.0 dB
5 kHz, full scale              -96.6 dB    -86.3 dB    -96.6 dB    -85.6 dB      -92.9 dB
10 kHz, full scale             -90.6 dB    -80.4 dB    -90.8 dB    -79.7 dB      -87.1 dB
20 kHz, full scale             -80.4 dB    -74.2 dB    -82.1 dB    -73.8 dB      -79.7 dB
=============================  ==========  ==========  ==========  ============  ==========

H2 dominates. The single-ended source swings both summing nodes in common mode, and Gm1's input pair, whose well is at VDD, changes its transconductance with it. The H2 this leaves grows with the error voltage at the pair's input, so it rises with level and with frequency as the loop gain falls, by about 20 dB per decade. The slow corners are worst because there the pair's transconductance moves most with its common mode. A balanced source (half the EMF into each input) takes 80 to 99.8 % of the harmonic power out at full scale. H3 comes from the output legs and, at the fast corners, from the gate-drive clamps. The kit's resistors and MIM capacitors are linear in ngspice, so their voltage coefficients on silicon add to these figures by an amount the simulation can't show.

Output common mode with lighter loads
-------------------------------------

The common-mode loop holds the output common mode near AGND, and the load to AGND gives it its DC anchor. With the standard load, the row offset_common_mode reads -0.21 to +0.32 V over the 30 samples (``signoff run signoff/renflo.toml``, extracted core). ``make light-load`` repeats the measurement with lighter loads per leg, on the schematic at tt with the same 30 samples:

===================  ========================  ============
Load per leg         Output common mode        Within 0.5 V
===================  ========================  ============
20 kOhm || 100 pF    -0.282 to +0.192 V        yes
50 kOhm || 100 pF    -0.618 to +0.813 V        no
200 kOhm || 100 pF   -1.53 to +2.49 V          no
1 MOhm || 100 pF     -2.50 to +2.50 V          no
===================  ========================  ============

Untrimmed, the output common mode stays within 0.5 V of AGND over the 30 samples only down to 20 kOhm per leg, and with 200 kOhm a sample reaches a rail. A die beyond those samples can sit outside the window with the standard load too. The sense preamplifier's NMOS pair then holds it there, with less common-mode margin, until it is trimmed. The common-mode trim below anchors the output common mode with lighter loads.

Common-mode trim
----------------

The common-mode loop holds the sense preamplifier's input at the preamplifier's own offset, about 0.25 mV at one sigma. At the outputs that is a common-mode current of about 13 uA, and the output common mode sits at that current times the load to AGND. The trim cancels the current once. A 6-bit DAC adds a differential current into the preamplifier's folding nodes, which is an offset of opposite sign at its input. A successive-approximation search sets the code. It clocks a comparator that reads the pin-side sense node against AGND, which gives the sign of the output common mode. With no common-mode current the output common mode sits at AGND whatever the load, so a code found with one load holds with any load that returns to AGND.

The controller (rtl/renflo_trim.sv, sky130_fd_sc_hd at 1.8 V) sits beside the driver and drives TRIM5..0, TRIM_EN and TRIM_CLK. It reads CMP. Its own ports are clk, rst_n, start, load, code_in[5:0] and cmp in, and code[5:0], busy and done out. Reset gives code 0 (no trim) and never starts a search. A rising edge of start runs a search. load writes code_in, so a code found at test can be stored and restored at power-up. busy and done say when the code is valid.

=====================================  ===========  ==========  =========  ==========================================
Phase                                  Clocks       At 1 MHz    TRIM_EN    TRIM_CLK
=====================================  ===========  ==========  =========  ==========================================
Reset release (synchroniser)           2            2 us        low        low
Rising edge of start seen              1            1 us        low        low
MSB trial, code 0 (load and            512          512 us      high       high for the trial's last 4 clocks
comparator switch on with it)
Trials of bits 4 to 0                  5 x 256      1280 us     high       high for each trial's last 4 clocks
Search, start seen to done             1792         1.792 ms    low after  low
load written, settling to done         512          512 us      high       low
=====================================  ===========  ==========  =========  ==========================================

Each trial holds its code until the output common mode has settled. The loop makes the outputs look like about 4 nF to AGND, so with 1 MOhm per leg the time constant would be hundreds of microseconds. The search load, about 20 kOhm per leg to AGND while TRIM_EN is high, brings it to tens of microseconds. The comparator decides on the rising edge of TRIM_CLK, 4 clocks before the trial ends, and the controller keeps or clears the bit at the trial's last edge. A written code settles for 512 clocks with the search load on before done rises (see Limits of use).

Power-up order is free. With VCCD absent every level-up shifter gives a low output, and all inputs low is code 0, so the driver runs untrimmed. The startup rows startup_vccd_late and startup_vccd_first run the startup bench with VCCD 1 ms after and 1 ms before VDD. Every other testbench ties the trim pins low.

The trim's blocks are on the schematic in this release, with estimated wire loads. Their benches in ``signoff run signoff/renflo.toml`` (2026-12-25) read, over the five corners:

=====================  =======================================================================================
Block                  Figures over the five corners
=====================  =======================================================================================
renflo_trim_dac        Binary sinks mirrored from a unit that a replica of the sense pair sets, at the pair's
                       current density and with 2 % of AGND between its gates, so the step at the
                       preamplifier's input follows the pair's gm over temperature. Step 34.1 to 42.7 uV at the
                       preamplifier's input (budget 37.5 uV), full scale +1.05 to +1.33 mV and -1.10 to
                       -1.36 mV, smallest step 0.72 of the mean, 4.7 uA at most, 3.3 nA at code 0
renflo_trim_comp       PMOS preamplifier, each device on its own source behind 1 MOhm, and a StrongARM latch.
                       40 to 67 fF on the sense node enabled, 1.4 to 1.6 fF disabled. 2.3 to 3.2 uA enabled,
                       1.8 to 2.7 nA disabled. Decides 1 mV right in 4.1 to 6.0 ns. Offset -1.87 to +2.93 mV
                       over 30 mismatch samples at tt, sigma 1.41 mV (``signoff sim signoff/renflo.toml trim_comp --corner tt --samples 30``, outside CI)
renflo_trim_load       18.3 to 22.5 kOhm per leg on. Off: 5 to 108 pA at a pin held at 0 V or VDD, 66 to 77 fF
renflo_level_up        20 to 186 nA each. Output 0.02 to 0.05 V with VCCD absent. 3.9 to 5.4 ns
renflo_level_down      0.2 nA at most, 1.4 to 2.4 ns
=====================  =======================================================================================

The trim search bench (trim_search) runs the whole driver with these blocks and the extracted core in ngspice. The controller runs in Icarus through ngspice's d_cosim, fed through bridges with 200 ohm source resistance and clocked at 1 MHz. It searches at 27 C with 1 MOhm || 100 pF per leg, loads the code it found, and reads the output common mode at -40, 27 and 85 C, first with 1 MOhm || 100 pF per leg and then with the standard load. Over the 30 mismatch samples at tt (``signoff run signoff/renflo_trim.toml``, 2026-12-25; each sample in runs/trim_search.md):

=====================  ===================  ===================  ===================
Vcm - AGND             -40 C                27 C                 85 C
=====================  ===================  ===================  ===================
1 MOhm || 100 pF       -389 to +94 mV       -210 to -11 mV       -212 to +41 mV
Standard load          -22.4 to +15.1 mV    -17.3 to -2.0 mV     -15.9 to +6.5 mV
=====================  ===================  ===================  ===================

The search and its two rows have a configuration of their own, signoff/renflo_trim.toml, at the specification's typical corner; its table is generated like the one above:

.. include:: datasheet_trim_rows.rst

Untrimmed, the same samples read -1.93 to +1.41 V with 1 MOhm per leg. The codes found run from -21 to +13, and every search took 1792.5 us. The residual with 1 MOhm is mostly the DAC's resolution: half a step, 1 uA of common-mode current, times the driver's own load of 35 to 154 kOhm. With 10 m of cable (1 nF per leg) the search finds the same code in every sample, at 1 MHz and at 500 kHz (3585 us a search), and 1 MOhm || 1 nF per leg reads -383 to +93 mV at -40 C (``make trim-records``: runs/trim_search.md from ``signoff run runs/trim_search.toml``, 2026-12-25). That record also lists the five samples with the largest codes at -40 and 85 C.

The stock OpenROAD flow for sky130hd (``flow/trim_flow.py``, trim_flow bench of ``signoff run signoff/renflo.toml``, 2026-12-25) routes the controller with no violation in 164 cells and 1688 um2. Against a 100 ns clock with a 5 % derate the setup slack is 76.69 ns at the slow corner and 78.88 ns at the fast one, and the hold slack 0.299 ns and 0.121 ns.

Supply, cable and faults at the pins
------------------------------------

``make records`` runs these on the extracted core at the five corners (runs/records.md, 2026-12-25). They are recorded and gate nothing.

==================================================================  =================  ==============
Figure                                                              Over the corners   Worst corner
==================================================================  =================  ==============
Differential rejection of VDD at 1 kHz (input at AGND, clean AGND)  89.7 to 103.1 dB   ff_hot
Differential rejection of VDD at 100 kHz                            59.3 to 62.4 dB    ff_hot_low
Output common mode against VDD at 1 kHz                             -37.3 to -20.4 dB  ff_hot
Current in a short from OUTP to OUTN, full-scale input              8.5 to 17.8 mA     ss_cold_high
Common-mode current during that short                               4.2 to 17.8 uA     ff_hot
Clip current with OUTN at VSS, 2.5 V peak (8 dB over full scale)    250 to 307 uA      ss_cold_high
Differential margin with 20 kOhm || 10 nF per leg                   71.3 to 79.5 deg   ff_hot_low
Common-mode margin with 20 kOhm || 10 nF per leg                    52.8 to 56.4 deg   ss_cold
==================================================================  =================  ==============

The output common mode follows the supply at a loss of 20 dB or more, so a receiver with good common-mode rejection sees little of the supply. The driver stays stable with 100 m of cable (10 nF per leg), with less margin than with 10 m.

Layout
------

Only renflo_core is drawn. It is 730.8 x 617.3 um (0.451 mm2) and passes DRC in KLayout and Magic and LVS in netgen (``signoff run signoff/renflo_core.toml``). The input pairs, the folding sources and Gm2's pairs are common-centroid groups, the feedback and sense resistors are interleaved unit arrays with dummies, and the four Miller capacitors form one common-centroid row. The 104 pF PI capacitor takes most of the area. Every port is labelled on metal 3 in the top cell.

.. figure:: renflo_core_layout.png
   :width: 60%

   renflo_core as drawn (``make layout-plot``).

Curves
------

.. figure:: plots/loop_gain.png

   Differential and standard-load common-mode loop gain at the five corners, from the loop testbench on the extracted core. The run that made the curves is named under the plot.

.. figure:: plots/common_mode_mismatch.png

   Output common mode from AGND with the input at AGND, for each of the 30 mismatch samples at tt. The left column is the standard load on the extracted core (``signoff run signoff/renflo.toml``), and the others are lighter loads on the schematic (``make light-load``). The shaded band is the 0.5 V window.

.. figure:: plots/thd_level.png

   THD at 1 kHz against the input level, from -40 to +3 dB of full scale, into the standard load. A corner is drawn from the model where its row model_thd_agreement is met, and from the transistor runs at -20, -6, 0 and +3 dB otherwise. The runs are named under the plot.

.. figure:: plots/thd_frequency.png

   THD at full scale against frequency, from 20 Hz to 20 kHz, into the standard load. A corner is drawn from the model where model_thd_agreement and model_thd_agreement_20k are met, and from the transistor runs at 1, 5, 10 and 20 kHz otherwise.

.. figure:: plots/clip_waveform.png

   Common-mode current abs(I(OUTP) + I(OUTN)) with OUTN grounded and OUTP clipping, from 1 to 3 ms at tt, transistors against the model. The dashed line is the 300 uA limit.

Model
-----

``model/renflo.va`` is a behavioural model of the driver with the ports of ``renflo``, compiled by OpenVAF (``make model``) and loaded in ngspice through its OSDI interface. It carries the same blocks as the transistors:

* the feedback network (Rin, Rf and the ground returns) and the summing-node capacitance,
* Gm1 as a tanh-limited pair with its I1max into two folding nodes, whose cascodes can run out of current,
* Gm1's transconductance against its input common mode, which sets H2 with the single-ended source,
* per leg a gate-drive node with the NMOS-side Miller capacitor and gate load, and the PMOS-side ones carried as far as the PMOS gate follows it,
* the output legs' R-C lead branches and the output devices' gate-drain capacitances from each stage into its gates, which set the loop gain across the audio band,
* gate-drive clamps and any well current of the floating PMOS into the gate node (none since that PMOS sits in a well on its source), and output devices with EKV laws, a drain-voltage shift and their own triode conductance, so a clipped leg and a grounded leg both reach their real states,
* the leg's current and the clamps' subthreshold current within about 50 mV of rest, as faded polynomial terms beside the laws above, which set H3,
* the build-out, the two level shifts with the speed-up capacitors and C3,
* Gm2 as a sense preamplifier with its own current limits into the PI node (output resistance, Rz, Ci and the node capacitance), and an output transconductor that saturates.

A grounded leg is no integrator in the model either, because its stage node is held by the build-out, and the clip-entry pulse comes from the PI node's slew, not from a fitted peak.

Every parameter is measured by ``model/extract.py`` at the corner being judged, from block simulations of the netlists that the sign-off run simulates (renflo_core extracted from its layout). The blocks are the whole driver at rest, the feedback and sense networks (operating points and AC), Gm1 with its gate nodes held (a 300 us ramp of the differential input and two of the common mode), Gm2 with its PI node held (preamplifier, output transconductor, PI swing and the PI network's admittance) and one output leg (device currents, clamps, triode, capacitances, the stage-to-gate admittance from 1 kHz to 10 MHz, and fine ramps about rest at seven stage levels). No parameter is fitted to a clip or THD figure. The model runs the clip and THD testbenches unchanged, with Gear integration.

The model_agreement bench of ``signoff run signoff/renflo.toml`` (2026-12-25) runs the clip testbench over 1 to 3 ms on the model and on the extracted core at each corner:

=============  =============  ===================  ============================
Corner         Model (uA)     Transistors (uA)     Error, share of allowance
=============  =============  ===================  ============================
tt             137.3          140.8                11.8 %
ss_cold        146.5          150.7                13.9 %
ff_hot         136.3          139.6                11.1 %
ss_cold_high   159.5          164.2                14.3 %
ff_hot_low     128.3          131.3                10.0 %
=============  =============  ===================  ============================

The allowance is the larger of 20 % of the transistor figure and 30 uA, and the model meets it at every corner.

The model_thd bench of the same run runs the THD testbench on the model and on the extracted core at full scale and at 3 dB over it at 1 kHz, and at full scale at 20 kHz:

=============  ===================  ===================  ===================
Corner         1 kHz, full scale    1 kHz, +3 dB         20 kHz, full scale
               model / transistors  model / transistors  model / transistors
=============  ===================  ===================  ===================
tt             -110.2 / -110.3 dB   -107.1 / -106.8 dB   -79.5 / -80.4 dB
ss_cold        -100.3 / -100.2 dB   -97.3 / -97.1 dB     -74.2 / -74.2 dB
ff_hot         -109.0 / -109.5 dB   -105.3 / -105.3 dB   -81.5 / -82.1 dB
ss_cold_high   -99.5 / -99.5 dB     -96.5 / -96.4 dB     -73.7 / -73.8 dB
ff_hot_low     -105.6 / -106.2 dB   -102.2 / -102.0 dB   -79.4 / -79.7 dB
=============  ===================  ===================  ===================

The rows model_thd_agreement, model_thd_agreement_over and model_thd_agreement_20k hold the distance to 3 dB, each side raised to -110 dB first, 40 dB inside the specification's limit. The worst distance is 0.98 dB (20 kHz at tt).

The model's long records are made by ``make model-records`` (``model/records.md``). Over 20 ms with OUTN at VSS the model peaks at 128.3 to 159.6 uA over the corners, and with OUTN at AGND at 19.4 to 24.1 uA, both within 300 uA. Its THD against level and frequency is plotted above. At -20 and -6 dB of full scale and at 5 and 10 kHz it agrees with the transistor runs of ``make thd-level`` within 0.4 dB. We use the model for clipping, common-mode current and distortion, and take noise, margins and start-up from the transistor rows.

Limits of use
-------------

The items below stand open in this release. Their figures are from ``signoff run signoff/renflo.toml`` on the extracted core unless a line says otherwise.

Noise
   The differential output noise at 1 kHz reads 223 to 316 nV/rtHz over the corners against the stretch goal of 60 nV/rtHz. Flicker noise of Gm1's folding sources dominates, and the feedback resistors alone exceed the goal. The stretch row gates nothing.

Light loads
   Untrimmed, the output common mode stays within 0.5 V of AGND over the 30 samples only with 20 kOhm or less per leg (schematic, ``make light-load``). A die beyond those samples can sit outside the window with the standard load too, held by the sense preamplifier's NMOS pair with less common-mode margin, until it is trimmed. Trimmed at 27 C, 1 MOhm || 100 pF per leg reads -389 to +94 mV at -40 C over the 30 samples, within the 0.5 V goal but with little room (trim_search bench). A search with a leg grounded or a load that doesn't return to AGND finds a wrong code: store the code found at test and load it at power-up.

Writing the trim code
   With 1 MOhm per leg the driver can hold a second operating point with the sense preamplifier's NMOS pair in charge. When a code was written with nothing after it, one sample of 30 stayed at +1.12 V. The controller therefore runs 512 clocks with the search load on after each write, and the driver then settles to the code's common mode in every sample. Logic that drives TRIM5..0 directly should do the same: TRIM_EN high for 0.5 ms after a code changes, TRIM_CLK low.

Trim blocks
   The trim's DAC, comparator, search load and level shifters are on the schematic with estimated wire loads and are not drawn yet.

Grounded leg with a light or heavy live load
   With a receiver that grounds OUTN, the common-mode loop holds 56 deg or more with 5 kOhm and 20 kOhm on OUTP at every corner. With OUTP clipped its gain follows OUTP's load current, and the margin reads 35.3 to 38.9 deg with 1 MOhm at tt and the cold corners, and 50.0 to 52.1 deg with 100 kOhm at tt and the ff corners. With OUTP 1 V above VSS it reads 32.3 deg with 100 kOhm at ss_cold_high. The project's own limit is 55 deg. The clip current with OUTN grounded stays within its limit (131 to 164 uA with the standard load).

Loads not returned to AGND
   The output common mode follows the loads' return. With OUTN grounded at VSS, OUTP swings only into a load returned to AGND, and it falls short of its full-scale peak there, more so with light loads. A load returned to VSS, as an unbalanced receiver grounded at the chip's ground has it, holds OUTP near VSS, so such a receiver gets no signal. Its return current would have to flow into the grounded OUTN, and the common-mode loop keeps the two pin currents equal. A receiver whose ground sits well above AGND lifts the output common mode with it. The sense preamplifier's NMOS pair then carries the loop, and the common-mode margin falls below 55 deg.

Over-range input with a grounded leg
   With OUTN grounded and a 2 V peak input (6 dB over full scale), OUTP peaks at only 2.18 to 3.00 V against the own goal of 3.9 V. The common-mode current stays at 212 to 264 uA, within 300 uA. At 8 dB over full scale it reaches 307 uA at ss_cold_high (``make records``).

Model
   The model is checked against the transistors on the clip testbench and on the THD testbench at full scale, 3 dB over it and 20 kHz, with the standard load and a single-ended source. Its near-rest terms are measured about the standard load's rest point, so with other loads or a balanced source its distortion has not been compared with the transistors'.

Distortion of the passives
   The kit's poly resistors and MIM capacitors are linear in ngspice, so no THD figure here includes their voltage coefficients.
