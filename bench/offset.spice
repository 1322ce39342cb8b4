Renflo offset: differential output with the input at AGND
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* idle source
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo

* balanced load, 20 kOhm unless a lighter one is asked for
.param rload=20k
rloadp OUTP AGND {rload}
cloadp OUTP AGND 100p
rloadn OUTN AGND {rload}
cloadn OUTN AGND 100p

.control
set num_threads=1
tran 0.5u 200u 0 0.5u

let vod = abs(v(outp) - v(outn))
let common = (v(outp) + v(outn))/2 - v(agnd)

* A failed meas keeps the marker set here, and then nothing is printed.
let vod_mean = -1
let common_mean = 1e30
meas tran vod_mean avg vod from=180u to=200u
meas tran common_mean avg common from=180u to=200u

if vod_mean ge 0
  let vod_mv = vod_mean*1e3
  echo "vod_mv = $&vod_mv"
end
if common_mean lt 1e30
  echo "vcm_v = $&common_mean"
end
.endc
.end
