Margin scan case: four crossings with margins 80, 60, 40 and 20 deg, the worst last
* |T| = 10 cos(pi (x - 3)) dB and phase -90 - 20 (x - 3) deg, x = log10(f)
.control
source tests/cases/margin_scan/sweep.cir
let magnitude = 10^((10*cos(pi*(x - 3)))/20)
let phase = (-90 - 20*(x - 3))*pi/180
let tcm = magnitude*(cos(phase) + j(sin(phase)))
source bench/margin_scan.cir
echo "pm = $&pm_min"
.endc
.end
