Renflo THD mechanisms, legs_linear: each leg's output pair as linear devices
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* output devices at the operating point, overwritten before the run from the
* reference driver: drain current, gm, gds, |Vgs|, |Vds|, intrinsic gate capacitance
* and drain junction capacitance of each device of each leg
.param outp_pmos_id=400u outp_pmos_gm=5m outp_pmos_gds=20u outp_pmos_vgs=1.2 outp_pmos_vds=2.5
+ outp_pmos_cgg=1p outp_pmos_capbd=0.25p
.param outp_nmos_id=400u outp_nmos_gm=5m outp_nmos_gds=20u outp_nmos_vgs=1.2 outp_nmos_vds=2.5
+ outp_nmos_cgg=0.4p outp_nmos_capbd=0.1p
.param outn_pmos_id=400u outn_pmos_gm=5m outn_pmos_gds=20u outn_pmos_vgs=1.2 outn_pmos_vds=2.5
+ outn_pmos_cgg=1p outn_pmos_capbd=0.25p
.param outn_nmos_id=400u outn_nmos_gm=5m outn_nmos_gds=20u outn_nmos_vgs=1.2 outn_nmos_vds=2.5
+ outn_nmos_cgg=0.4p outn_nmos_capbd=0.1p

* one output device linearised at its operating point, body on its source
* polarity is 1 for an NMOS and -1 for a PMOS, the operating-point values are magnitudes.
* The gate overlap capacitance comes from the model card's cgso and cgdo, since the
* kit's reported cgg holds the intrinsic part only.
.subckt renflo_fet_linear D G S polarity=1 i_op=0 g_m=0 g_ds=1u v_gs=0 v_ds=0 c_gg=0 c_db=0 c_overlap=0
gfet D S G S {g_m}
rfet D S {1/g_ds}
ifet D S {polarity*(i_op - g_m*v_gs - g_ds*v_ds)}
cgs G S {c_gg + c_overlap}
cgd G D {c_overlap}
cdb D S {c_db}
.ends renflo_fet_linear

* renflo_output with the output pair linearised
* The floating class-AB pair and the gate-drive clamps are kept as transistors, and the
* lead branches and build-out as in the kit, so only the output pair's transfer, its
* crossover and its capacitances are taken out.
.subckt renflo_output_linear VDD VSS GP GN ABP ABN STAGE OUT
+ pmos_id=0 pmos_gm=0 pmos_gds=1u pmos_vgs=0 pmos_vds=0 pmos_cgg=0 pmos_capbd=0
+ nmos_id=0 nmos_gm=0 nmos_gds=1u nmos_vgs=0 nmos_vds=0 nmos_cgg=0 nmos_capbd=0

* output pair, linear
xmp STAGE GP VDD renflo_fet_linear polarity=-1 i_op={pmos_id} g_m={pmos_gm} g_ds={pmos_gds}
+ v_gs={pmos_vgs} v_ds={pmos_vds} c_gg={pmos_cgg} c_db={pmos_capbd}
+ c_overlap={600e-6*1.94171e-10/sw_func_tox_hv_ratio}
xmn STAGE GN VSS renflo_fet_linear polarity=1 i_op={nmos_id} g_m={nmos_gm} g_ds={nmos_gds}
+ v_gs={nmos_vgs} v_ds={nmos_vds} c_gg={nmos_cgg} c_db={nmos_capbd}
+ c_overlap={240e-6*2.754679e-10/sw_func_tox_hv_ratio}

* floating class-AB control
xmabp GN ABP GP GP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmabn GP ABN GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* gate-drive clamps
xmcn1 GN GN cn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xmcn2 cn1 cn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xmcp1 GP GP cp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=15 as=15 pd=51.2 ps=51.2
xmcp2 cp1 cp1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=15 as=15 pd=51.2 ps=51.2

* lead branches
xcgp STAGE leadp sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrgp leadp GP VSS sky130_fd_pr__res_high_po w=1 l=860
xcgn STAGE leadn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrgn leadn GN VSS sky130_fd_pr__res_high_po w=1 l=121.8

* build-out, 50 ohm
xrbo STAGE OUT sky130_fd_pr__res_generic_po w=10 l=10.3

* rail diodes
* The linear pair admits a second operating point with the stage tens of volts below
* VSS, which ngspice found at four of the five corners without them. These keep the
* stage within a diode of the rails. They have no capacitance and carry about a
* femtoampere at most inside the rails.
dstagep STAGE VDD rail_diode
dstagen VSS STAGE rail_diode
.model rail_diode d is=1e-18 cjo=0 rs=1

* wire loads
cw1 GP VSS 20f
cw2 GN VSS 20f
cw3 STAGE VSS 50f
cw4 leadp VSS 20f
cw5 leadn VSS 20f

.ends renflo_output_linear

.subckt renflo_legs_linear VDD VSS AGND IREF INP INN OUTP OUTN
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output_linear
+ pmos_id={outp_pmos_id} pmos_gm={outp_pmos_gm} pmos_gds={outp_pmos_gds} pmos_vgs={outp_pmos_vgs}
+ pmos_vds={outp_pmos_vds} pmos_cgg={outp_pmos_cgg} pmos_capbd={outp_pmos_capbd}
+ nmos_id={outp_nmos_id} nmos_gm={outp_nmos_gm} nmos_gds={outp_nmos_gds} nmos_vgs={outp_nmos_vgs}
+ nmos_vds={outp_nmos_vds} nmos_cgg={outp_nmos_cgg} nmos_capbd={outp_nmos_capbd}
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output_linear
+ pmos_id={outn_pmos_id} pmos_gm={outn_pmos_gm} pmos_gds={outn_pmos_gds} pmos_vgs={outn_pmos_vgs}
+ pmos_vds={outn_pmos_vds} pmos_cgg={outn_pmos_cgg} pmos_capbd={outn_pmos_capbd}
+ nmos_id={outn_nmos_id} nmos_gm={outn_nmos_gm} nmos_gds={outn_nmos_gds} nmos_vgs={outn_nmos_vgs}
+ nmos_vds={outn_nmos_vds} nmos_cgg={outn_nmos_cgg} nmos_capbd={outn_nmos_capbd}
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
.ends renflo_legs_linear

* supply, AGND and IREF references
.include bench/supply.spice

* reference driver, the unchanged renflo at rest on its own AGND and IREF
* It gives the output devices' operating point at this corner, and idles through the
* transient.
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

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo_legs_linear

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1

* output devices at the operating point
op
foreach leg p n
  foreach name id gm gds vgs vds cgg capbd
    let pmos = abs(@m.xref.xout{$leg}.xmp.msky130_fd_pr__pfet_g5v0d10v5[{$name}])
    let nmos = abs(@m.xref.xout{$leg}.xmn.msky130_fd_pr__nfet_g5v0d10v5[{$name}])
    alterparam out{$leg}_pmos_{$name} = $&pmos
    alterparam out{$leg}_nmos_{$name} = $&nmos
  end
end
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
