Renflo trim_load: on-resistance of each leg 0.2 V either side of AGND, off leakage and capacitance with the pins at 0, AGND and VDD and 0.3 V beyond the rails
.include netlist/renflo_trim_load.spice

* supply and AGND as in the driver's testbenches
vdd VDD 0 {vdd}
vss VSS 0 0
eagnd agnd_ref 0 VDD 0 0.5
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u

* pins driven through 50 ohm, as the build-out resistors do, with ammeters
vp drivep VSS dc 0 ac 1
rsourcep drivep drivep_r 50
vmeasp drivep_r OUTP 0
vn driven VSS dc 0
rsourcen driven driven_r 50
vmeasn driven_r OUTN 0

* enable from 5 V logic, 2 ns edges through 1 kOhm, rising at 2 us
ven enable VSS pulse(0 {vdd} 2u 2n 2n 1 2)
renable enable EN 1k

xdut VDD VSS AGND OUTP OUTN EN renflo_trim_load

.control
set num_threads=1

* Figures that must outlive a plot are kept in variables, since each analysis
* starts a new plot.

* off: pins at opposite rails, at AGND, and beyond the rails
op
let level = v(VDD)
set vsup = $&level
let level = v(VDD)/2
set mid = $&level
let level = v(VDD) + 0.3
set above = $&level
let leak = abs(i(vmeasp))
set leak_0 = $&leak
let leak = abs(i(vmeasn))
set leak_vdd = $&leak

alter vp dc = $vsup
alter vn dc = 0
op
let leak = max($leak_0, abs(i(vmeasn)))
set leak_0 = $&leak
let leak = max($leak_vdd, abs(i(vmeasp)))
set leak_vdd = $&leak

alter vp dc = $mid
alter vn dc = $mid
op
let leak = max(abs(i(vmeasp)), abs(i(vmeasn)))
set leak_agnd = $&leak

alter vp dc = -0.3
alter vn dc = $above
op
let leak = max(abs(i(vmeasp)), abs(i(vmeasn)))
set leak_beyond = $&leak
alter vp dc = $above
alter vn dc = -0.3
op
let leak = max($leak_beyond, max(abs(i(vmeasp)), abs(i(vmeasn))))
set leak_beyond = $&leak

let leak_0_pa = 1e12*$leak_0
let leak_agnd_pa = 1e12*$leak_agnd
let leak_vdd_pa = 1e12*$leak_vdd
let leak_beyond_rails_pa = 1e12*$leak_beyond
echo "leak_0_pa = $&leak_0_pa"
echo "leak_agnd_pa = $&leak_agnd_pa"
echo "leak_vdd_pa = $&leak_vdd_pa"
echo "leak_beyond_rails_pa = $&leak_beyond_rails_pa"

* off capacitance at OUTP, 100 kHz, at the three pin levels
alter vn dc = $mid
set cap_high = -1
set cap_low = 1
foreach level 0 $mid $vsup
  alter vp dc = $level
  ac lin 1 100k 100k
  let cap = imag(i(vmeasp)/v(OUTP))/(2*3.14159265*1e5)
  let bound = max($cap_high, cap)
  set cap_high = $&bound
  let bound = min($cap_low, cap)
  set cap_low = $&bound
end
let cap_off_ff = 1e15*$cap_high
let cap_spread_ff = 1e15*($cap_high - $cap_low)
echo "cap_off_ff = $&cap_off_ff"
echo "cap_spread_ff = $&cap_spread_ff"

* on: both pins 0.2 V above AGND, then 0.2 V below, after the EN edge
set ron_worst = 0
set mismatch_worst = 0
set settled = 0
let level = $mid + 0.2
set high = $&level
let level = $mid - 0.2
set low = $&level
foreach level $high $low
  alter vp dc = $level
  alter vn dc = $level
  tran 2n 6u
  * A failed meas keeps the marker set here, and then nothing is printed.
  let ip = 0
  let in = 0
  let vpin = 0
  let vnin = 0
  let vref = 0
  meas tran ip find i(vmeasp) at=5.9u
  meas tran in find i(vmeasn) at=5.9u
  meas tran vpin find v(OUTP) at=5.9u
  meas tran vnin find v(OUTN) at=5.9u
  meas tran vref find v(AGND) at=5.9u
  if ip ne 0 and in ne 0
    let rp = (vpin - vref)/ip
    let rn = (vnin - vref)/in
    let worst = max($ron_worst, max(rp, rn))
    set ron_worst = $&worst
    let worst = max($mismatch_worst, 200*abs(rp - rn)/(rp + rn))
    set mismatch_worst = $&worst
    let count = $settled + 1
    set settled = $&count
  end
end
if $settled eq 2
  let ron_kohm = $ron_worst/1e3
  let ron_mismatch_pct = $mismatch_worst
  echo "ron_kohm = $&ron_kohm"
  echo "ron_mismatch_pct = $&ron_mismatch_pct"
end
.endc
.end
