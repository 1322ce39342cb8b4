* renflo_cm_gm: Gm2, build-out sense, preamplifier, PI node and output transconductor

.subckt renflo_cm_gm VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC

* level shift, alpha = 75k / (75k + 50k || 50k) = 3/4, from 25 kOhm units
xrsp1 STAGEP rsp VSS sky130_fd_pr__res_high_po w=1 l=76
xrsp2 rsp SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn1 STAGEN rsn VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn2 rsn SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb1 SNSS rsb1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb2 rsb1 rsb2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb3 rsb2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76

xrop1 OUTP rop VSS sky130_fd_pr__res_high_po w=1 l=76
xrop2 rop SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xron1 OUTN ron VSS sky130_fd_pr__res_high_po w=1 l=76
xron2 ron SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xrob1 SNSO rob1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob2 rob1 rob2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob3 rob2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76

* C3 on the pin-side sense node, 3 MHz with 18.75 kOhm and the preamplifier gate
xc3 SNSO AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* preamplifier tail, 40 uA
xmpt ptc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmptc pt PCASC ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2

* sense pair, 800 um2 each for about 0.6 mV sigma
* Not degenerated: the folding and load mismatch is referred through its gm.
xmss fo SNSS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2
xmso fd SNSO pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2

* tail overflow
* With both outputs near VDD the sense pair is cut off and the loop would hold there.
* The tail node then rises and this device steers the tail into the diode side, which
* pulls PI down and the common mode with it. At rest it sits 0.7 V below threshold.
xmovf fd PBIAS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* folding sources, 40 uA, long for matching
xmfo fo NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmfd fd NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2

* NMOS cascodes
xmco PI NCASC fo VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcd dm NCASC fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* cascode gate for the mirror load, a replica of its 1.2 V degeneration drop plus
* one high-Vov diode
* The shared PCASC leaves the degenerated mirror devices in triode at ss_cold, and
* without cascodes the preamplifier gain falls to about 100.
xmcgn lcg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcgp lcg lcg lcgs VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrcg VDD lcgs VSS sky130_fd_pr__res_high_po w=2 l=738

* cascoded PMOS mirror load, degenerated like the output transconductor it copies
xrld VDD lds VSS sky130_fd_pr__res_high_po w=2 l=368
xmld ldc dm lds VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmldc dm lcg ldc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrlo VDD los VSS sky130_fd_pr__res_high_po w=2 l=368
xmlo loc dm los VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmloc PI lcg loc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* PI network to VDD, the reference of the output transconductor, zero near 52 kHz
* The zero sits this low for damping with a grounded leg, whose stage is no integrator.
xrz PI pz VSS sky130_fd_pr__res_high_po w=2 l=534
xci pz VDD sky130_fd_pr__cap_mim_m3_1 w=132 l=132

* output transconductor, replicas of the mirror load, 20 uA into each folding node at rest
* 60 kOhm sets its gm near 15 uS, and any mismatch between the two enters as
* differential offset, so it is degenerated hard.
xrop VDD cops VSS sky130_fd_pr__res_high_po w=2 l=368
xmop CMOP PI cops VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xron VDD cons VSS sky130_fd_pr__res_high_po w=2 l=368
xmon CMON PI cons VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 SNSS VSS 30f
cw2 SNSO VSS 30f
cw3 PI VSS 20f

.ends renflo_cm_gm
