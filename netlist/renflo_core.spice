* renflo_core: the matched core, Gm1, Gm2 and the resistor arrays
.include renflo_ota.spice
.include renflo_cm_gm.spice
.include renflo_feedback.spice

.subckt renflo_core VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC

xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC renflo_cm_gm
xfb VSS INP INN SUMP SUMN FBP FBN renflo_feedback

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 SUMP VSS 30f
cw2 SUMN VSS 30f
cw3 CMOP VSS 20f
cw4 CMON VSS 20f

.ends renflo_core
