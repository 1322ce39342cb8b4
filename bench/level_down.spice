Renflo level_down: 5 V logic pulse into a 10 fF VCCD-logic input, then IN toggled with VCCD absent
.include netlist/renflo_level_down.spice

* supplies
vccd VCCD 0 {vccd}
vss VSS 0 0

* 5 V logic source, 2 ns edges through 1 kOhm, with an ammeter at IN
vin drive VSS pulse(0 {vdd} 1u 2n 2n 2u 4u)
rsource drive drive_r 1k
vsensein drive_r IN 0

xdut VCCD VSS IN OUT renflo_level_down

* a VCCD-logic gate input and its wire
cload OUT VSS 10f

.control
set num_threads=1
* with VCCD present
tran 0.1n 4.5u
let half_in = vecmax(v(drive))/2
let half_out = vecmax(v(VCCD))/2

* A failed meas keeps the marker set here, and then nothing is printed.
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(IN) val=$&half_in rise=1 targ v(OUT) val=$&half_out rise=1
meas tran delay_fall trig v(IN) val=$&half_in fall=1 targ v(OUT) val=$&half_out fall=1
if delay_rise gt 0 and delay_fall gt 0
  let delay_ns = 1e9*max(delay_rise, delay_fall)
  echo "delay_ns = $&delay_ns"
end

let supply = -i(vccd)
let supply_low = -2
let supply_high = -2
meas tran supply_low avg supply from=0.5u to=0.95u
meas tran supply_high avg supply from=2.5u to=2.95u
if supply_low gt -1 and supply_high gt -1
  let current_na = 1e9*max(abs(supply_low), abs(supply_high))
  echo "current_na = $&current_na"
end

* with VCCD absent: IN may only charge gates
alter vccd dc = 0
tran 0.1n 4.5u
let input = i(vsensein)
let in_low = -2
let in_high = -2
meas tran in_low avg input from=0.5u to=0.95u
meas tran in_high avg input from=2.5u to=2.95u
let out_peak = -1
meas tran out_peak max v(OUT) from=0 to=4.5u
if in_low gt -1 and in_high gt -1 and out_peak gt -1
  let in_current_absent_na = 1e9*max(abs(in_low), abs(in_high))
  let out_absent_v = out_peak
  echo "in_current_absent_na = $&in_current_absent_na"
  echo "out_absent_v = $&out_absent_v"
end
.endc
.end
