# stb_ctrl inside the SpreadTrim Bias macro
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, at both Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads in the analog top
# clk, rst_n and core_ok come through kit buffers on vddd, comp from the kit NAND2 that reads the op-amp
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n core_ok}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports comp]
# one sg13g2_buf_1 input (2 fF) and the route across to the analog top
set_load 0.010 [all_outputs]

# comp settles during the two decision cycles of a trial, so it is given half a period before the sampling edge
set_input_delay -clock clk -max 500 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# The asynchronous inputs and the outputs carry a zero delay on clk for the timer's sake. The max delays below
# take over their setup (and recovery) checks.
set_input_delay -clock clk 0 [get_ports {core_ok rst_n}]
set_output_delay -clock clk 0 [all_outputs]

# core_ok has its own two-flop synchroniser, so only its route to the first stage is bounded.
set_max_delay -ignore_clock_latency 10 -from [get_ports core_ok]
set_false_path -hold -from [get_ports core_ok]

# The POR may be released at any time: in the cycle it lands, every register but the synchroniser's first
# stage loads its reset value again, so the release needs only a bounded route (recovery) and no removal check.
set_max_delay -ignore_clock_latency 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Nothing in the analog top is clocked, so each output gets a bound from its launching edge (either edge for
# eq): 20 ns keeps eq's half-period pulse within 4% of its width.
set_max_delay 20 -to [all_outputs]
