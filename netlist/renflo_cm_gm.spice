* renflo_cm_gm: Gm2, build-out sense, preamplifier, PI node and output transconductor

.subckt renflo_cm_gm VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC
+ TRIMA TRIMB SENSE

* stage-side level shift, alpha = 75k / (75k + 50k || 50k) = 3/4
* Units of 5 x 380 um (1900 um2) match to about 0.05% at one sigma, five times better
* than 1 x 76 um, because a ratio error between the two shifts is sensed as
* common-mode current whenever a leg sits away from AGND.
xrsp1 STAGEP rsp VSS sky130_fd_pr__res_high_po w=5 l=380
xrsp2 rsp SNSS VSS sky130_fd_pr__res_high_po w=5 l=380
xrsn1 STAGEN rsn VSS sky130_fd_pr__res_high_po w=5 l=380
xrsn2 rsn SNSS VSS sky130_fd_pr__res_high_po w=5 l=380
xrsb1 SNSS rsb1 VSS sky130_fd_pr__res_high_po w=5 l=380
xrsb2 rsb1 rsb2 VSS sky130_fd_pr__res_high_po w=5 l=380
* The last unit is 0.24% long, which raises alpha by 0.02%: the stage side then asks
* for a little more common-mode current as the pins move, a deliberate common-mode
* conductance near 8 uS beside the pin-side shift's own 10 uS. With matched shifts the
* 30-sample spread of that conductance, about +-10 uS, put the real part of Zcm at 10 Hz
* below zero on some samples, which latches a light load at a rail. Twice this bias
* centres Zcm better but adds 40 uA to the clip current, which the mismatch run needs.
xrsb3 rsb2 AGND VSS sky130_fd_pr__res_high_po w=5 l=380.9

* pin-side level shift, same units
xrop1 OUTP rop VSS sky130_fd_pr__res_high_po w=5 l=380
xrop2 rop SENSE VSS sky130_fd_pr__res_high_po w=5 l=380
xron1 OUTN ron VSS sky130_fd_pr__res_high_po w=5 l=380
xron2 ron SENSE VSS sky130_fd_pr__res_high_po w=5 l=380
xrob1 SENSE rob1 VSS sky130_fd_pr__res_high_po w=5 l=380
xrob2 rob1 rob2 VSS sky130_fd_pr__res_high_po w=5 l=380
xrob3 rob2 AGND VSS sky130_fd_pr__res_high_po w=5 l=380

* stage-side speed-up, 1.8 pF across each upper leg
* The sense pair's gate and the large units put several pF on SNSS, which alone would
* slow the stage term to about 1.5 MHz. These keep the divider near 3/4 up to the
* loop crossover. They are left a little short of full compensation on purpose, so the
* divider loses some gain above 1 MHz and the standard-load crossover stays below 4 MHz.
xcap STAGEP SNSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcan STAGEN SNSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C3 on the pin-side sense node
* With the sense pair's gate it puts the pin-side corner near 1.5 MHz.
xc3 SENSE AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* preamplifier tail, 80 uA
xmpt ptc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 ad=96 as=96 pd=321.2 ps=321.2
xmptc pt PCASC ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=96 as=96 pd=321.2 ps=321.2

* sense pair, 4800 um2 each for about 0.25 mV sigma
* Body tied to the tail, so the gate capacitance hangs between the two sense nodes
* and follows the common mode instead of loading both to VDD.
xmss TRIMA SNSS pt pt sky130_fd_pr__pfet_g5v0d10v5 w=600 l=8 ad=360 as=360 pd=1201.2 ps=1201.2
xmso TRIMB SENSE pt pt sky130_fd_pr__pfet_g5v0d10v5 w=600 l=8 ad=360 as=360 pd=1201.2 ps=1201.2

* current switch into the NMOS pair
* Above the PMOS pair's input range the tail node rises and this device takes the
* tail current over, so the NMOS pair carries the sense from about AGND + 0.5 V up
* to a pin held at VDD. Its gate sits 0.4 V above AGND, so the hand-over follows
* AGND and not a threshold. At 0.2 V the switch still took about 0.1 uA at rest,
* which varies with the sense nodes' common mode, and the common-mode impedance of
* some mismatch samples fell to 8 kOhm. The old overflow device here dumped the tail
* into the diode side, which pulled a leg held at VDD the wrong way.
xmsw nsw swg pt pt sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=90 as=90 pd=301.2 ps=301.2
xmswb swg PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xrsw swg AGND VSS sky130_fd_pr__res_high_po w=1 l=310
xmnsd nsw nsw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmnt nt nsw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2

* NMOS sense pair, for sense nodes near VDD
* Each drain feeds a PMOS mirror into the opposite folding node, so a rising
* stage-side node pulls PI down as it does through the PMOS pair.
xmns ns SNSS nt VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 ad=180 as=180 pd=601.2 ps=601.2
xmno no SENSE nt VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 ad=180 as=180 pd=601.2 ps=601.2

* mirrors into the folding nodes, 3/4
* At 1:1 the mirrors' output conductance at 5.5 V and -40 C fed the folding nodes
* more than their 60 uA and starved both cascodes, which left the loop 30 dB short
* with a leg held at VDD. At 3/4 the cascodes keep 30 uA.
xmpds ns ns VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmpms TRIMB ns VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2
xmpdo no no VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmpmo TRIMA no VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2

* folding sources, 60 uA
* Their mismatch reaches the input through gm_fold / gm_pair, which is near one here,
* so they get 6000 um2 each. L = 20 um is the longest the model bins allow.
xmfo TRIMA NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=20 ad=180 as=180 pd=601.2 ps=601.2
xmfd TRIMB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=20 ad=180 as=180 pd=601.2 ps=601.2

* NMOS cascodes
xmco PI NCASC TRIMA VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcd dm NCASC TRIMB VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* cascode gate for the mirror load, a replica of its 0.6 V degeneration drop plus
* one high-Vov diode
* The shared PCASC leaves the degenerated mirror devices in triode at ss_cold.
xmcgn lcg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcgp lcg lcg lcgs VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrcg VDD lcgs VSS sky130_fd_pr__res_high_po w=2 l=368

* cascoded PMOS mirror load, 20 uA, degenerated by 30 kOhm
* The wide resistors (1488 um2) keep the load's share of the offset under 0.1 mV.
xrld VDD lds VSS sky130_fd_pr__res_high_po w=4 l=372
xmld ldc dm lds VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmldc dm lcg ldc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrlo VDD los VSS sky130_fd_pr__res_high_po w=4 l=372
xmlo loc dm los VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmloc PI lcg loc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* PI network to VDD, the reference of the output transconductor, zero near 72 kHz
* The zero sits low for damping with a grounded leg, whose stage is no integrator.
* Rz (21 kOhm) and the output degeneration together set the loop gain above the
* zero: at 37 and 30 kOhm the standard-load crossover was 3.3 MHz at ss with 5.5 V
* and -40 C, where the PI node's own pole left 53 deg. Rz shrank with the degeneration
* so that the crossover stays near 2.5 MHz there.
xrz PI pz VSS sky130_fd_pr__res_high_po w=2 l=132
xci pz VDD sky130_fd_pr__cap_mim_m3_1 w=228 l=228

* output transconductor, 20 uA into each folding node at rest
* 20 kOhm gives it the range to pull both legs down by about 45 uA, more than four
* times Gm1's I1max, so a clipped Gm1 never outweighs it. At 30 kOhm a live leg driven
* 6 dB over full scale into its clip, with the other leg grounded, read 329 uA of
* common-mode current at ss with 5.5 V on the extracted core. The devices are short
* to keep the PI node's pole high: Rz and the wiring of the drawn core already give
* that node its own pole near 5 MHz at ss with 5.5 V and -40 C, and at L = 2 um the
* common-mode margin there fell to 53 deg.
xrop VDD cops VSS sky130_fd_pr__res_high_po w=2 l=124
xmop CMOP PI cops VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xron VDD cons VSS sky130_fd_pr__res_high_po w=2 l=124
xmon CMON PI cons VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

.ends renflo_cm_gm
