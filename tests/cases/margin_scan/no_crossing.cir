Margin scan case: |T| = 0.5 everywhere, no crossing, so no margin is printed
.control
source tests/cases/margin_scan/sweep.cir
let tcm = 0.5/(1 + j(frequency/100k))
source bench/margin_scan.cir
if pm_min lt 1000
  echo "pm = $&pm_min"
end
.endc
.end
