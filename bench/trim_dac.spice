Renflo trim DAC: output common mode at every code, input at AGND, standard load, beside a driver with a known sense offset
.include netlist/renflo.spice
.include netlist/renflo_trim_dac.spice

* supply, AGND and IREF references
.include bench/supply.spice

* idle source
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

* driver as in the top cell, with the DAC on the preamplifier's folding nodes
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f

* DAC, with ammeters on its supply, AGND and outputs
vdacvdd VDD dacvdd 0
vdacagnd AGND dacagnd 0
vtrima TRIMA dac_a 0
vtrimb TRIMB dac_b 0
xdac dacvdd VSS dacagnd PBIAS PCASC D0 D1 D2 D3 D4 D5 dac_a dac_b renflo_trim_dac

* load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

* code walk from -32 to +31, one code per segment, then code 0
* The first segment and the hold at code 0 are longer because they follow start-up
* and a jump of 31 codes. The lower bits count as a binary counter, so every step
* of the walk, -1 to 0 included, is one code. The pulse counts stop the counter at
* the end of the walk.
.param seg=100u first=400u hold=400u
.param rise=100n
vd0 dsrc0 VSS pulse(0 {vdd} {first+seg} {rise} {rise} {seg-rise} {2*seg} 32)
vd1 dsrc1 VSS pulse(0 {vdd} {first+2*seg} {rise} {rise} {2*seg-rise} {4*seg} 16)
vd2 dsrc2 VSS pulse(0 {vdd} {first+4*seg} {rise} {rise} {4*seg-rise} {8*seg} 8)
vd3 dsrc3 VSS pulse(0 {vdd} {first+8*seg} {rise} {rise} {8*seg-rise} {16*seg} 4)
vd4 dsrc4 VSS pulse(0 {vdd} {first+16*seg} {rise} {rise} {16*seg-rise} {32*seg} 2)
vd5 dsrc5 VSS pwl(0 {vdd} {first+32*seg} {vdd} {first+32*seg+rise} 0)
rd0 dsrc0 D0 1k
rd1 dsrc1 D1 1k
rd2 dsrc2 D2 1k
rd3 dsrc3 D3 1k
rd4 dsrc4 D4 1k
rd5 dsrc5 D5 1k

* reference driver, its sense preamplifier with a known offset in series with the pin-side gate
* The offset steps from -0.8 to -0.4 mV halfway through the walk. Both levels stay
* in the part of the range where the common mode is linear in the offset; above
* about +0.4 mV the output transconductor runs out of current and it flattens.
irefr ref_supply IREFR 10u
rrefr ref_supply IREFR 10meg
vemfr EMFR AGND 0
rsourcer EMFR INPR 100
vinnr INNR AGND 0
xbiasr VDD VSS IREFR NBIASR NCASCR PBIASR PCASCR ABPR ABNR renflo_bias
xcorer VDD VSS AGND INPR INNR STAGEPR STAGENR STAGEPR STAGENR STAGEPR STAGENR OUTPR OUTNR
+ GPPR GNPR GPNR GNNR ICMPR ICMNR ICMPR ICMNR NBIASR NCASCR PBIASR PCASCR VOS renflo_core_offset
xoutpr VDD VSS GPPR GNPR ABPR ABNR STAGEPR OUTPR renflo_output
xoutnr VDD VSS GPNR GNNR ABPR ABNR STAGENR OUTNR renflo_output
cwr1 STAGEPR VSS 50f
cwr2 STAGENR VSS 50f
cwr3 OUTPR VSS 200f
cwr4 OUTNR VSS 200f
cwr5 INPR VSS 50f
cwr6 INNR VSS 50f
rloadpr OUTPR AGND 20k
cloadpr OUTPR AGND 100p
rloadnr OUTNR AGND 20k
cloadnr OUTNR AGND 100p
.param vos_low=-0.8m vos_high=-0.4m
vvos VOS VSS pwl(0 {vos_low} {first+32*seg} {vos_low} {first+32*seg+rise} {vos_high})

.subckt renflo_core_offset VDD VSS AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC VOS
xgm1 VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_ota
xgm2 VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE VOS
+ renflo_cm_gm_offset
xfb VSS AGND INP INN SUMP SUMN FBP FBN renflo_feedback
.ends renflo_core_offset

* copy of renflo_cm_gm, with the offset source at xmso's gate
.subckt renflo_cm_gm_offset VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC
+ TRIMA TRIMB SENSE VOS
xrsp1 STAGEP rsp VSS sky130_fd_pr__res_high_po w=5 l=380
xrsp2 rsp SNSS VSS sky130_fd_pr__res_high_po w=5 l=380
xrsn1 STAGEN rsn VSS sky130_fd_pr__res_high_po w=5 l=380
xrsn2 rsn SNSS VSS sky130_fd_pr__res_high_po w=5 l=380
xrsb1 SNSS rsb1 VSS sky130_fd_pr__res_high_po w=5 l=380
xrsb2 rsb1 rsb2 VSS sky130_fd_pr__res_high_po w=5 l=380
xrsb3 rsb2 AGND VSS sky130_fd_pr__res_high_po w=5 l=380.9
xrop1 OUTP rop VSS sky130_fd_pr__res_high_po w=5 l=380
xrop2 rop SENSE VSS sky130_fd_pr__res_high_po w=5 l=380
xron1 OUTN ron VSS sky130_fd_pr__res_high_po w=5 l=380
xron2 ron SENSE VSS sky130_fd_pr__res_high_po w=5 l=380
xrob1 SENSE rob1 VSS sky130_fd_pr__res_high_po w=5 l=380
xrob2 rob1 rob2 VSS sky130_fd_pr__res_high_po w=5 l=380
xrob3 rob2 AGND VSS sky130_fd_pr__res_high_po w=5 l=380
xcap STAGEP SNSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcan STAGEN SNSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 SENSE AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpt ptc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 ad=96 as=96 pd=321.2 ps=321.2
xmptc pt PCASC ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=96 as=96 pd=321.2 ps=321.2
xmss TRIMA SNSS pt pt sky130_fd_pr__pfet_g5v0d10v5 w=600 l=8 ad=360 as=360 pd=1201.2 ps=1201.2
xmso TRIMB sensegate pt pt sky130_fd_pr__pfet_g5v0d10v5 w=600 l=8 ad=360 as=360 pd=1201.2 ps=1201.2
evos sensegate SENSE VOS VSS 1
xmsw nsw swg pt pt sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=90 as=90 pd=301.2 ps=301.2
xmswb swg PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xrsw swg AGND VSS sky130_fd_pr__res_high_po w=1 l=310
xmnsd nsw nsw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmnt nt nsw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmns ns SNSS nt VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 ad=180 as=180 pd=601.2 ps=601.2
xmno no SENSE nt VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 ad=180 as=180 pd=601.2 ps=601.2
xmpds ns ns VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmpms TRIMB ns VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2
xmpdo no no VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmpmo TRIMA no VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2
xmfo TRIMA NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=20 ad=180 as=180 pd=601.2 ps=601.2
xmfd TRIMB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=20 ad=180 as=180 pd=601.2 ps=601.2
xmco PI NCASC TRIMA VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcd dm NCASC TRIMB VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcgn lcg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcgp lcg lcg lcgs VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrcg VDD lcgs VSS sky130_fd_pr__res_high_po w=2 l=368
xrld VDD lds VSS sky130_fd_pr__res_high_po w=4 l=372
xmld ldc dm lds VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmldc dm lcg ldc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrlo VDD los VSS sky130_fd_pr__res_high_po w=4 l=372
xmlo loc dm los VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmloc PI lcg loc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrz PI pz VSS sky130_fd_pr__res_high_po w=2 l=132
xci pz VDD sky130_fd_pr__cap_mim_m3_1 w=228 l=228
xrop VDD cops VSS sky130_fd_pr__res_high_po w=2 l=124
xmop CMOP PI cops VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xron VDD cons VSS sky130_fd_pr__res_high_po w=2 l=124
xmon CMON PI cons VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
.ends renflo_cm_gm_offset

.control
set num_threads=1
let seg = 100u
let first = 400u
let hold = 400u
let stop = first + 64*seg + hold
tran 1u $&stop 0 5u

let common = (v(outp) + v(outn))/2 - v(agnd)
let common_ref = (v(outpr) + v(outnr))/2 - v(agnd)
let idac = i(vdacvdd) + i(vdacagnd)
let itrim = i(vtrimb) - i(vtrima)

* common mode, trim current and DAC current at the end of every segment, code -32 first
* A failed meas keeps the marker set here, and the figures below are then skipped.
let codes = 64
let vcm = vector(codes)
let trim = vector(codes)
let current = vector(codes)
let failed = 0
let k = 0
while k lt codes
  let t_end = first + (k + 1)*seg
  let t_start = t_end - 20u
  let vcm_k = 1e30
  let trim_k = 1e30
  let current_k = 1e30
  meas tran vcm_k avg common from=$&t_start to=$&t_end
  meas tran trim_k avg itrim from=$&t_start to=$&t_end
  meas tran current_k avg idac from=$&t_start to=$&t_end
  if vcm_k ge 1e30 or trim_k ge 1e30 or current_k ge 1e30
    let failed = 1
  end
  let vcm[k] = vcm_k
  let trim[k] = trim_k
  let current[k] = current_k
  let k = k + 1
end

* code 0 after the walk, and the reference driver at both offsets
let t_hold_start = stop - 20u
let t_low_end = first + 32*seg
let t_low_start = t_low_end - 20u
let trim_zero = 1e30
let current_zero = 1e30
let reference_low = 1e30
let reference_high = 1e30
meas tran trim_zero avg itrim from=$&t_hold_start to=$&stop
meas tran current_zero avg idac from=$&t_hold_start to=$&stop
meas tran reference_low avg common_ref from=$&t_low_start to=$&t_low_end
meas tran reference_high avg common_ref from=$&t_hold_start to=$&stop
if trim_zero ge 1e30 or current_zero ge 1e30 or reference_low ge 1e30 or reference_high ge 1e30
  let failed = 1
end

* The trim current, differential into the preamplifier's folding nodes, is taken to
* an input offset by the common mode's slope against it from code -16 to -8, over
* the reference driver's slope against its known offset. Both spans sit in the
* linear range, and the trim current keeps the walk's steps clear of the common
* mode's bend near the top codes.
if failed eq 0
  let vos_low = -0.8m
  let vos_high = -0.4m
  let slope_reference = (reference_high - reference_low)/(vos_high - vos_low)
  let slope_trim = (vcm[24] - vcm[16])/(trim[24] - trim[16])
  let ohms = slope_trim/slope_reference
  let value = (trim - trim_zero)*ohms
  let steps = trim[1,63] - trim[0,62]
  let step_current = (trim[63] - trim[0])/63
  let dnl = steps/step_current - 1
  let step_uv = step_current*ohms*1e6
  let fullscale_pos_uv = value[63]*1e6
  let fullscale_neg_uv = value[0]*1e6
  let dnl_worst_lsb = vecmax(abs(dnl))
  let step_min_lsb = vecmin(steps)/step_current
  let step_na = step_current*1e9
  let vcm_step_mv = (vcm[40] - vcm[24])/16*1e3
  let idac_zero_ua = current_zero*1e6
  let idac_max_ua = vecmax(current)*1e6
  echo "step_uv = $&step_uv"
  echo "fullscale_pos_uv = $&fullscale_pos_uv"
  echo "fullscale_neg_uv = $&fullscale_neg_uv"
  echo "dnl_worst_lsb = $&dnl_worst_lsb"
  echo "step_min_lsb = $&step_min_lsb"
  echo "step_na = $&step_na"
  echo "vcm_step_mv = $&vcm_step_mv"
  echo "idac_zero_ua = $&idac_zero_ua"
  echo "idac_max_ua = $&idac_max_ua"
end
.endc
.end
