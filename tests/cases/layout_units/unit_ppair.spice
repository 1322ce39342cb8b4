* unit_ppair: two thick-oxide pfets edge to edge in one n-well with one tap
.subckt unit_ppair D1 G1 S1 D2 G2 S2 B
xm1 D1 G1 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 D2 G2 S2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
