create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% on every delay, late paths slower and early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Both inputs are asynchronous and enter through two-stage synchronisers, so no path from them is timed.
set_false_path -from [get_ports {rst_n fast_req}]

set_output_delay -max 20 -clock clk [get_ports {fast ready}]
set_output_delay -min 0 -clock clk [get_ports {fast ready}]
set_load 0.01 [get_ports {fast ready}]
