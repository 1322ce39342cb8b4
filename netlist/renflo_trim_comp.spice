* renflo_trim_comp: clocked comparator for the common-mode trim search

.subckt renflo_trim_comp VDD VSS NBIAS EN CLK INP INM OUT

* enable and clock gating
xmpe1 enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmne1 enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpe2 eni enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmne2 eni enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpc1 clkb CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpc2 clkb eni VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmnc1 clkb CLK nc VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnc2 nc eni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpc3 clki clkb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnc3 clki clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* preamplifier tail, 2 uA from NBIAS, switched at its source
xmpt pt NBIAS pts VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmps pts eni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* input pair in weak inversion, 80 um2 each for the offset
xmip dp INP pt VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmim dm INM pt VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2

* diode loads at high Vov, for a gain near 15
xmlp dp dp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmlm dm dm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=15 ad=0.6 as=0.6 pd=3.2 ps=3.2

* StrongARM latch
* DM is the higher preamplifier output when INP > INM, so XA falls then.
xmlt lt clki VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmla pa dm lt VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmlb pb dp lt VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmxa xa xb pa VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmxb xb xa pb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmya xa xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmyb xb xa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* reset to VDD while CLK or EN is low
* The inner nodes are reset too, so no charge is left over from the last decision.
xmra xa clki VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmrb xb clki VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmrpa pa clki VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmrpb pb clki VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output inverter, and its twin on XB for equal loading
xmpo OUT xa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmno OUT xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpob outb xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnob outb xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* wire loads
cw1 enb VSS 20f
cw2 eni VSS 20f
cw3 clkb VSS 20f
cw4 clki VSS 20f
cw5 pt VSS 20f
cw6 dp VSS 20f
cw7 dm VSS 20f
cw8 pa VSS 20f
cw9 pb VSS 20f
cw10 xa VSS 20f
cw11 xb VSS 20f
cw12 outb VSS 20f

.ends renflo_trim_comp
