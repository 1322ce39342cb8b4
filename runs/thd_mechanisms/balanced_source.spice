Renflo THD mechanisms, balanced_source: the EMF split into INP and INN
.include netlist/renflo.spice

* level in dB of full scale, EMF amplitude 10^(level/20) V peak
.param level=0

* supply, AGND and IREF references
.include bench/supply.spice

* source, half the EMF on each input in opposite phase, each through 100 ohm
* The summing nodes then carry almost no common mode.
vemfp EMFP AGND dc 0 sin(0 {pwr(10, level/20)/2} 1k)
rsourcep EMFP INP 100
vemfn EMFN AGND dc 0 sin(0 {-pwr(10, level/20)/2} 1k)
rsourcen EMFN INN 100

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD VSS VSS VSS VSS VSS VSS VSS VSS CMP renflo

* balanced load
rloadp OUTP AGND 20k
cloadp OUTP AGND 100p
rloadn OUTN AGND 20k
cloadn OUTN AGND 100p

.control
set num_threads=1
tran 0.5u 3m 0 0.5u

* harmonics of Vod over the last period, each against the fundamental
let vod = v(outp) - v(outn)
fourier 1k vod
let fundamental = fourier11[1][1]
let second = fourier11[1][2]
let third = fourier11[1][3]

* A failed fourier leaves zeros or no vector at all, so print nothing then.
if thd11 gt 0 and fundamental gt 0 and second gt 0 and third gt 0
  let thd_db = db(thd11/100)
  let h2_db = db(second/fundamental)
  let h3_db = db(third/fundamental)
  echo "thd_db = $&thd_db"
  echo "h2_db = $&h2_db"
  echo "h3_db = $&h3_db"
end
.endc
.end
