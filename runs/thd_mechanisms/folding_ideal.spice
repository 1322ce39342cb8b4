Renflo THD mechanisms, folding_ideal: Gm1's cascodes as ideal linear current buffers
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* cascode source voltages, overwritten before the run from the reference driver
.param v_fold_p=1 v_fold_n=1 v_branch_p=4 v_branch_n=4

* Gm1 with its NMOS folding cascodes and PMOS branch cascodes replaced by ideal ones
* A voltage source holds each cascode's source node at its own operating-point voltage,
* and a CCCS hands the current that it carries to the gate-drive node. The gate-drive
* nodes then see no output conductance and no junction or gate-drain capacitance of a
* cascode, and the folding nodes no longer move.
.subckt renflo_ota_folding_ideal VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC

* tail
xmt tailc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmtc tail PCASC tailc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* input pair
xmina ICMP SUMP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xminb ICMN SUMN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2

* folding sources
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2

* NMOS cascodes, ideal
* The hold source supplies the cascode current into the folding node, so its branch
* current is negative, and the CCCS draws the same current out of the gate-drive node.
vfoldp ICMP VSS {v_fold_p}
ffoldp GNP VSS vfoldp -1
vfoldn ICMN VSS {v_fold_n}
ffoldn GNN VSS vfoldn -1

* PMOS branch sources
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2

* PMOS branch cascodes, ideal
vbranchp sp VSS {v_branch_p}
fbranchp VSS GPP vbranchp 1
vbranchn sn VSS {v_branch_n}
fbranchn VSS GPN vbranchn 1

* Miller capacitors
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35

.ends renflo_ota_folding_ideal

.subckt renflo_core_folding_ideal VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota_folding_ideal
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
+ renflo_cm_gm
xfb VSS AGND INP INN SUMP SUMN FBP FBN renflo_feedback
.ends renflo_core_folding_ideal

.subckt renflo_folding_ideal VDD VSS AGND IREF INP INN OUTP OUTN
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core_folding_ideal
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
.ends renflo_folding_ideal

* supply, AGND and IREF references
.include bench/supply.spice

* reference driver, the unchanged renflo at rest on its own AGND and IREF
* It gives the cascodes' operating point at this corner, and idles through the transient.
ragndref agnd_ref agndref 10
cagndref agndref VSS 1u
irefref ref_supply irefref 10u
rrefref ref_supply irefref 10meg
rsourceref agndref inpref 100
xref VDD VSS agndref irefref inpref agndref outpref outnref VCCD VSS VSS VSS VSS VSS VSS VSS VSS cmpref renflo
rloadpref outpref agndref 20k
cloadpref outpref agndref 100p
rloadnref outnref agndref 20k
cloadnref outnref agndref 100p

* source
vemf EMF AGND dc 0 sin(0 {pwr(10, level/20)} 1k)
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo_folding_ideal

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1

* cascode source voltages at the operating point
op
let v_fold_p = v(xref.icmp)
let v_fold_n = v(xref.icmn)
let v_branch_p = v(xref.xcore.xgm1.sp)
let v_branch_n = v(xref.xcore.xgm1.sn)
alterparam v_fold_p = $&v_fold_p
alterparam v_fold_n = $&v_fold_n
alterparam v_branch_p = $&v_branch_p
alterparam v_branch_n = $&v_branch_n
reset

tran 0.5u 3m 0 0.5u

* harmonics of Vod over the last period, each against the fundamental
let vod = v(outp) - v(outn)
fourier 1k vod
let fundamental = fourier11[1][1]
let second = fourier11[1][2]
let third = fourier11[1][3]

* The copy must start within 50 mV of the reference driver's operating point, because
* its linear parts also allow a false one far outside the rails. A failed fourier leaves zeros or
* no vector at all. Print nothing in either case.
let start_error = abs(v(xdut.stagep)[0] - v(xref.stagep)[0]) + abs(v(xdut.stagen)[0] - v(xref.stagen)[0])
if start_error lt 50m and thd11 gt 0 and fundamental gt 0 and second gt 0 and third gt 0
  let thd_db = db(thd11/100)
  let h2_db = db(second/fundamental)
  let h3_db = db(third/fundamental)
  echo "thd_db = $&thd_db"
  echo "h2_db = $&h2_db"
  echo "h3_db = $&h3_db"
end
.endc
.end
