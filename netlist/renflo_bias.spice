* renflo_bias: mirrors and class-AB references from IREF

.subckt renflo_bias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN

* reference diode, the unit NMOS source (10 uA at W/L 2.5, Vov near 0.35 V)
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* gate filter, keeps IREF-pin noise off the mirrors
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=1 l=76

* PBIAS diode, the unit PMOS source
xmn1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmp0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2

* cascode gates, a fifth of the unit W/L for about 0.4 V of Vds margin
* These two branches are not cascoded, so the bias has no zero-current state.
xmp1 NCASC PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmn2 NCASC NCASC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn3 PCASC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmp2 PCASC PCASC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ABN: replica of the output NMOS (1/30) under a replica of the floating NMOS (1/2)
xmp3 abns PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmp4 ABN PCASC abns VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmn4 ABN ABN abnm VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn5 abnm abnm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* ABP: replica of the output PMOS (1/30) over a replica of the floating PMOS (1/2),
* in its own well on its source like the floating PMOS
xmn6 abps NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmn7 ABP NCASC abps VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmp5 ABP ABP abpm abpm sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmp6 abpm abpm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 NBIAS VSS 20f
cw2 NCASC VSS 20f
cw3 PBIAS VSS 20f
cw4 PCASC VSS 20f
cw5 ABP VSS 20f
cw6 ABN VSS 20f

.ends renflo_bias
