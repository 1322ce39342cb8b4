* run at ff, 5.5 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 
.temp 85
.param vdd=5.5
.include cells.spice
.subckt renflo_ota VDD VSS SUMP SUMN GPP GNP GPN GNN MILLP MILLN ICMP ICMN NBIAS NCASC PBIAS PCASC
xmt tailc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmtc tail PCASC tailc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmina ICMP SUMP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xminb ICMN SUMN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2
xmfp ICMP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2
xmfn ICMN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=8 ad=84 as=84 pd=281.2 ps=281.2
xmcp GNP NCASC ICMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmcn GNN NCASC ICMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmsp sp PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscp GPP PCASC sp VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmsn sn PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=96 as=96 pd=321.2 ps=321.2
xmscn GPN PCASC sn VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xcmpp MILLP GPP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmpn MILLP GNP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnp MILLN GPN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
xcmnn MILLN GNN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=35.35
cw1 tail VSS 20f
cw2 ICMP VSS 20f
cw3 ICMN VSS 20f
.ends renflo_ota
.subckt renflo_cm_gm VDD VSS AGND STAGEP STAGEN OUTP OUTN CMOP CMON NBIAS NCASC PBIAS PCASC
xrsp1 STAGEP rsp VSS sky130_fd_pr__res_high_po w=1 l=76
xrsp2 rsp SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn1 STAGEN rsn VSS sky130_fd_pr__res_high_po w=1 l=76
xrsn2 rsn SNSS VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb1 SNSS rsb1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb2 rsb1 rsb2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrsb3 rsb2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76
xrop1 OUTP rop VSS sky130_fd_pr__res_high_po w=1 l=76
xrop2 rop SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xron1 OUTN ron VSS sky130_fd_pr__res_high_po w=1 l=76
xron2 ron SNSO VSS sky130_fd_pr__res_high_po w=1 l=76
xrob1 SNSO rob1 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob2 rob1 rob2 VSS sky130_fd_pr__res_high_po w=1 l=76
xrob3 rob2 AGND VSS sky130_fd_pr__res_high_po w=1 l=76
xc3 SNSO AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpt ptc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=48 as=48 pd=161.2 ps=161.2
xmptc pt PCASC ptc VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2
xmss fo SNSS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2
xmso fd SNSO pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=120 as=120 pd=401.2 ps=401.2
xmovf fd PBIAS pt VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmfo fo NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmfd fd NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=48 as=48 pd=161.2 ps=161.2
xmco PI NCASC fo VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcd dm NCASC fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmcgn lcg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcgp lcg lcg lcgs VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrcg VDD lcgs VSS sky130_fd_pr__res_high_po w=2 l=738
xrld VDD lds VSS sky130_fd_pr__res_high_po w=2 l=368
xmld ldc dm lds VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmldc dm lcg ldc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrlo VDD los VSS sky130_fd_pr__res_high_po w=2 l=368
xmlo loc dm los VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xmloc PI lcg loc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xrz PI pz VSS sky130_fd_pr__res_high_po w=2 l=790
xci pz VDD sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xrop VDD cops VSS sky130_fd_pr__res_high_po w=2 l=368
xmop CMOP PI cops VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
xron VDD cons VSS sky130_fd_pr__res_high_po w=2 l=368
xmon CMON PI cons VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2 ad=33.6 as=33.6 pd=113.2 ps=113.2
cw1 SNSS VSS 30f
cw2 SNSO VSS 30f
cw3 PI VSS 20f
.ends renflo_cm_gm
.subckt renflo_feedback VSS INP INN SUMP SUMN STAGEP STAGEN
xrinp INP SUMP VSS sky130_fd_pr__res_high_po w=2 l=120.98
xrinn INN SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.59
xrfp1 STAGEN rfp VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfp2 rfp SUMP VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn1 STAGEP rfn VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn2 rfn SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.9
.ends renflo_feedback
.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN  GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f
.ends renflo
vdd VDD 0 {vdd}
vss VSS 0 0
eagnd agnd_ref 0 VDD 0 0.5
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u
vrefsupply ref_supply 0 {vdd}
iref ref_supply IREF 10u
rref ref_supply IREF 10meg
vemf EMF AGND dc 0 sin(0 1 1k)
rsource EMF INP 100
vinn INN AGND 0
xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p
.control
set num_threads=1
tran 1u 3m 0 1u
let vod = v(outp) - v(outn)
let error = abs(vod - 2*(v(emf) - v(agnd)))
let common = (v(outp) + v(outn))/2 - v(agnd)
let error_peak = -1
let common_mean = 1e30
meas tran error_peak max error from=2m to=3m
meas tran common_mean avg common from=2m to=3m
if error_peak ge 0
let error_mv = error_peak*1e3
echo "error_mv = $&error_mv"
end
if common_mean lt 1e30
echo "vcm_v = $&common_mean"
end
.endc
.param vdd=5.5
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
