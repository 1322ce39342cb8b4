* Worst phase margin over every 0 dB crossing of the loop gain in tcm, into pm_min
* Sourced by the loop testbench after its ac sweep. pm_min stays at 1000 where the
* gain never crosses 0 dB.
.control
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let pm_min = 1000
let k = 1
while k lt length(tcm_db)
  if (tcm_db[k-1] gt 0) ne (tcm_db[k] gt 0)
    let share = tcm_db[k-1]/(tcm_db[k-1] - tcm_db[k])
    let ph_k = tcm_ph[k-1] + share*(tcm_ph[k] - tcm_ph[k-1])
    let pm_k = 180 + ph_k - 360*ceil(ph_k/360)
    if pm_k lt pm_min
      let pm_min = pm_k
    end
  end
  let k = k + 1
end
.endc
