source $::env(PROJECT_ROOT)/flow/ports.tcl

# CLOCKS
# Both clocks come from the controller's clock generator and rise together.
create_clock -name tx_clk -period 4.0 [get_ports tx_clk]
create_clock -name tx_uclk -period 8.0 [get_ports tx_uclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two ports are driven by separate buffers in the controller, so their
# edges can differ by up to 0.1 ns beside the jitter of each.
set_clock_uncertainty -from [get_clocks tx_uclk] -to [get_clocks tx_clk] -setup 0.20
set_clock_uncertainty -from [get_clocks tx_uclk] -to [get_clocks tx_clk] -hold 0.15

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {tx_clk tx_uclk}]
set_load 0.010 [all_outputs]

# CONTROLLER INPUTS
# The controller launches these from registers on the same clock root, so a
# budget counts from the capturing register's clock pin. Its clock-to-output
# time is not credited, so the hold bound is zero.
foreach port [get_ports {user_data[*]}] {
  set_register_input tx_uclk $port 3.2 0.0
}
foreach port [get_ports {rst_n sb_mode[*]}] {
  set_register_input tx_clk $port 1.6 0.0
}

# WORDS TO MUX8
# mux8 takes tx_clk at its pins from the same root as this port. Its bench
# launched each word 150 ps after the ck250 edge with 34 ps of hold left at
# ss, so a word may change no sooner than 0.2 ns after the edge here. The
# first stage passes d0 to d3 from the falling edge of ck250, so a word must
# settle within half a period (output delay 2.0 ns).
set_output_delay -clock tx_clk -max 2.0 [get_ports {tx_word[*]}]
set_output_delay -clock tx_clk -min -0.2 [get_ports {tx_word[*]}]
