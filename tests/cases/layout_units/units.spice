* Layout units: currents through the extracted nfet, pfet and resistor, and the MIM capacitance
vdd VDD 0 {vdd}
vnfet VDD nd 0
xn nd nd 0 0 unit_nfet
vpfet ps VDD 0
xp 0 0 ps ps unit_pfet
vres VDD ra 0
xr ra 0 0 unit_res
vcap ct 0 dc 0 ac 1
xc ct 0 unit_cap

.control
op
let nfet = i(vnfet) * 1e6
let pfet = -i(vpfet) * 1e6
let res = i(vres) * 1e6
echo "nfet_ua = $&nfet"
echo "pfet_ua = $&pfet"
echo "res_ua = $&res"

* capacitance from the plate current at 1 MHz
ac lin 1 1e6 1e6
let cap = mag(i(vcap)) / (2 * pi * 1e6) * 1e15
echo "cap_ff = $&cap"
.endc
.end
