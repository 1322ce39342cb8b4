* renflo: balanced floating line driver
.include renflo_bias.spice
.include renflo_core.spice
.include renflo_output.spice
.include renflo_trim_analog.spice

.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN VCCD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIM_EN TRIM_CLK CMP

xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias

* feedback, Miller and Gm2 outputs are tied here; the loop bench breaks them apart
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core

xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output

* common-mode trim, all inputs low for no trim
xtrim VDD VSS VCCD AGND NBIAS PBIAS PCASC OUTP OUTN SENSE TRIMA TRIMB
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_EN TRIM_CLK CMP renflo_trim_analog

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
cw7 TRIM_EN VSS 50f
cw8 TRIM_CLK VSS 50f
cw9 CMP VSS 50f
cw10 TRIM5 VSS 50f
cw11 TRIM4 VSS 50f
cw12 TRIM3 VSS 50f
cw13 TRIM2 VSS 50f
cw14 TRIM1 VSS 50f
cw15 TRIM0 VSS 50f

.ends renflo
