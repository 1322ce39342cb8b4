* Shared by the loop benches: the driver with its loops opened at the probes, and
* the AGND and IREF references that each driver of a bench gets for itself

* The differential probe sits in series with Rf, where the stage drives 10 kOhm.
* The common-mode probe sits between Gm2's outputs and the folding nodes, where a
* high-impedance drain drives a low-impedance source. Neither probe opens the Miller
* loops or the sense taps, so both the stage and the pin terms stay closed.
.subckt renflo_probed VDD VSS AGND IREF INP INN OUTP OUTN VCCD

xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN FBP FBN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output

* trim, all inputs low
xtrim VDD VSS VCCD AGND NBIAS PBIAS PCASC OUTP OUTN SENSE TRIMA TRIMB
+ VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo_trim_analog

* differential probe
vdmp FBP STAGEP dc 0 ac 0
vdmn FBN STAGEN dc 0 ac 0

* common-mode probe
vrp CMOP jp 0
vfp jp ICMP 0
icmp VSS jp dc 0 ac 0
vrn CMON jn 0
vfn jn ICMN 0
icmn VSS jn dc 0 ac 0

* top-level wire loads, as in renflo
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f

.ends renflo_probed

* AGND at half the supply behind 10 ohm and 1 uF, one for each driver, because the
* probe currents of one driver would otherwise move a shared AGND and disturb the
* loops of the others
.subckt agnd_reference SRC AGND
ragnd SRC AGND 10
cagnd AGND 0 1u
.ends agnd_reference
.subckt reference VDD IREF
iref VDD IREF 10u
rref VDD IREF 10meg
.ends reference
