Renflo iq: idle supply and reference current
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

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
tran 0.5u 200u 0 0.5u

* The reference has its own supply, so the two sources together carry
* exactly what the VDD and IREF pins draw.
let drawn = -(i(vdd) + i(vrefsupply))

* A failed meas keeps the marker set here, and then nothing is printed.
let drawn_mean = -1
meas tran drawn_mean avg drawn from=180u to=200u

if drawn_mean ge 0
  let idd_ma = drawn_mean*1e3
  echo "idd_ma = $&idd_ma"
end
.endc
.end
