# jormash_dig: timing constraints for the stock flow and for flow/run.sh's own timing report.
#
# clk is phi2's rising edge at 2.56 MHz. y1 and y2 come from the comparators' SR latches: they
# change after phi1's rising edge, about half a period (185 ns phi2 plus a 4-12 ns gap) after
# clk, and are settled 20 ns later at most (the decision-and-latch budget at ss_cold). They
# hold until the next phi1, half a period after the capturing edge.
current_design jormash_dig

set period 390.625
create_clock -name clk -period $period [get_ports clk]
# Setup: the clock generator's jitter and the spread of its edge; hold is judged on one edge,
# where jitter does not count: 0.1 ns for the tree's skew beyond what the timer sees.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Latest change of y1, y2: 189 ns (phi1's earliest rise, 185 + 4 ns gap) + 20 ns of decision
# and latch, rounded up to 220 ns. Earliest change after clk: phi1's rise, no sooner than
# 185 ns; 150 ns keeps a margin for the clock generator's own spread.
set_input_delay -clock clk -max 220 [get_ports {y1 y2}]
set_input_delay -clock clk -min 150 [get_ports {y1 y2}]

# dout and dvalid leave for a reader clocked by the same clk: half the period is left to the
# outside (wires and its setup); hold at the reader is taken as 0 ns.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] dvalid}]

# rst_n is asynchronous: its release reaches the registers through a two-register synchroniser.
# It keeps a bound (20 ns to every pin it drives) and no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim_in -> trim_out is a static pass-through (the code is tied at the macro's pins): a
# 20 ns bound and no hold check.
set_max_delay 20 -from [get_ports {trim_in[*]}] -to [get_ports {trim_out[*]}]
set_false_path -hold -from [get_ports {trim_in[*]}] -to [get_ports {trim_out[*]}]

# Ports: driven like a small cell's output, loaded like a few gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Sign-off's derate: 5% early and late on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
