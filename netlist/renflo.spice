* renflo: balanced floating line driver
.include renflo_bias.spice
.include renflo_core.spice
.include renflo_output.spice

.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN

xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias

* feedback, Miller and Gm2 outputs are tied here; the loop bench breaks them apart
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core

xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f

.ends renflo
