Renflo THD mechanisms, pair_linear: Gm1's input pair and tail as a linear transconductor
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* pair at the operating point, overwritten from the reference driver before the run
.param pair_gm=200u pair_tail=20u

* Gm1 with its input pair and tail replaced by a linear transconductor
* Each folding node gets half the tail current plus gm/2 times the difference of the
* summing nodes, where gm is one input device's own. A rise on SUMP takes current out
* of ICMP, as the PMOS pair does. The common mode of SUMP and SUMN does nothing here,
* and the pair's gate capacitance goes with the devices.
.subckt renflo_ota_pair_linear VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC

* linear pair
itailp VDD ICMP {pair_tail/2}
itailn VDD ICMN {pair_tail/2}
gpairp VDD ICMP SUMN SUMP {pair_gm/2}
gpairn VDD ICMN SUMP SUMN {pair_gm/2}

* folding sources
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=280 l=16 ad=168 as=168 pd=561.2 ps=561.2

* NMOS cascodes
xmcp GNP NCASC ICMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmcn GNN NCASC ICMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* PMOS branch sources
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2
xmscp GPP PCASC sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=16 ad=192 as=192 pd=641.2 ps=641.2
xmscn GPN PCASC sn VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2

* Miller capacitors
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35

.ends renflo_ota_pair_linear

.subckt renflo_core_pair_linear VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota_pair_linear
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE
+ renflo_cm_gm
xfb VSS AGND INP INN SUMP SUMN FBP FBN renflo_feedback
.ends renflo_core_pair_linear

.subckt renflo_pair_linear VDD VSS AGND IREF INP INN OUTP OUTN
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core_pair_linear
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
.ends renflo_pair_linear

* supply, AGND and IREF references
.include bench/supply.spice

* reference driver, the unchanged renflo at rest on its own AGND and IREF
* It gives the pair's operating point at this corner, and idles through the transient.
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

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo_pair_linear

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1

* pair at the operating point
op
let pair_gm = @m.xref.xcore.xgm1.xmina.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pair_tail = abs(@m.xref.xcore.xgm1.xmina.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xcore.xgm1.xminb.msky130_fd_pr__pfet_g5v0d10v5[id])
alterparam pair_gm = $&pair_gm
alterparam pair_tail = $&pair_tail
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
