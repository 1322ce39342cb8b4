* renflo_level_up: one bit from VCCD logic to 5 V, low whenever VCCD is absent

.subckt renflo_level_up VDD VCCD VSS IN OUT

* input inverter on VCCD
xmpi inb IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmni inb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* VCCD detector
* VCCD holds ABSENT low through the NMOS. The pull-up is a diode over a device
* gated by VCCD, so with VCCD up the two share VDD - VCCD and draw under 0.2 uA;
* with VCCD gone it pulls ABSENT up by itself.
xmd1 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmdu absent VCCD d1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmdn absent VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* hold for ABSENT, weaker than the VCCD NMOS at 1.62 V
xmh1 h1 present VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmh2 absent present h1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04

* ABSENT follows a VDD ramp through this capacitor while VCCD is still at 0 V.
xcd absent VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xmpp present absent VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmnp present absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* cross-coupled shifter
* The set branch needs PRESENT, so IN high alone cannot set it with VCCD absent.
xmla a b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmlb b a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmsa a IN sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsp sa present VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmrb b inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmra b absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output NOR of A and ABSENT
xmo1 o1 absent VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmo2 OUT a o1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmo3 OUT a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmo4 OUT absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* wire loads
cw1 inb VSS 20f
cw2 absent VSS 20f
cw3 present VSS 20f
cw4 a VSS 20f
cw5 b VSS 20f
cw6 o1 VSS 20f

.ends renflo_level_up
