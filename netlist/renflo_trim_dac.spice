* renflo_trim_dac: common-mode trim, 6 bits in two's complement

.subckt renflo_trim_dac VDD VSS AGND PBIAS PCASC D0 D1 D2 D3 D4 D5 TRIMA TRIMB

* idle while every bit is low
xmip0 idle0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmip1 idle1 D1 idle0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmip2 idle2 D2 idle1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmip3 idle3 D3 idle2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmip4 idle4 D4 idle3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmip5 idle D5 idle4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmin0 idle D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin1 idle D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin2 idle D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin3 idle D3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin4 idle D4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin5 idle D5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmap active idle VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xman active idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* replica tail, 2 uA, 1/40 of the sense pair's tail
xmrt rtc PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmrtc rtd PCASC rtc VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmrts rt idle rtd VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* replica of the sense pair at its current density, 15/8 against 600/8
xmra rda AGND rt rt sky130_fd_pr__pfet_g5v0d10v5 w=15 l=8 ad=9 as=9 pd=31.2 ps=31.2
xmrb unit tap rt rt sky130_fd_pr__pfet_g5v0d10v5 w=15 l=8 ad=9 as=9 pd=31.2 ps=31.2

* mirror load; the difference of the pair's currents flows into the unit diode
xmna rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnb unit rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnu unit unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=20 ad=38.4 as=38.4 pd=129.2 ps=129.2
xmnoff unit idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gate step, 2% of AGND
xrdt AGND tap VSS sky130_fd_pr__res_high_po w=1 l=72
xrdb0 tap rdb0 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb1 rdb0 rdb1 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb2 rdb1 rdb2 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb3 rdb2 rdb3 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb4 rdb3 rdb4 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb5 rdb4 rdb5 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb6 rdb5 rdb6 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb7 rdb6 rdb7 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb8 rdb7 rdb8 VSS sky130_fd_pr__res_high_po w=1 l=380
xrdb9 rdb8 rdb9 VSS sky130_fd_pr__res_high_po w=1 l=380
xmds rdb9 active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* binary sinks; D5 crossed to TRIMA
xmu0 s0 unit u0a VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmu0b u0a unit u0b VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmu0c u0b unit u0c VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmu0d u0c unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xms0 TRIMB D0 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmu1 s1 unit u1a VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmu1b u1a unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xms1 TRIMB D1 s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmu2 s2 unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
xms2 TRIMB D2 s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmu3 s3 unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=9.6 as=9.6 pd=33.2 ps=33.2
xms3 TRIMB D3 s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmu4 s4 unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 ad=19.2 as=19.2 pd=65.2 ps=65.2
xms4 TRIMB D4 s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmu5 s5 unit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=20 ad=38.4 as=38.4 pd=129.2 ps=129.2
xms5 TRIMA D5 s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* wire loads
cw1 idle VSS 20f
cw2 active VSS 20f
cw3 rt VSS 20f
cw4 rda VSS 20f
cw5 unit VSS 30f
cw6 tap VSS 20f
cw7 TRIMA VSS 30f
cw8 TRIMB VSS 30f

.ends renflo_trim_dac
