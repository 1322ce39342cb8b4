Renflo startup: idle outputs after a 20 us supply ramp
.include netlist/renflo.spice

* ramped supplies
* The 1.8 V logic supply may come up well after VDD or well before it, which
* vccd_delay sets (negative for VCCD first). Until VCCD is up the trim pins read low.
.param vccd_delay=0
.param shift={vccd_delay}
.param vdd_start={max(0, -shift)}
.param vccd_start={max(0, shift)}
.csparam stop_time={max(vdd_start, vccd_start) + 300u}
vdd VDD 0 pwl(0 0 {vdd_start+1n} 0 {vdd_start+20u} {vdd})
vss VSS 0 0
vccd VCCD 0 pwl(0 0 {vccd_start+1n} 0 {vccd_start+20u} {vccd})
eagnd agnd_ref 0 VDD 0 0.5
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u

* IREF reference
* A reference on the same supply gives no current until VDD rises, so IREF
* scales with the ramp and reaches 10 uA only at its end.
vrefsupply ref_supply 0 pwl(0 0 {vdd_start+1n} 0 {vdd_start+20u} {vdd})
giref ref_supply IREF ref_supply 0 {10u/vdd}
rref ref_supply IREF 10meg

* idle source
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1
tran 0.5u $&stop_time 0 0.5u

let vod = abs(v(outp) - v(outn))
let common = abs((v(outp) + v(outn))/2 - v(agnd))
let outside_vod = vod gt 10m
let outside_common = common gt 0.5
let final = length(vod) - 1

* supply at 90%
let level = 0.9*vecmax(v(vdd))
let supply_up = -1
meas tran supply_up when v(vdd)=$&level rise=1

* The outputs settle at the last crossing of either window edge, or at the
* 90% point if that is later. A window that is never left has no crossing
* for meas to find, so it is measured only when a sample lies outside it,
* and only when the run ends inside both windows.
let settled = supply_up
let valid = supply_up gt 0 and outside_vod[final] eq 0 and outside_common[final] eq 0
if valid and vecmax(outside_vod) gt 0
  let vod_exit = -1
  meas tran vod_exit when vod=10m cross=LAST
  let valid = valid and vod_exit gt 0
  if vod_exit gt settled
    let settled = vod_exit
  end
end
if valid and vecmax(outside_common) gt 0
  let common_exit = -1
  meas tran common_exit when common=0.5 cross=LAST
  let valid = valid and common_exit gt 0
  if common_exit gt settled
    let settled = common_exit
  end
end

if valid
  let settle_us = (settled - supply_up)*1e6
  echo "settle_us = $&settle_us"
end
let vcm_v = (v(outp)[final] + v(outn)[final])/2 - v(agnd)[final]
echo "vcm_v = $&vcm_v"
.endc
.end
