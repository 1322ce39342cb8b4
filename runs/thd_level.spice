Renflo thd_level: THD of Vod at a given level and frequency into the balanced load
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* Level in dB of full scale (1 V peak at EMF) and frequency are parameters, so
* one deck records THD against both.
.param level=0
.param freq=1k
.param amplitude={10**(level/20)}
.param period={1/freq}
.csparam freq={freq}
.csparam period={period}

* source
vemf EMF AGND dc 0 sin(0 {amplitude} {freq})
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

* three periods, the step a 2000th of one
let step = period/2000
let stop = 3*period
tran $&step $&stop 0 $&step

* fourier takes the last period of the run and leaves THD in percent in thd11
let vod = v(outp) - v(outn)
fourier $&freq vod

if thd11 gt 0
  let thd_db = db(thd11/100)
  echo "thd_db = $&thd_db"
end
.endc
.end
