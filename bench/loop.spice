Renflo loop bench: differential and common-mode loop gain
.include netlist/renflo.spice
.include bench/loop_probed.spice

* The standard, held and open loads are here; the grounded-leg states are in the
* loop_faulted bench. With all five drivers in one deck the operating point at ss
* with 5.5 V and -40 C failed Newton, gmin and source stepping and fell back to
* ngspice's transient op, whose state was not settled; each part alone converges.

* The standard load's capacitance is a parameter, so the same deck judges a cable
* (1 nF per leg is about 10 m).
.param cload=100p

* supply and the AGND source; each driver gets its own AGND network and IREF
vdd VDD 0 {vdd}
vccd VCCD 0 {vccd}
vagnd agsrc 0 {vdd/2}

* standard load
xag1 agsrc agnd1 agnd_reference
xref1 VDD iref1 reference
vemf1 emf1 agnd1 0
rs1 emf1 inp1 100
xdut1 VDD 0 agnd1 iref1 inp1 agnd1 outp1 outn1 VCCD renflo_probed
rlp1 outp1 agnd1 20k
clp1 outp1 agnd1 {cload}
rln1 outn1 agnd1 20k
cln1 outn1 agnd1 {cload}

* outputs held at AGND
xag2 agsrc agnd2 agnd_reference
xref2 VDD iref2 reference
vemf2 emf2 agnd2 0
rs2 emf2 inp2 100
xdut2 VDD 0 agnd2 iref2 inp2 agnd2 outp2 outn2 VCCD renflo_probed
vhp2 outp2 agnd2 0
vhn2 outn2 agnd2 0

* open outputs
xag3 agsrc agnd3 agnd_reference
xref3 VDD iref3 reference
vemf3 emf3 agnd3 0
rs3 emf3 inp3 100
xdut3 VDD 0 agnd3 iref3 inp3 agnd3 outp3 outn3 VCCD renflo_probed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* A margin is printed only where its crossover was found: a failed meas keeps
* the marker set just before it. The phase at crossover is taken into (-360, 0]
* before the margin is formed, because cph can drift by a turn over the sweep.

* The differential and the standard-load common-mode loop gain (dB, degrees) go
* into the run's folder as loop_differential.txt and loop_common_mode.txt, with
* one frequency column and a header line, for the datasheet plots.

* differential loop, standard load
alter @v.xdut1.vdmp[acmag] = 0.5
alter @v.xdut1.vdmn[acmag] = -0.5
ac dec 40 1k 1g
let tdm = -(v(xdut1.stagep) - v(xdut1.stagen)) / (v(xdut1.fbp) - v(xdut1.fbn))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
wrdata loop_differential.txt tdm_db tdm_ph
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
ac dec 40 1k 1g

let tcm1 = -(i(v.xdut1.vrp) + i(v.xdut1.vrn)) / (i(v.xdut1.vfp) + i(v.xdut1.vfn))
let tcm2 = -(i(v.xdut2.vrp) + i(v.xdut2.vrn)) / (i(v.xdut2.vfp) + i(v.xdut2.vfn))
let tcm3 = -(i(v.xdut3.vrp) + i(v.xdut3.vrn)) / (i(v.xdut3.vfp) + i(v.xdut3.vfn))

let fc_cm1 = -1
let tcm_db1 = db(tcm1)
let tcm_ph1 = 180/pi*cph(tcm1)
wrdata loop_common_mode.txt tcm_db1 tcm_ph1
meas ac fc_cm1 when tcm_db1=0 cross=last
if fc_cm1 gt 0
  let fc_cm_mhz = fc_cm1/1e6
  echo "fc_common_mode_mhz = $&fc_cm_mhz"
end

* Each load's margin is the worst over all of its 0 dB crossings.
foreach n 1 2 3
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
  end
end
.endc
.end
