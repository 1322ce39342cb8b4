Renflo trim_comp: SENSE behind 19 kOhm and 1.8 pF against AGND, input capacitance enabled and disabled, offset by bisection, decisions 1 mV to 0.4 V beside the offset, kickback, enabled and disabled current
.include netlist/renflo_bias.spice
.include netlist/renflo_trim_comp.spice

* supply, AGND and IREF references
.include bench/supply.spice
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias

* sense node as in the core: AGND plus a step source and a bisection offset
* The steps come a microsecond before each rising clock edge from 8 us on. The
* last one, 1 mV after -0.4 V, comes 3.5 us before its edge and shows that the
* preamplifier recovers from overload well inside a trial's settling time (about
* 256 us); with its 1 MOhm source resistors it takes longer than 1 us.
vbisect bisect AGND dc 0 ac 1
vstep sdrive bisect pwl(0 0 7u 0 7.01u 1m 11u 1m 11.01u -1m 15u -1m 15.01u 2m
+ 19u 2m 19.01u -2m 23u -2m 23.01u 0.4 27u 0.4 27.01u -0.4 28.5u -0.4 28.51u 1m)
rsense sdrive SENSE 19k
csense SENSE AGND 1.8p
vkick SENSE INP 0

* comparator supply through an ammeter
vsupply VDD VDDC 0

* 5 V logic: enable falls at 35 us, clock rises every 4 us from 4 us, 5 ns edges through 1 kOhm
ven enable VSS pwl(0 {vdd} 35u {vdd} 35.005u 0)
renable enable EN 1k
vclk clock VSS pulse(0 {vdd} 4u 5n 5n 2u 4u)
rclock clock CLK 1k

xdut VDDC VSS NBIAS EN CLK INP AGND OUT renflo_trim_comp

* level_down input and wire
cout OUT VSS 20f

.control
set num_threads=1

* Figures that must outlive a plot are kept in variables, since each analysis
* starts a new plot.

* input capacitance at 100 kHz, enabled with the clock low, then disabled
op
let level = v(VDD)/2
set half = $&level
let level = v(VDD)
set vsup = $&level
ac lin 1 100k 100k
let cap = 1e15*imag(i(vkick)/v(INP))/(2*3.14159265*1e5)
set cap_enabled = $&cap
alter @ven[pwl] = [ 0 0 1 0 ]
ac lin 1 100k 100k
let cap = 1e15*imag(i(vkick)/v(INP))/(2*3.14159265*1e5)
set cap_disabled = $&cap
alter @ven[pwl] = [ 0 $vsup 35e-6 $vsup 35.005e-6 0 ]
let cap_in_ff = max($cap_enabled, $cap_disabled)
let cap_in_disabled_ff = $cap_disabled
echo "cap_in_ff = $&cap_in_ff"
echo "cap_in_disabled_ff = $&cap_in_disabled_ff"

* offset: 14 halvings of +-20 mV, one decision each on a clock edge at 0.2 us
* The latch resolves a small imbalance in about a nanosecond, and with ngspice's
* default steps its own error decided, by up to 16 mV at ss_cold. Every decision
* here runs with steps of at most 0.2 ns.
alter @vclk[pulse] = [ 0 $vsup 0.2e-6 5e-9 5e-9 2e-6 4e-6 ]
set low = -0.02
set high = 0.02
set valid = 1
repeat 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vbisect dc = $middle
  tran 0.2n 0.5u 0 0.2n
  let out_level = -1
  meas tran out_level find v(OUT) at=0.5u
  if out_level lt -0.5
    set valid = 0
  end
  if out_level gt $half
    set high = $middle
  else
    set low = $middle
  end
end
let centre = ($low + $high)/2
set centre = $&centre
if $valid eq 1
  let offset_mv = 1e3*$centre
  echo "offset_mv = $&offset_mv"
end

* decisions, kickback and current, with the steps taken from the offset
alter vbisect dc = $centre
alter @vclk[pulse] = [ 0 $vsup 4e-6 5e-9 5e-9 2e-6 4e-6 ]
tran 0.2n 44u 0 0.2n
let half = $half
let decided = v(OUT) + v(xdut.outb)

* A failed meas keeps the marker set here, and then nothing is printed.
set delay_worst = 0
set delay_weak = 0
set resolved = 0
set wrong = 0
set edge = 8
foreach expect 1 0 1 0 1 0 1
  let start = ($edge - 0.5)*1e-6
  let sample = ($edge + 1.5)*1e-6
  let delay = -1
  let out_level = -1
  meas tran delay trig v(CLK) val=$half rise=1 td=$&start targ decided val=$half rise=1 td=$&start
  meas tran out_level find v(OUT) at=$&sample
  if delay gt 0
    let count = $resolved + 1
    set resolved = $&count
    let worst = max($delay_worst, delay)
    set delay_worst = $&worst
    if $edge lt 16
      let worst = max($delay_weak, delay)
      set delay_weak = $&worst
    end
  end
  if out_level gt $half and $expect eq 0
    let count = $wrong + 1
    set wrong = $&count
  end
  if out_level lt $half and $expect eq 1
    let count = $wrong + 1
    set wrong = $&count
  end
  let next = $edge + 4
  set edge = $&next
end
let unresolved_edges = 7 - $resolved
echo "unresolved_edges = $&unresolved_edges"
let wrong_decisions = $wrong
echo "wrong_decisions = $&wrong_decisions"
if $resolved eq 7
  let delay_ns = 1e9*$delay_worst
  let delay_1mv_ns = 1e9*$delay_weak
  echo "delay_ns = $&delay_ns"
  echo "delay_1mv_ns = $&delay_1mv_ns"
end

* kickback: largest excursion of the charge into INP within 1 us of an edge
let charge = integ(i(vkick))
set kick_enabled = 0
set kick_disabled = 0
set measured = 0
foreach edge 32 34 36 38
  let before = ($edge - 0.1)*1e-6
  let after = ($edge + 1)*1e-6
  let base = 0
  let top = 0
  let bottom = 0
  meas tran base find charge at=$&before
  meas tran top max charge from=$&before to=$&after
  meas tran bottom min charge from=$&before to=$&after
  let kick = max(abs(top - base), abs(bottom - base))
  if $edge lt 35
    let worst = max($kick_enabled, kick)
    set kick_enabled = $&worst
  else
    let worst = max($kick_disabled, kick)
    set kick_disabled = $&worst
  end
  let count = $measured + 1
  set measured = $&count
end
if $measured eq 4
  let kick_fc = 1e15*$kick_enabled
  let kick_disabled_fc = 1e15*$kick_disabled
  echo "kick_fc = $&kick_fc"
  echo "kick_disabled_fc = $&kick_disabled_fc"
end

* current: a clocked period, the clock held low and high, then disabled and clocked
let current_period = -1
let current_low = -1
let current_high = -1
let current_off = -1
meas tran current_period avg i(vsupply) from=28u to=32u
meas tran current_high avg i(vsupply) from=33.5u to=33.9u
meas tran current_low avg i(vsupply) from=34.5u to=34.9u
meas tran current_off avg i(vsupply) from=36u to=44u
if current_period gt -1 and current_low gt -1 and current_high gt -1 and current_off gt -1
  let current_enabled_ua = 1e6*max(current_period, max(current_low, current_high))
  let current_disabled_na = 1e9*abs(current_off)
  echo "current_enabled_ua = $&current_enabled_ua"
  echo "current_disabled_na = $&current_disabled_na"
end
.endc
.end
