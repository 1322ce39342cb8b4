Renflo clip: full-scale 1 kHz sine with OUTN grounded at VSS
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* source
vemf EMF AGND dc 0 sin(0 1 1k)
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo

* OUTP loaded as usual, OUTN shorted to VSS, both through ammeters
vsensep OUTP loadp 0
rloadp loadp AGND 20k
cloadp loadp AGND 100p
vsensen OUTN VSS 0

.control
set num_threads=1
tran 1u 3m 0 1u

let common = abs(i(vsensep) + i(vsensen))

* A failed meas keeps the marker set here, and then nothing is printed.
let common_peak = -1
meas tran common_peak max common from=1m to=3m

if common_peak ge 0
  let peak_cm_ua = common_peak*1e6
  echo "peak_cm_ua = $&peak_cm_ua"
end
.endc
.end
