* Frequency axis for the margin-scan cases, 40 points per decade from 1 kHz to 10 MHz
* Each case deck sources this, builds tcm from the frequency vector and then sources
* bench/margin_scan.cir, the same file that the loop testbench uses.
r1 a 0 1k
v1 a 0 dc 0 ac 1
.control
ac dec 40 1k 10meg
let x = log10(frequency)
.endc
