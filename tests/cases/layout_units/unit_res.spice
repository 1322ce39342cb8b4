* unit_res: p+ poly resistor drawn as two straight units in series
.subckt unit_res A B SUB
xr1 A B SUB sky130_fd_pr__res_high_po w=1 l=20
.ends
