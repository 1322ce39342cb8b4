* renflo_ota: Gm1, PMOS-input folded cascode into the two Miller integrators

.subckt renflo_ota VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC

* tail, 20 uA, so I1max is 10 uA
xmt tailc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmtc tail PCASC tailc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* input pair, wide for weak inversion, so I1max / Vlin stays near 0.17 mS
xmina ICMP SUMP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xminb ICMN SUMN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2

* folding sources, 70 uA (40 branch, 10 input, 20 from Gm2)
* Long and wide, since their mismatch and flicker noise enter as Gm1 input terms.
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2

* NMOS cascodes into the gate-drive nodes, 40 uA branch
xmcp GNP NCASC ICMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmcn GNN NCASC ICMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* PMOS branch sources, 40 uA, sized for matching like the folding sources
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscp GPP PCASC sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscn GPN PCASC sn VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2

* Miller capacitors, 2 pF to each gate, 4 pF per integrator, for a 2 MHz crossover
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 tail VSS 20f
cw2 ICMP VSS 20f
cw3 ICMN VSS 20f

.ends renflo_ota
