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

* preamplifier bias, 1 uA from NBIAS into a PMOS diode, and the 2 uA tail from it
xmbn pg NBIAS pgs VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmbs pgs eni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmbp pg pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpt ptc pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmps pt enb ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* input switches
* Open while disabled, so that the sense node sees a few femtofarads instead of the
* pair's gates, which then sit at INM. The INM side copies the INP side, so that
* both gates take the latch's kick through equal paths.
xmtpn INP eni gp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtpp INP enb gp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmhp gp enb INM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtmn INM eni gm VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtmp INM enb gm VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmhm gm enb INM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* input pair, 288 um2 each for the offset, each body on its own source
* With 0.33 V across each degeneration resistor the sources follow the gates to
* within a tenth, so the gate capacitance seen at INP is a tenth of the pair's.
* An NMOS pair with its body at VSS follows only to about three quarters.
xmip dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=28.8 as=28.8 pd=97.2 ps=97.2
xmim dm gm sm sm sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=28.8 as=28.8 pd=97.2 ps=97.2
xrdp pt sp VSS sky130_fd_pr__res_high_po w=1 l=1000
xrdm pt sm VSS sky130_fd_pr__res_high_po w=1 l=1000

* load resistors, 2 MOhm for a gain near 5
xrlp dp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrlm dm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* neutralization
* Each drain swings about 2.5 times the input, so the gate-drain overlap of the pair
* would count three and a half times at INP. A capacitor from each gate to the other
* drain takes that charge back.
xcnp gp dm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcnm gm dp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* StrongARM latch
* DM is the higher preamplifier output when INP > INM, so XA falls then.
xmlt lt clki VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmla pa dm lt VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmlb pb dp lt VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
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
cw13 pg VSS 20f
cw14 gp VSS 5f
cw15 gm VSS 5f
cw6 dp VSS 20f
cw7 dm VSS 20f
cw8 pa VSS 20f
cw9 pb VSS 20f
cw10 xa VSS 20f
cw11 xb VSS 20f
cw12 outb VSS 20f

.ends renflo_trim_comp
