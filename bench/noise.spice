Renflo noise: differential output noise density at 1 kHz
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* source
vemf EMF AGND dc 0 ac 1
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
noise v(outp,outn) vemf lin 1 1k 1k

setplot noise1
let vod_noise_nv = onoise_spectrum*1e9
echo "vod_noise_nv = $&vod_noise_nv"
.endc
.end
