Margin scan case: T = sqrt(2) fc / (jf (1 + jf/fc)) with fc = 1 MHz, margin exactly 45 deg
.control
source tests/cases/margin_scan/sweep.cir
let tcm = sqrt(2)*1meg/(j(frequency)*(1 + j(frequency/1meg)))
source bench/margin_scan.cir
echo "pm = $&pm_min"
.endc
.end
