# PORT BUDGETS AT THE REGISTERS
# A budget given with -reference_pin counts from that register's own clock
# arrival, ideal before the tree is built and propagated after it.

proc register_clock_pin {cell} {
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin is_register_clock]} {
      return $pin
    }
  }
  return ""
}

# The register that drives an output, alone.
proc launch_clock_pin {port} {
  set starts [get_fanin -to $port -startpoints_only -flat]
  if {[llength $starts] == 1 && [get_property [lindex $starts 0] is_register_clock]} {
    return [lindex $starts 0]
  }
  error "[get_full_name $port] is not driven by exactly one register"
}

# The first register on the given clock that an input reaches. The tree is
# balanced, so the clock's other registers sit within its skew of that one.
proc capture_clock_pin {clock port} {
  foreach end [get_fanout -from $port -endpoints_only -flat] {
    set pin [register_clock_pin [get_cells -of_objects $end]]
    if {$pin ne "" && $clock in [get_property [get_property $pin clocks] full_name]} {
      return $pin
    }
  }
  error "[get_full_name $port] reaches no register on $clock"
}

# An input that the logic leaves unread keeps its budget at the clock port.
proc set_register_input {clock port max_delay min_delay} {
  if {[llength [get_fanout -from $port -endpoints_only -flat]] == 0} {
    set_input_delay -clock $clock -max $max_delay $port
    set_input_delay -clock $clock -min $min_delay $port
    return
  }
  set reference [capture_clock_pin $clock $port]
  set_input_delay -clock $clock -reference_pin $reference -max $max_delay $port
  set_input_delay -clock $clock -reference_pin $reference -min $min_delay $port
}

proc set_register_output {clock port max_delay min_delay} {
  set reference [launch_clock_pin $port]
  set_output_delay -clock $clock -reference_pin $reference -max $max_delay $port
  set_output_delay -clock $clock -reference_pin $reference -min $min_delay $port
}
