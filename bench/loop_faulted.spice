Renflo loop bench with a grounded leg: common-mode loop gain
.include netlist/renflo.spice
.include bench/loop_probed.spice

* The live leg's load is a parameter, because these margins follow its current.
.param rlive=20k

* supply and the AGND source; each driver gets its own AGND network and IREF
vdd VDD 0 {vdd}
vccd VCCD 0 {vccd}
vagnd agsrc 0 {vdd/2}

* OUT- grounded, OUT+ loaded and 1 V above it (at 20 kOhm)
xag4 agsrc agnd4 agnd_reference
xref4 VDD iref4 reference
vemf4 emf4 agnd4 0.5
rs4 emf4 inp4 100
xdut4 VDD 0 agnd4 iref4 inp4 agnd4 outp4 outn4 VCCD renflo_probed
rlp4 outp4 agnd4 {rlive}
clp4 outp4 agnd4 100p
vgn4 outn4 0 0

* OUT- grounded and OUT+ clipped at VSS by the negative input peak
xag5 agsrc agnd5 agnd_reference
xref5 VDD iref5 reference
vemf5 emf5 agnd5 -1
rs5 emf5 inp5 100
xdut5 VDD 0 agnd5 iref5 inp5 agnd5 outp5 outn5 VCCD renflo_probed
rlp5 outp5 agnd5 {rlive}
clp5 outp5 agnd5 100p
vgn5 outn5 0 0

.control
set num_threads=1
op

* common-mode loop with a grounded leg
alter @i.xdut4.icmp[acmag] = 1
alter @i.xdut4.icmn[acmag] = 1
alter @i.xdut5.icmp[acmag] = 1
alter @i.xdut5.icmn[acmag] = 1
* From 10 Hz, because with a light live load the grounded loop can cross below 1 kHz.
ac dec 40 10 1g

let tcm4 = -(i(v.xdut4.vrp) + i(v.xdut4.vrn)) / (i(v.xdut4.vfp) + i(v.xdut4.vfn))
let tcm5 = -(i(v.xdut5.vrp) + i(v.xdut5.vrn)) / (i(v.xdut5.vfp) + i(v.xdut5.vfn))

* Each state's margin is the worst over all of its 0 dB crossings, because a grounded
* or clipped leg can give the loop more than one.
foreach n 4 5
  let tcm = tcm$n
  source $ROOT/bench/margin_scan.cir
  if pm_min lt 1000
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
