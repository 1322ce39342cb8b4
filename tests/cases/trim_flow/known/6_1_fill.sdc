current_design renflo_trim
create_clock -name clk -period 100.0000 [get_ports {pins_in[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
