Renflo noise: differential output noise density at 1 kHz
.include netlist/renflo.spice

* supply and references
vdd VDD 0 {vdd}
vss VSS 0 0
eagnd agnd_ref 0 VDD 0 0.5
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u
vrefsupply ref_supply 0 {vdd}
iref ref_supply IREF 10u
rref ref_supply IREF 10meg

* source
vemf EMF AGND dc 0 ac 1
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN renflo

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
