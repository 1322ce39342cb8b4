Renflo design
=============

Renflo drives a balanced line from a single-ended input around AGND, half the supply. Gm1 is a PMOS-input folded cascode whose two output branches end in the gate-drive nodes of two class-AB legs. Each leg is a Miller integrator, with 2 pF from its stage node to each gate. The feedback resistors close the differential loop from the stage nodes, ahead of the 50 ohm build-out resistors, so a clipped leg opens that loop cleanly. Gm2 senses the summed build-out drop through a resistive level shift toward AGND, integrates it in a PI node, and returns two equal currents into Gm1's folding nodes. In steady state the sense preamplifier's input is zero, so neither a clipped Gm1 nor a current error at the folding nodes moves the output common mode.

Blocks
------

One block per file in ``netlist/``. The matched core, ``renflo_core``, is drawn and extracted; the others are schematic with estimated wire loads.

===================  ===========================================================  ==============================================
Cell                 Contents                                                     Ports
===================  ===========================================================  ==============================================
renflo_bias          NMOS and PMOS mirrors from IREF, cascode gates, class-AB     VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN
                     references
renflo_ota           Gm1: PMOS pair, folding sources, cascodes into the gate      VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN
                     nodes, Miller capacitors                                     ICMP ICMN NBIAS NCASC PBIAS PCASC
renflo_cm_gm         Gm2: level shift, C3, folded-cascode sense preamplifier      VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON
                     with PMOS and NMOS pairs, PI network, PMOS output pair       NBIAS NCASC PBIAS PCASC
renflo_feedback      Rin and Rf of both sides from 20 kOhm units                  VSS INP INN SUMP SUMN STAGEP STAGEN
renflo_core          renflo_ota, renflo_cm_gm and renflo_feedback                 VDD VSS AGND INP INN STAGEP STAGEN FBP FBN
                                                                                  MILLP MILLN OUTP OUTN GPP GNP GPN GNN CMOP CMON
                                                                                  ICMP ICMN NBIAS NCASC PBIAS PCASC
renflo_output        output PMOS and NMOS, floating class-AB pair, gate-drive     VDD VSS GP GN ABP ABN STAGE OUT
                     clamps, lead branches into the gates, 50 ohm build-out
renflo_trim_dac      6-bit two's-complement DAC: binary sinks from a unit set     VDD VSS AGND PBIAS PCASC D0..D5 TRIMA TRIMB
                     by a replica of the sense pair, into the folding nodes
renflo_trim_comp     clocked comparator: PMOS preamplifier on its own sources,    VDD VSS NBIAS EN CLK INP INM OUT
                     StrongARM latch, input switches off while disabled
renflo_trim_load     switched 20 kOhm per leg to AGND                             VDD VSS AGND OUTP OUTN EN
renflo_level_up      1.8 V to 5 V shifter, low output without VCCD                VDD VCCD VSS IN OUT
renflo_level_down    5 V to 1.8 V shifter                                         VCCD VSS IN OUT
renflo_trim_analog   the trim's shifters, DAC, comparator and search load         VDD VSS VCCD AGND NBIAS PBIAS PCASC OUTP OUTN
                                                                                  SENSE TRIMA TRIMB TRIM5..0 TRIM_EN TRIM_CLK CMP
renflo               the driver: bias, core, two output legs, the trim, wire      VDD VSS AGND IREF INP INN OUTP OUTN VCCD
                     loads                                                        TRIM5..0 TRIM_EN TRIM_CLK CMP
===================  ===========================================================  ==============================================

The core's ports also include TRIMA and TRIMB (the sense preamplifier's folding nodes) and SENSE (the pin-side sense node), which the trim reaches. The trim's controller is rtl/renflo_trim.sv, synthesisable SystemVerilog for the 1.8 V standard cells; the datasheet gives its sequence.

The core brings out three pairs of nets that the top cell ties together: FBP and FBN (the Rf ends), MILLP and MILLN (the Miller capacitors) and CMOP and CMON (Gm2's outputs). In ``renflo`` FBP, MILLP and STAGEP are one net, as are CMOP and ICMP. The loop testbench builds the driver from its cells and opens the differential loop in series with Rf and the common-mode loop between Gm2's outputs and the folding nodes, so neither probe opens a Miller loop or a sense tap. ``renflo_feedback`` has a VSS port for the resistor bodies.

Operating point
---------------

The currents are design values, checked against an operating point of the schematic at tt (output devices 452 uA each). The total is the iq bench of ``signoff run`` on the schematic.

=============================  =========================  ===================================================
Branch                         Current at tt, 5.0 V       Note
=============================  =========================  ===================================================
Bias                           60 uA                      IREF and five 10 uA branches
Gm1 tail                       20 uA                      I1max 10 uA
Gm1 branches                   2 x 40 uA                  folding sources carry 70 uA each
Gm2 preamplifier               80 uA tail, 2 x 60 uA      folded cascode, plus 10 uA for its cascode gate
Gm2 output pair                2 x 20 uA                  into the folding nodes
Output legs                    2 x 452 uA                 class-AB quiescent, 300 uA planned
Total                          1.23 mA                    iq bench, extracted core, tt
=============================  =========================  ===================================================

Two choices differ from the first plan. Rf is 40 kOhm and Rin 20 kOhm rather than 10 and 5 kOhm, because a leg grounded at VSS must sink the Rf current through its NMOS in triode, and the share it cannot sink leaves through the build-out as common-mode current that the loop can't cancel. The floating class-AB devices run at a Vov near 0.8 V, so that a leg pulled to one rail turns its other device almost off. Both are described in the design notes.

The floating PMOS sits in its own n-well on its source, and so does its replica in renflo_bias. With the well at VDD, impact ionization at 5.5 V and -40 C took about 7 % of its drain current into the well, and that loss made the gate node of a grounded leg a negative conductance, which cost the common-mode loop most of its margin in that state. The gate-drive clamps sit two Vt from each rail, which halves a clipped leg's wind-up, so it lets go of its clamp sooner at clip exit.

Each output leg also has an R-C lead branch from its stage into each gate (8 pF and 280 kOhm into GP, 1.5 pF and 40 kOhm into GN). With a cable on the pin (1 nF per leg) the stage's output resistance under its own Miller loop puts a pole near both crossovers. Below its zero a branch adds Miller capacitance, and above it only the resistor, so the loops give up about 10 dB of gain at 1 kHz and get their phase back from about 70 kHz up. THD stays below -99 dB.

The common-mode path senses the stage nodes and the pins through two level shifts of 25 kOhm units (5 x 380 um, about 0.05% at one sigma), with 1.8 pF across each stage-side upper leg to keep that tap fast and C3 (1.8 pF) on the pin-side tap. The last stage-side unit to AGND is 0.24% long, a deliberate common-mode conductance of about 8 uS that keeps the real part of Zcm positive over mismatch. The sense preamplifier is a folded cascode with an 80 uA tail and a 600/8 PMOS pair. The sense nodes span VDD/8 to 7 VDD/8 as the pins go from rail to rail, and a PMOS pair under a cascoded tail covers only the lower part of that. A current switch (150/2, body on the tail node) therefore hands the tail to an NMOS pair (300/1) once the sense nodes rise about 0.5 V above AGND. Its gate sits 0.4 V above AGND (4 uA from PBIAS into 100 kOhm), so it is off in the standard state, and the hand-over point follows AGND rather than a threshold. The NMOS pair's drains feed two PMOS mirrors of ratio 3/4 into the opposite folding nodes, so a rising stage-side node pulls PI down through either pair. The ratio leaves the folding cascodes 30 uA when the NMOS pair carries the whole tail, because at 1:1 the mirrors' output conductance at 5.5 V starved them. With a leg held at VDD the loop then keeps its authority, where the overflow device of the first circuit steered the tail the wrong way. Its PI node drives the output transconductor, a PMOS pair at 20/1 degenerated by 20 kOhm, through Rz = 21 kOhm and 104 pF to VDD, a zero near 72 kHz. In the loop bench of ``signoff run signoff/renflo.toml`` on the extracted core the standard-load common-mode loop has 92 to 114 degrees of margin over the corners. The zero is low because a grounded leg drives only its build-out, so its stage is no integrator and the loop crosses near 100 to 700 kHz in that state, depending on the live leg's load. The margin there stays short of 55 degrees with 100 kOhm and 1 MOhm on the live leg (design notes and runs/attempts/).

The common-mode trim cancels the sense preamplifier's offset, which the loop otherwise turns into a common-mode current of about 13 uA at one sigma. The DAC's unit current comes from a replica of the sense pair, 15/8 against 600/8 at the pair's current density, with 2 % of AGND between its gates, so the trim is a fixed voltage at the preamplifier's input and follows the pair's gm over temperature. The sign bit sinks from TRIMA and the others from TRIMB, so all inputs low is no trim. The comparator's PMOS pair sits on its own sources behind 1 MOhm, so the gate capacitance seen at SENSE is about a tenth of the pair's, and cross-coupled capacitors take back its Miller charge; it adds 40 to 67 fF to the pin-side sense node. The search load switches 20 kOhm from each pin to AGND while TRIM_EN is high, which brings each trial's time constant from hundreds of microseconds to tens with 1 MOhm loads. Each level-up shifter is a cross-coupled pair behind a VCCD detector, whose output NOR holds the shifter's output low while VCCD is absent.

Rf is built as two 20 kOhm units per side, with Rg = 20 kOhm from each summing node to AGND, so the feedback factor is 1/5 and the summing nodes stay inside the PMOS pair's input range with a grounded leg.

Capacitors in the core total about 117 pF of MIM (about 58,700 um2): four Miller capacitors of 2 pF, two stage-side speed-up capacitors and C3 of 1.8 pF each, and the 104 pF PI capacitor, which is most of the area.

Distortion is set by the single-ended source. It swings both summing nodes by about 0.2 V peak in common mode at full scale, and Gm1's PMOS pair, whose well is at VDD, changes its transconductance with that common mode by -1.9 to +5.5 %/V over the corners (the model's extraction in ``signoff run signoff/renflo.toml``, extracted core). Times the error voltage at the pair's input this gives H2, which is the whole THD at the slow corners (-100 and -99.5 dB at 1 kHz and full scale, thd row of the same run) and rises by 20 dB per decade of frequency. H3 comes from the output legs and, at the fast corners, from the gate clamps' subthreshold current. The design notes give each mechanism's share (``make thd-mechanisms``). The pair in a well on its tail would take H2 at the slow corners down by 20 dB or more (pair_body copy, schematic), at the cost of the well's capacitance on the tail node.

Layout
------

``layout/renflo_core.py`` draws renflo_core with klayout.db from the netlists' sizes (``make layout`` writes build/gds/renflo_core.gds, which is never committed). Gm1's pair, both Gm2 sense pairs, the folding sources, Gm2's output pair, the mirror loads and the NMOS pair's mirrors are common-centroid groups, and the current switch closes both ends of the PMOS sense pair's rows in its well; Rin, Rf, Rg and the sense network are interleaved unit arrays with dummies; the four Miller capacitors are one common-centroid row. Every port is labelled on metal 3 in the top cell. The core is 730.8 x 617.3 um (0.451 mm2, ``signoff run signoff/renflo_core.toml``), and passes KLayout and Magic DRC and netgen LVS. Magic extracts it with capacitance only, and ``signoff/renflo.toml`` simulates every row on that extracted core. ``doc/renflo_core_layout.png`` is drawn by ``make layout-plot``.

Verification
------------

Each bench in ``bench/`` is a plain ngspice deck named after the figure prefix of the limits file. The loop bench also prints the common-mode margin with both outputs held at AGND and with open outputs. The loop_faulted bench gives it with OUT- grounded and OUT+ at 1 V, and with OUT- grounded and OUT+ clipped, with the live leg's load as the deck parameter rlive, which the project's own rows hold to 55 degrees at 5 kOhm, 20 kOhm, 100 kOhm and 1 MOhm. The loop bench takes the load capacitance as the deck parameter cload, and the cable rows run it at 1 nF. The clip_agnd bench holds OUT- at AGND with a 1.6 V peak input, and clip_vdd shorts OUT+ to VDD. The clip_overrange bench repeats the clip bench with a 2 V peak source. ``bench/margin_scan.cir`` takes the worst margin over every 0 dB crossing, and ``tests/test_margin_scan.py`` runs it on the cases in tests/cases/margin_scan. The function, offset and startup benches print the output common mode as ``vcm_v``.
