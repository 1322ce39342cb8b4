Margin scan case: the loop gain vector is never made, so the scan must print nothing
.control
source tests/cases/margin_scan/sweep.cir
source bench/margin_scan.cir
if pm_min lt 1000
  echo "pm = $&pm_min"
end
.endc
.end
