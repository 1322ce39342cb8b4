Renflo level_up: 1.8 V logic into 50 fF at 5 V, both power-up orders, IN high while VCCD is absent, VCCD lost
.include netlist/renflo_level_up.spice

.param t_vdd = 10u
.param t_vccd = 1m
.param in_early = {vccd}

* supplies: each ramps in 10 us, then VCCD falls slowly to 0.5 V from 1.2 ms and is held there
vdd VDD 0 pwl(0 0 {t_vdd} 0 {t_vdd + 10u} {vdd})
vccd VCCD 0 pwl(0 0 {t_vccd} 0 {t_vccd + 10u} {vccd} 1.2m {vccd} 1.3m 0.5 1.45m 0.5 1.46m 0)
vss VSS 0 0

* 1.8 V logic source, 2 ns edges through 1 kOhm
* IN sits at in_early until both supplies are up, pulses once, then stays high
* while VCCD is lost, and falls again at 1.5 ms.
vin drive VSS pwl(0 {in_early} 1.02m {in_early} 1.020002m 0 1.03m 0 1.030002m {vccd}
+ 1.04m {vccd} 1.040002m 0 1.05m 0 1.050002m {vccd} 1.5m {vccd} 1.500002m 0)
rsource drive IN 1k

xdut VDD VCCD VSS IN OUT renflo_level_up

* 5 V gate input and wire
cload OUT VSS 50f

.control
set num_threads=1

* VDD first, IN high while VCCD is absent
tran 1n 1.6m 0 200n
let half_in = vecmax(v(drive))/2
let half_out = vecmax(v(VDD))/2
let supply = -(i(vdd) + i(vccd))

* A failed meas keeps the marker set here, and then nothing is printed.
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(IN) val=$&half_in rise=1 td=1.025m targ v(OUT) val=$&half_out rise=1 td=1.025m
meas tran delay_fall trig v(IN) val=$&half_in fall=1 td=1.035m targ v(OUT) val=$&half_out fall=1 td=1.035m
if delay_rise gt 0 and delay_fall gt 0
  let delay_ns = 1e9*max(delay_rise, delay_fall)
  echo "delay_ns = $&delay_ns"
end

let supply_low = -2
let supply_high = -2
let supply_absent_high = -2
let supply_absent_low = -2
meas tran supply_low avg supply from=1.025m to=1.029m
meas tran supply_high avg supply from=1.035m to=1.039m
meas tran supply_absent_high avg supply from=0.5m to=0.9m
meas tran supply_absent_low avg supply from=1.55m to=1.6m
if supply_low gt -1 and supply_high gt -1 and supply_absent_high gt -1 and supply_absent_low gt -1
  let current_in_low_na = 1e9*abs(supply_low)
  let current_in_high_na = 1e9*abs(supply_high)
  let current_absent_na = 1e9*max(abs(supply_absent_high), abs(supply_absent_low))
  echo "current_in_low_na = $&current_in_low_na"
  echo "current_in_high_na = $&current_in_high_na"
  echo "current_absent_na = $&current_absent_na"
end

let out_absent = -1
let out_lost = -1
let vccd_lost = -1
meas tran out_absent max v(OUT) from=0 to=1m
meas tran out_lost max v(OUT) from=1.4m to=1.45m
meas tran vccd_lost find v(VCCD) when v(OUT)=$&half_out fall=1 td=1.1m
if out_absent gt -1 and out_lost gt -1 and vccd_lost gt -1
  let out_vdd_first_v = out_absent
  let out_after_loss_v = out_lost
  let vccd_loss_threshold_v = vccd_lost
  echo "out_vdd_first_v = $&out_vdd_first_v"
  echo "out_after_loss_v = $&out_after_loss_v"
  echo "vccd_loss_threshold_v = $&vccd_loss_threshold_v"
end

* VCCD first, IN low while VDD comes up, then the same pulse
alterparam t_vdd = 1m
alterparam t_vccd = 10u
alterparam in_early = 0
reset
tran 1n 1.1m 0 200n
let out_ramp = -1
let out_high = -1
meas tran out_ramp max v(OUT) from=0 to=1.02m
meas tran out_high find v(OUT) at=1.038m
if out_ramp gt -1 and out_high gt -1
  let out_vccd_first_v = out_ramp
  let out_high_vccd_first_v = out_high
  echo "out_vccd_first_v = $&out_vccd_first_v"
  echo "out_high_vccd_first_v = $&out_high_vccd_first_v"
end
.endc
.end
