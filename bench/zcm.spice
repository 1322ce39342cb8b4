Renflo zcm: common-mode output impedance at 1 kHz
.include netlist/renflo.spice

* supply, AGND and IREF references
.include bench/supply.spice

* idle source
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo

* both pins driven together from AGND, no load
vdrive drive AGND dc 0 ac 1
vsensep drive OUTP 0
vsensen drive OUTN 0

.control
set num_threads=1
ac lin 1 1k 1k

let zcm_kohm = mag((v(drive) - v(agnd))/(i(vsensep) + i(vsensen)))/1e3
echo "zcm_kohm = $&zcm_kohm"

* At 10 Hz the path integrates, so a negative real part here means a sample whose
* common mode runs to a rail with a light load.
ac lin 1 10 10
let zcm_real_10hz_kohm = real((v(drive) - v(agnd))/(i(vsensep) + i(vsensen)))/1e3
echo "zcm_real_10hz_kohm = $&zcm_real_10hz_kohm"
.endc
.end
