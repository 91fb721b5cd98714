# ---------------------------------------------------------------------------
# constraint.sdc: timing constraints of jormash_dig
# ---------------------------------------------------------------------------
# clk is the macro's clock pin at 2.56 MHz, and every register takes its falling edge. y1 and
# y2 come from the comparators' latches: they change a few ns after clk's rising edge and hold
# for the rest of the period.
current_design jormash_dig

set period 390.625
create_clock -name clk -period $period [get_ports clk]
# Setup: the clock generator's jitter and the spread of its edge; hold is judged on one edge,
# where jitter does not count: 0.1 ns for the tree's skew beyond what the timer sees.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# y1 and y2 inputs, referred to the falling edge before each change: half a period plus the
# change's delay after clk rises, 9.5 to 22.6 ns over the corners at -40 and 125 C (bench
# ytiming), widened by that bench's 25 ns margin for clk's duty cycle on both sides.
set_input_delay -clock clk -clock_fall -max 243 [get_ports {y1 y2}]
set_input_delay -clock clk -clock_fall -min 179 [get_ports {y1 y2}]

# dout and dvalid leave for a reader on the same falling edge of clk: half the period is left to
# the outside (wires and its setup); hold at the reader is taken as 0 ns.
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dout[*] dvalid}]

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
