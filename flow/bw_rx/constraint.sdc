source $::env(PROJECT_ROOT)/flow/ports.tcl

# CLOCKS
# Each wclk comes from its own bit's divider at an arbitrary phase to rclk.
create_clock -name rclk -period 4.0 [get_ports rclk]
for {set bit 0} {$bit < 16} {incr bit} {
  create_clock -name wclk$bit -period 4.0 [get_ports "wclk\[$bit\]"]
}
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {rclk wclk[*]}]
set_load 0.010 [all_outputs]

# FIFO CROSSINGS
# From wclk to rclk run only the Gray write pointer into its two-flop
# synchroniser and the FIFO words into rdata. The bound keeps the pointer
# bits within half a word clock of each other, so the synchroniser sees at
# most one bit moving. A word is read 2 to 3 word clocks after it was written
# and overwritten 4 word clocks after, so the same bound leaves more than a
# word clock for its setup and hold is not at risk.
# From rclk to wclk runs only div_rst into the asynchronous clear of the write
# reset synchroniser, whose release the two flops retime.
for {set bit 0} {$bit < 16} {incr bit} {
  set_max_delay 2.0 -ignore_clock_latency -from [get_clocks wclk$bit] -to [get_clocks rclk]
  set_false_path -hold -from [get_clocks wclk$bit] -to [get_clocks rclk]
  set_max_delay 2.0 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks wclk$bit]
  set_false_path -hold -from [get_clocks rclk] -to [get_clocks wclk$bit]
}

# WORDS FROM RX_DEMUX
# rx_demux changes each word after the rising edge of the bit's own wclk,
# and holds it from 1.0 ns after one edge until the next at every corner.
# No time after the edge is credited to hold.
for {set bit 0} {$bit < 16} {incr bit} {
  set word [get_ports "rx_word\[[expr {8 * $bit + 7}]:[expr {8 * $bit}]\]"]
  set_input_delay -clock wclk$bit -max 1.0 $word
  set_input_delay -clock wclk$bit -min 0.0 $word
}

# REGISTER PORT AND RESET
# The base die's logic launches these from registers on the rclk root, so a
# budget counts from the capturing register's clock pin. Its clock-to-output
# time is not credited, so the hold bound is zero.
foreach port [get_ports {rst_n reg_addr[*] reg_write reg_wdata[*]}] {
  set_register_input rclk $port 1.0 0.0
}

# reg_rdata is a combinational read of reg_addr, which the base die captures
# on the next rclk edge.
set_output_delay -clock rclk -max 1.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock rclk -min 0.0 [get_ports {reg_rdata[*]}]

# ANALOG CONTROLS
# The training discards 8 word clocks after a change against a latency of at
# most 7.7, counted in rclk cycles at the registers. A control must therefore
# settle within 1.2 ns of its own register's edge (output delay 2.8 ns). No
# clock captures it, so it has no hold bound.
foreach port [get_ports {dly_code[*] dly_half[*] trim_a[*] trim_b[*] cal fe_en div_rst}] {
  set_register_output rclk $port 2.8 0.0
}

# WORDS AND SIDEBAND
foreach port [get_ports {rx_data[*] rx_valid sb_mode[*]}] {
  set_register_output rclk $port 2.0 0.0
}
