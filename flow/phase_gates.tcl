# ph1 and ph2 are clk gated by toggle, and OpenSTA infers no gating check at those gates, so we
# add one at each. toggle may change only while clk holds the gate's output at its controlling
# value. A data check from the clock edge into that value times it as a hold, and the multicycle
# moves the check onto the same edge (OpenSTA warns that the pin is not an endpoint and applies
# it anyway). The settling side has half a period and is left out.
# first cell behind a port with other than one input
proc driving_gate { port } {
  set net [get_nets $port]
  while { 1 } {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if { [llength $inputs] != 1 } {
      return $cell
    }
    set net [get_nets -of_objects $inputs]
  }
}

set gate_pins {}
foreach port {ph1 ph2} {
  set cell [driving_gate $port]
  set master [get_property $cell ref_name]
  set clock_pin {}
  set enable_pin {}
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if { [sta::is_clock $pin] } {
      lappend clock_pin $pin
    } else {
      lappend enable_pin $pin
    }
  }
  if { [llength $clock_pin] != 1 || [llength $enable_pin] != 1 } {
    puts stderr "phase_gates.tcl: $port gate [get_full_name $cell] ($master) has no single clock and enable"
    exit 1
  }
  if { [regexp {^sg13g2_n?or2_} $master] } {
    set_data_check -rise_from $clock_pin -to $enable_pin -hold 0
  } elseif { [regexp {^sg13g2_n?and2_} $master] } {
    set_data_check -fall_from $clock_pin -to $enable_pin -hold 0
  } else {
    puts stderr "phase_gates.tcl: $port gate [get_full_name $cell] is a $master"
    exit 1
  }
  set_multicycle_path -hold -1 -to $enable_pin
  lappend gate_pins $enable_pin
  puts "$port gate [get_full_name $cell] ($master), clock [get_full_name $clock_pin]"
}
