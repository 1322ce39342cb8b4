* renflo_level_down: one bit from 5 V logic to VCCD logic

.subckt renflo_level_down VCCD VSS IN OUT

* input inverter on VCCD
* IN drives gates only, so nothing is drawn from it with VCCD absent. The thick
* oxide takes the full 5.5 V between IN and a VCCD at 0 V.
xmp1 inb IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn1 inb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output inverter, sized for 10 fF at 1.62 V and -40 C
xmp2 OUT inb VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn2 OUT inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* wire load
cw1 inb VSS 20f

.ends renflo_level_down
