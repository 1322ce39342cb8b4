Renflo THD mechanisms, clamps_off: the output legs without their gate-drive clamps
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* output leg as in renflo_output, without the two diode stacks that clamp its gates
* two Vt from the rails, so their subthreshold current no longer loads the gate nodes
.subckt renflo_output_clamps_off VDD VSS GP GN ABP ABN STAGE OUT

* output pair
xmp STAGE GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 ad=360 as=360 pd=1201.2 ps=1201.2
xmn STAGE GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2

* floating class-AB control
xmabp GN ABP GP GP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmabn GP ABN GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* lead branches into the gates
xcgp STAGE leadp sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrgp leadp GP VSS sky130_fd_pr__res_high_po w=1 l=860
xcgn STAGE leadn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrgn leadn GN VSS sky130_fd_pr__res_high_po w=1 l=121.8

* build-out, 50 ohm
xrbo STAGE OUT sky130_fd_pr__res_generic_po w=10 l=10.3

* wire loads
cw1 GP VSS 20f
cw2 GN VSS 20f
cw3 STAGE VSS 50f
cw4 leadp VSS 20f
cw5 leadn VSS 20f

.ends renflo_output_clamps_off

.subckt renflo_clamps_off VDD VSS AGND IREF INP INN OUTP OUTN

xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias

xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core

xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output_clamps_off
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output_clamps_off

* wire loads
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f

.ends renflo_clamps_off

* supply, AGND and IREF references
.include bench/supply.spice

* source
vemf EMF AGND dc 0 sin(0 {pwr(10, level/20)} 1k)
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo_clamps_off

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1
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
