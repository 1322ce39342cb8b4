* renflo_core
.subckt renflo_ota VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC
xmt tailc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmtc tail PCASC tailc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmina ICMP SUMP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xminb ICMN SUMN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2
xmcp GNP NCASC ICMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmcn GNN NCASC ICMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscp GPP PCASC sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscn GPN PCASC sn VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
cw1 tail VSS 20f
cw2 ICMP VSS 20f
cw3 ICMN VSS 20f
.ends renflo_ota

.subckt renflo_cm_gm VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC
xrsp1 STAGEP rsp VSS sky130_fd_pr__res_high_po w=1 l=76
xrsp2 rsp SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn1 STAGEN rsn VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn2 rsn SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb1 SNSS rsb1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb2 rsb1 rsb2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb3 rsb2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76
xrop1 OUTP rop VSS sky130_fd_pr__res_high_po w=1 l=76
xrop2 rop SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xron1 OUTN ron VSS sky130_fd_pr__res_high_po w=1 l=76
xron2 ron SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xrob1 SNSO rob1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob2 rob1 rob2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob3 rob2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76
xc3 SNSO AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpt ptc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmptc pt PCASC ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmss fo SNSS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2
xmso fd SNSO pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2
xmovf fd PBIAS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmfo fo NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmfd fd NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmco PI NCASC fo VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcd dm NCASC fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcgn lcg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcgp lcg lcg lcgs VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrcg VDD lcgs VSS sky130_fd_pr__res_high_po w=2 l=738
xrld VDD lds VSS sky130_fd_pr__res_high_po w=2 l=368
xmld ldc dm lds VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmldc dm lcg ldc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrlo VDD los VSS sky130_fd_pr__res_high_po w=2 l=368
xmlo loc dm los VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmloc PI lcg loc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrz PI pz VSS sky130_fd_pr__res_high_po w=2 l=790
xci pz VDD sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xrop VDD cops VSS sky130_fd_pr__res_high_po w=2 l=368
xmop CMOP PI cops VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xron VDD cons VSS sky130_fd_pr__res_high_po w=2 l=368
xmon CMON PI cons VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
cw1 SNSS VSS 30f
cw2 SNSO VSS 30f
cw3 PI VSS 20f
.ends renflo_cm_gm

.subckt renflo_feedback VSS INP INN SUMP SUMN STAGEP STAGEN
xrinp INP SUMP VSS sky130_fd_pr__res_high_po w=2 l=120.98
xrinn INN SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.59
xrfp1 STAGEN rfp VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfp2 rfp SUMP VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn1 STAGEP rfn VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn2 rfn SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.9
.ends renflo_feedback

.subckt renflo_core VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC
xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC renflo_cm_gm
xfb VSS INP INN SUMP SUMN FBP FBN renflo_feedback
cw1 SUMP VSS 30f
cw2 SUMN VSS 30f
cw3 CMOP VSS 20f
cw4 CMON VSS 20f
.ends renflo_core
