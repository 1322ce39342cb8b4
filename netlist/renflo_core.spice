* renflo_core: the matched core, Gm1, Gm2 and the resistor arrays
.include renflo_ota.spice
.include renflo_cm_gm.spice
.include renflo_feedback.spice

.subckt renflo_core VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE

xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
+ renflo_cm_gm
xfb VSS AGND INP INN SUMP SUMN FBP FBN renflo_feedback

.ends renflo_core
