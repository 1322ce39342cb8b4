Renflo THD mechanisms, feedback_ideal: Rin, Rf and the returns as ideal resistors
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* unit values, overwritten before the run with the kit's own at this corner
.param r_in_p=20k r_in_n=20k r_unit=20k

* renflo_feedback with every res_high_po unit as an ideal resistor of the same value
* The kit's poly resistor is already linear in ngspice (its voltage-coefficient cards
* are commented out), so this copy can only show the part of the harmonics that the
* units' parasitic capacitance to VSS, about 26 fF each and also dropped, might carry.
.subckt renflo_feedback_ideal VSS AGND INP INN SUMP SUMN STAGEP STAGEN

* Rin
rinp INP SUMP {r_in_p}
rinn INN SUMN {r_in_n}

* Rf, crossed
rfp1 STAGEN rfp {r_unit}
rfp2 rfp SUMP {r_unit}
rfn1 STAGEP rfn {r_unit}
rfn2 rfn SUMN {r_unit}

* summing-node returns
rgp SUMP AGND {r_unit}
rgn SUMN AGND {r_unit}

.ends renflo_feedback_ideal

.subckt renflo_core_feedback_ideal VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
+ renflo_cm_gm
xfb VSS AGND INP INN SUMP SUMN FBP FBN renflo_feedback_ideal
.ends renflo_core_feedback_ideal

.subckt renflo_feedback_ideal_top VDD VSS AGND IREF INP INN OUTP OUTN
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core_feedback_ideal
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
.ends renflo_feedback_ideal_top

* supply, AGND and IREF references
.include bench/supply.spice

* spare kit units, one of each length, at 1 V for their resistance at this corner
vunitp unitp VSS 1
xunitp unitp VSS VSS sky130_fd_pr__res_high_po w=2 l=120.98
vunitn unitn VSS 1
xunitn unitn VSS VSS sky130_fd_pr__res_high_po w=2 l=121.59
vunit unit VSS 1
xunit unit VSS VSS sky130_fd_pr__res_high_po w=2 l=121.9

* source
vemf EMF AGND dc 0 sin(0 {pwr(10, level/20)} 1k)
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo_feedback_ideal_top

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1

* unit values at this corner and temperature
op
let r_in_p = 1/abs(i(vunitp))
let r_in_n = 1/abs(i(vunitn))
let r_unit = 1/abs(i(vunit))
alterparam r_in_p = $&r_in_p
alterparam r_in_n = $&r_in_n
alterparam r_unit = $&r_unit
reset

tran 0.5u 3m 0 0.5u

* harmonics of Vod over the last period, each against the fundamental
let vod = v(outp) - v(outn)
fourier 1k vod
let fundamental = fourier11[1][1]
let second = fourier11[1][2]
let third = fourier11[1][3]

* A failed fourier leaves zeros or no vector at all, so print nothing then.
if thd11 gt 0 and fundamental gt 0 and second gt 0 and third gt 0
  let thd_db = db(thd11/100)
  let h2_db = db(second/fundamental)
  let h3_db = db(third/fundamental)
  echo "thd_db = $&thd_db"
  echo "h2_db = $&h2_db"
  echo "h3_db = $&h3_db"
end
.endc
.end
