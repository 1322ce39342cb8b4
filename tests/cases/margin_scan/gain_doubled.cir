Margin scan case: T = 20 / (1 + jf/100k), the single pole with twice the gain, margin 92.87 deg
.control
source tests/cases/margin_scan/sweep.cir
let tcm = 20/(1 + j(frequency/100k))
source bench/margin_scan.cir
echo "pm = $&pm_min"
.endc
.end
