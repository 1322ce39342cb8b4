Renflo function: full-scale 1 kHz sine into the balanced load
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* source
vemf EMF AGND dc 0 sin(0 1 1k)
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
tran 1u 3m 0 1u

let vod = v(outp) - v(outn)
let error = abs(vod - 2*(v(emf) - v(agnd)))
let common = (v(outp) + v(outn))/2 - v(agnd)

* A failed meas keeps the marker set here, and then nothing is printed.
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
.end
