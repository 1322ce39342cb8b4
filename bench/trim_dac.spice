Renflo trim DAC: output common mode at every code, input at AGND, standard load, then the sense null at two codes with the pins held at AGND
.include netlist/renflo.spice
.include netlist/renflo_trim_dac.spice

* supply, AGND and IREF references
.include bench/supply.spice

* idle source
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

* driver as in the top cell, with the DAC on the preamplifier's folding nodes
xbias VDD VSS IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
xcore VDD VSS AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN ICMP ICMN ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core
xoutp VDD VSS GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD VSS GPN GNN ABP ABN STAGEN OUTN renflo_output
cw1 STAGEP VSS 50f
cw2 STAGEN VSS 50f
cw3 OUTP VSS 200f
cw4 OUTN VSS 200f
cw5 INP VSS 50f
cw6 INN VSS 50f

* DAC, with ammeters on its supply, AGND and outputs
vdacvdd VDD dacvdd 0
vdacagnd AGND dacagnd 0
vtrima TRIMA dac_a 0
vtrimb TRIMB dac_b 0
xdac dacvdd VSS dacagnd PBIAS PCASC D0 D1 D2 D3 D4 D5 dac_a dac_b renflo_trim_dac

* load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

* code walk from -32 to +31, one code per segment, then code 0
* The first segment and the hold at code 0 are longer because they follow start-up
* and a jump of 31 codes. The lower bits count as a binary counter, so every step
* of the walk, -1 to 0 included, is one code. The pulse counts stop the counter at
* the end of the walk.
.param seg=100u first=400u hold=400u
.param rise=100n
vd0 dsrc0 VSS pulse(0 {vdd} {first+seg} {rise} {rise} {seg-rise} {2*seg} 32)
vd1 dsrc1 VSS pulse(0 {vdd} {first+2*seg} {rise} {rise} {2*seg-rise} {4*seg} 16)
vd2 dsrc2 VSS pulse(0 {vdd} {first+4*seg} {rise} {rise} {4*seg-rise} {8*seg} 8)
vd3 dsrc3 VSS pulse(0 {vdd} {first+8*seg} {rise} {rise} {8*seg-rise} {16*seg} 4)
vd4 dsrc4 VSS pulse(0 {vdd} {first+16*seg} {rise} {rise} {16*seg-rise} {32*seg} 2)
vd5 dsrc5 VSS pwl(0 {vdd} {first+32*seg} {vdd} {first+32*seg+rise} 0)
rd0 dsrc0 D0 1k
rd1 dsrc1 D1 1k
rd2 dsrc2 D2 1k
rd3 dsrc3 D3 1k
rd4 dsrc4 D4 1k
rd5 dsrc5 D5 1k

* pins held at AGND for the sense-null operating points, open during the walk
rholdp OUTP AGND 1e15
rholdn OUTN AGND 1e15

.control
set num_threads=1
let seg = 100u
let first = 400u
let hold = 400u
let stop = first + 64*seg + hold
tran 1u $&stop 0 5u

let common = (v(outp) + v(outn))/2 - v(agnd)
let idac = i(vdacvdd) + i(vdacagnd)
let itrim = i(vtrimb) - i(vtrima)

* common mode, trim current and DAC current at the end of every segment, code -32 first
* A failed meas keeps the marker set here, and the figures below are then skipped.
let codes = 64
let vcm = vector(codes)
let trim = vector(codes)
let current = vector(codes)
let failed = 0
let k = 0
while k lt codes
  let t_end = first + (k + 1)*seg
  let t_start = t_end - 20u
  let vcm_k = 1e30
  let trim_k = 1e30
  let current_k = 1e30
  meas tran vcm_k avg common from=$&t_start to=$&t_end
  meas tran trim_k avg itrim from=$&t_start to=$&t_end
  meas tran current_k avg idac from=$&t_start to=$&t_end
  if vcm_k ge 1e30 or trim_k ge 1e30 or current_k ge 1e30
    let failed = 1
  end
  let vcm[k] = vcm_k
  let trim[k] = trim_k
  let current[k] = current_k
  let k = k + 1
end

* code 0 after the walk
let t_hold_start = stop - 20u
let trim_zero = 1e30
let current_zero = 1e30
meas tran trim_zero avg itrim from=$&t_hold_start to=$&stop
meas tran current_zero avg idac from=$&t_hold_start to=$&stop
if trim_zero ge 1e30 or current_zero ge 1e30
  let failed = 1
end
set walk = $curplot

* The preamplifier's null, V(SNSS) - V(SENSE), is the trim as a voltage at its input.
* With the pins held at AGND the pin-side node stays at AGND, so the null moves with
* the trim alone and not with a ratio error between the two level shifts times the
* output common mode. The operating points run at code -32, where every source
* starts, and at code 0.
alter rholdp = 1m
alter rholdn = 1m
op
let null_value = v(xcore.xgm2.snss) - v(sense)
set null_low = $&null_value
let trim_value = i(vtrimb) - i(vtrima)
set held_low = $&trim_value
alter @vd5[pwl] = [ 0 0 1 0 ]
op
let null_value = v(xcore.xgm2.snss) - v(sense)
set null_zero = $&null_value
let trim_value = i(vtrimb) - i(vtrima)
set held_zero = $&trim_value
setplot $walk

if failed eq 0
  let ohms = ($null_zero - $null_low)/($held_zero - $held_low)
  let value = (trim - trim_zero)*ohms
  let steps = trim[1,63] - trim[0,62]
  let step_current = (trim[63] - trim[0])/63
  let dnl = steps/step_current - 1
  let step_uv = step_current*ohms*1e6
  let fullscale_pos_uv = value[63]*1e6
  let fullscale_neg_uv = value[0]*1e6
  let dnl_worst_lsb = vecmax(abs(dnl))
  let step_min_lsb = vecmin(steps)/step_current
  let step_na = step_current*1e9
  let vcm_step_mv = (vcm[40] - vcm[24])/16*1e3
  let idac_zero_ua = current_zero*1e6
  let idac_max_ua = vecmax(current)*1e6
  echo "step_uv = $&step_uv"
  echo "fullscale_pos_uv = $&fullscale_pos_uv"
  echo "fullscale_neg_uv = $&fullscale_neg_uv"
  echo "dnl_worst_lsb = $&dnl_worst_lsb"
  echo "step_min_lsb = $&step_min_lsb"
  echo "step_na = $&step_na"
  echo "vcm_step_mv = $&vcm_step_mv"
  echo "idac_zero_ua = $&idac_zero_ua"
  echo "idac_max_ua = $&idac_max_ua"
end
.endc
.end
