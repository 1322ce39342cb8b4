Renflo loop bench: differential and common-mode loop gain
.include netlist/renflo.spice

* driver with its loops opened at the probes
* The differential probe sits in series with Rf, where the stage drives 10 kOhm.
* The common-mode probe sits between Gm2's outputs and the folding nodes, where a
* high-impedance drain drives a low-impedance source. Neither probe opens the Miller
* loops or the sense taps, so both the stage and the pin terms stay closed.
.subckt renflo_probed VDD VSS AGND IREF INP INN OUTP OUTN

xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN FBP FBN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output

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

* supplies and references
* Each driver has its own AGND, because the probe currents of one driver would
* otherwise move the shared AGND and disturb the loops of the others.
vdd VDD 0 {vdd}
vagnd agsrc 0 {vdd/2}
.subckt agnd_reference SRC AGND
ragnd SRC AGND 10
cagnd AGND 0 1u
.ends agnd_reference
.subckt reference VDD IREF
iref VDD IREF 10u
rref VDD IREF 10meg
.ends reference

* standard load
xag1 agsrc agnd1 agnd_reference
xref1 VDD iref1 reference
vemf1 emf1 agnd1 0
rs1 emf1 inp1 100
xdut1 VDD 0 agnd1 iref1 inp1 agnd1 outp1 outn1 renflo_probed
rlp1 outp1 agnd1 20k
clp1 outp1 agnd1 100p
rln1 outn1 agnd1 20k
cln1 outn1 agnd1 100p

* outputs held at AGND
xag2 agsrc agnd2 agnd_reference
xref2 VDD iref2 reference
vemf2 emf2 agnd2 0
rs2 emf2 inp2 100
xdut2 VDD 0 agnd2 iref2 inp2 agnd2 outp2 outn2 renflo_probed
vhp2 outp2 agnd2 0
vhn2 outn2 agnd2 0

* open outputs
xag3 agsrc agnd3 agnd_reference
xref3 VDD iref3 reference
vemf3 emf3 agnd3 0
rs3 emf3 inp3 100
xdut3 VDD 0 agnd3 iref3 inp3 agnd3 outp3 outn3 renflo_probed

* OUT- grounded, OUT+ loaded and 1 V above it
xag4 agsrc agnd4 agnd_reference
xref4 VDD iref4 reference
vemf4 emf4 agnd4 0.5
rs4 emf4 inp4 100
xdut4 VDD 0 agnd4 iref4 inp4 agnd4 outp4 outn4 renflo_probed
rlp4 outp4 agnd4 20k
clp4 outp4 agnd4 100p
vgn4 outn4 0 0

* OUT- grounded and OUT+ clipped at VSS by the negative input peak
xag5 agsrc agnd5 agnd_reference
xref5 VDD iref5 reference
vemf5 emf5 agnd5 -1
rs5 emf5 inp5 100
xdut5 VDD 0 agnd5 iref5 inp5 agnd5 outp5 outn5 renflo_probed
rlp5 outp5 agnd5 20k
clp5 outp5 agnd5 100p
vgn5 outn5 0 0

.control
set num_threads=1
op

* A margin is printed only where its crossover was found: a failed meas keeps
* the marker set just before it. The phase at crossover is taken into (-360, 0]
* before the margin is formed, because cph can drift by a turn over the sweep.

* differential loop, standard load
alter @v.xdut1.vdmp[acmag] = 0.5
alter @v.xdut1.vdmn[acmag] = -0.5
ac dec 40 1k 1g
let tdm = -(v(xdut1.stagep) - v(xdut1.stagen)) / (v(xdut1.fbp) - v(xdut1.fbn))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let fc_dm = -1
meas ac fc_dm when tdm_db=0 cross=last
if fc_dm gt 0
  meas ac ph_dm find tdm_ph at=fc_dm
  let pm_dm = 180 + ph_dm - 360*ceil(ph_dm/360)
  let fc_dm_mhz = fc_dm/1e6
  echo "pm_differential_deg = $&pm_dm"
  echo "fc_differential_mhz = $&fc_dm_mhz"
end

* common-mode loop, every load
alter @v.xdut1.vdmp[acmag] = 0
alter @v.xdut1.vdmn[acmag] = 0
alter @i.xdut1.icmp[acmag] = 1
alter @i.xdut1.icmn[acmag] = 1
alter @i.xdut2.icmp[acmag] = 1
alter @i.xdut2.icmn[acmag] = 1
alter @i.xdut3.icmp[acmag] = 1
alter @i.xdut3.icmn[acmag] = 1
alter @i.xdut4.icmp[acmag] = 1
alter @i.xdut4.icmn[acmag] = 1
alter @i.xdut5.icmp[acmag] = 1
alter @i.xdut5.icmn[acmag] = 1
ac dec 40 1k 1g

let tcm1 = -(i(v.xdut1.vrp) + i(v.xdut1.vrn)) / (i(v.xdut1.vfp) + i(v.xdut1.vfn))
let tcm2 = -(i(v.xdut2.vrp) + i(v.xdut2.vrn)) / (i(v.xdut2.vfp) + i(v.xdut2.vfn))
let tcm3 = -(i(v.xdut3.vrp) + i(v.xdut3.vrn)) / (i(v.xdut3.vfp) + i(v.xdut3.vfn))
let tcm4 = -(i(v.xdut4.vrp) + i(v.xdut4.vrn)) / (i(v.xdut4.vfp) + i(v.xdut4.vfn))
let tcm5 = -(i(v.xdut5.vrp) + i(v.xdut5.vrn)) / (i(v.xdut5.vfp) + i(v.xdut5.vfn))

let fc_cm1 = -1
let tcm_db1 = db(tcm1)
meas ac fc_cm1 when tcm_db1=0 cross=last
if fc_cm1 gt 0
  let fc_cm_mhz = fc_cm1/1e6
  echo "fc_common_mode_mhz = $&fc_cm_mhz"
end

* Each load's margin is the worst over all of its 0 dB crossings, because a grounded
* or clipped leg can give the loop more than one.
foreach n 1 2 3 4 5
  let tcm = tcm$n
  source $ROOT/bench/margin_scan.cir
  if pm_min lt 1000
    if $n eq 1
      echo "pm_common_mode_deg = $&pm_min"
    end
    if $n eq 2
      echo "pm_cm_held_deg = $&pm_min"
    end
    if $n eq 3
      echo "pm_cm_open_deg = $&pm_min"
    end
    if $n eq 4
      echo "pm_cm_grounded_deg = $&pm_min"
    end
    if $n eq 5
      echo "pm_cm_clipped_deg = $&pm_min"
    end
  end
end
.endc
.end
