* renflo_output: class-AB output leg with floating control and 50 ohm build-out

.subckt renflo_output VDD VSS GP GN ABP ABN STAGE OUT

* output pair, about 400 uA quiescent each
* L = 1 um, because at 0.5 um DIBL keeps the PMOS of a grounded leg conducting with 5 V across it.
xmp STAGE GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 ad=360 as=360 pd=1201.2 ps=1201.2
xmn STAGE GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2

* floating class-AB control, 20 uA each, twice the replicas in renflo_bias
* Vov near 0.8 V, so that taking all of the branch current turns the other output
* device almost off. A grounded leg then sources little more than the receiver asks for.
* The PMOS sits in its own well on GP. With its body at VDD and about 3 V from GP to
* GN at 5.5 V and -40 C, impact ionization took 7% of its drain current into the well.
* That loss follows the pair's current, so a grounded leg's gate node became a
* negative conductance near -250 kOhm, an open-loop pole near 160 kHz in the
* common-mode loop. In a well on its source the current stays in the pair.
xmabp GN ABP GP GP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmabn GP ABN GN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* gate-drive clamps, two Vt from the rail
* They hold a clipped leg's integrator near saturation, so it recovers at once. The
* NMOS of a clipped leg still reaches about 60 ohm at ff_hot, and the wind-up is about
* half that of three Vt, so a clipped leg lets go sooner at clip exit.
xmcn1 GN GN cn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xmcn2 cn1 cn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
xmcp1 GP GP cp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=15 as=15 pd=51.2 ps=51.2
xmcp2 cp1 cp1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=15 as=15 pd=51.2 ps=51.2

* lead branches into the gates
* With a cable on the pin (1 nF per leg) the stage's output resistance under its own
* Miller loop, about 150 ohm, puts a pole near the crossover of both loops. Below its
* zero each branch adds Miller capacitance, and above it only the resistor is left,
* so the loops give up about 10 dB of gain at 1 kHz and get their phase back from
* 70 kHz up. The GP branch is the large one because its zero also lifts the margin
* of the common-mode loop with a grounded leg, which crosses near 100 kHz.
xcgp STAGE leadp sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrgp leadp GP VSS sky130_fd_pr__res_high_po w=1 l=860
xcgn STAGE leadn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrgn leadn GN VSS sky130_fd_pr__res_high_po w=1 l=121.8

* build-out, 50 ohm
xrbo STAGE OUT sky130_fd_pr__res_generic_po w=10 l=10.3

* wire loads, 0.1 fF per um of estimated route: 20 to 30 fF inside a block,
* 50 fF for a stage node, 200 fF for a pin net
cw1 GP VSS 20f
cw2 GN VSS 20f
cw3 STAGE VSS 50f
cw4 leadp VSS 20f
cw5 leadn VSS 20f

.ends renflo_output
