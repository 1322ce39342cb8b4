* unit_npair: two thick-oxide nfets edge to edge on one substrate tap
.subckt unit_npair D1 G1 S1 D2 G2 S2 B
xm1 D1 G1 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 D2 G2 S2 B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
