* Renflo testbench supply and references
* AGND is half of VDD behind 10 ohm and 1 uF, so it follows a supply ramp.
* IREF has its own source so that the VDD current is the driver's alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vccd VCCD 0 {vccd}
eagnd agnd_ref 0 VDD 0 0.5
ragnd agnd_ref AGND 10
cagnd AGND VSS 1u
vrefsupply ref_supply 0 {vdd}
iref ref_supply IREF 10u
rref ref_supply IREF 10meg
