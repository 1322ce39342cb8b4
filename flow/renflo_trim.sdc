# Constraints of renflo_trim for the stock flow
source /opt/signoff/sdc.tcl

# The controller runs from 1 MHz, where every path would pass by hundreds of
# nanoseconds. We constrain 100 ns instead, so the slack shows how far the logic is
# from trouble.
set period 100.0
create_clock -name clk -period $period [get_ports {pins_in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# host logic and level shifters
set inputs [get_ports {pins_in[10] pins_in[9] pins_in[8] pins_in[7] pins_in[6] pins_in[5] pins_in[4] pins_in[3] pins_in[2] pins_in[1]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {pins_in[0]}]
set_load 0.01 $outputs

# Port budgets count from the mean clock arrival at the registers, once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
