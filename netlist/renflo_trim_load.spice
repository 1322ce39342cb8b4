* renflo_trim_load: switched 20 kOhm search load from each output to AGND

.subckt renflo_trim_load VDD VSS AGND OUTP OUTN EN

* switch gate levels from EN
xmp1 enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn1 enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmp2 ens enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn2 ens enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* leg resistors at the pins, 19.5 kOhm
* The resistor takes the pin's swing, so the switch only ever sees a node that
* follows the pin through a resistor carrying no current while off.
xrp OUTP mp VSS sky130_fd_pr__res_high_po w=2 l=122
xrn OUTN mn VSS sky130_fd_pr__res_high_po w=2 l=122

* switches to AGND, a few hundred ohms
* L = 1 um keeps their off leakage at 85 C far below 1 nA.
xmsnp mp ens AGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmspp mp enb AGND VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmsnn mn ens AGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmspn mn enb AGND VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* wire loads
cw1 enb VSS 20f
cw2 ens VSS 20f
cw3 mp VSS 20f
cw4 mn VSS 20f

.ends renflo_trim_load
