Margin scan case: T = 10 / (1 + jf/100k), one crossing, margin 95.74 deg
.control
source tests/cases/margin_scan/sweep.cir
let tcm = 10/(1 + j(frequency/100k))
source bench/margin_scan.cir
echo "pm = $&pm_min"
.endc
.end
