* unit_nfet: one thick-oxide nfet, two fingers
.subckt unit_nfet D G S B
xm1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends
