* unit_cap: MIM capacitor, top plate first
.subckt unit_cap TOP BOT
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
