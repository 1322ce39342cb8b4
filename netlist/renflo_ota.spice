* renflo_ota: Gm1, PMOS-input folded cascode into the two Miller integrators

.subckt renflo_ota VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC

* tail, 20 uA, so I1max is 10 uA
xmt tailc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmtc tail PCASC tailc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* input pair, wide for weak inversion, so I1max / Vlin stays near 0.17 mS
xmina ICMP SUMP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xminb ICMN SUMN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2

* folding sources, 70 uA (40 branch, 10 input, 20 from Gm2)
* 4480 um2 each, since their mismatch and flicker noise enter as Gm1 input terms
* and the noise gain is 5.
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2

* NMOS cascodes into the gate-drive nodes, 40 uA branch
xmcp GNP NCASC ICMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmcn GNN NCASC ICMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* PMOS branch sources, 40 uA, sized for matching like the folding sources
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2
xmscp GPP PCASC sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2
xmscn GPN PCASC sn VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2

* Miller capacitors, 2 pF to each gate, 4 pF per integrator, for a 2 MHz crossover
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35

.ends renflo_ota
