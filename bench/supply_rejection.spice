Renflo supply_rejection: 1 V ac on VDD with the input at AGND and a clean AGND
.include netlist/renflo.spice

* VDD carries the ac. AGND and IREF have their own clean sources, so what reaches
* the outputs came through the driver.
vdd VDD 0 dc {vdd} ac 1
vss VSS 0 0
vccd VCCD 0 {vccd}
vagnd agnd_ref 0 {vdd/2}
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u
vrefsupply ref_supply 0 {vdd}
iref ref_supply IREF 10u
rref ref_supply IREF 10meg

* input at AGND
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
ac dec 20 100 1meg

let vod = mag(v(outp) - v(outn))
let vcm = mag((v(outp) + v(outn))/2 - v(agnd))

* A failed meas keeps the marker set here, and then nothing is printed.
let vod_1k = -1
let vod_100k = -1
let vcm_1k = -1
meas ac vod_1k find vod at=1k
meas ac vod_100k find vod at=100k
meas ac vcm_1k find vcm at=1k

* rejection of the differential output against the 1 V on VDD, positive in dB
if vod_1k gt 0
  let rejection_1khz_db = -20*log10(vod_1k)
  echo "rejection_1khz_db = $&rejection_1khz_db"
end
if vod_100k gt 0
  let rejection_100khz_db = -20*log10(vod_100k)
  echo "rejection_100khz_db = $&rejection_100khz_db"
end

* gain from VDD to the output common mode, negative in dB
if vcm_1k gt 0
  let common_mode_1khz_db = 20*log10(vcm_1k)
  echo "common_mode_1khz_db = $&common_mode_1khz_db"
end
.endc
.end
