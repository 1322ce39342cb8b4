Renflo thd: 4 Vpp differential at 1 kHz into the balanced load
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
tran 0.5u 3m 0 0.5u

* fourier takes the last period of the run and leaves THD in percent in thd11
let vod = v(outp) - v(outn)
fourier 1k vod

if thd11 gt 0
  let thd_db = db(thd11/100)
  echo "thd_db = $&thd_db"
end
.endc
.end
