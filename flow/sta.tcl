# Routed tidslope_ctrl at one Liberty corner, with the flow's own parasitics
source [file join [file dirname [info script]] routed.tcl]
load_routed sta.tcl {FLOW_CORNER FLOW_SUMMARY}

# 5% on every cell and net delay, clock paths included
set_timing_derate -late 1.05
set_timing_derate -early 0.95

source [file join [file dirname [info script]] phase_gates.tcl]

# paths for the log
foreach pin $gate_pins {
  report_checks -path_delay min -to $pin -format full_clock_expanded
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The steering lines must come straight from their flip-flops, through buffers or inverters
# at most. A gate there could glitch the reference into the summing node, and no timing check
# would show it.
set unregistered 0
foreach port {rp rn rz tp tn tz} {
  set cell [driving_gate $port]
  set master [get_property $cell ref_name]
  puts "$port from [get_full_name $cell] ($master)"
  if { ![regexp {^sg13g2_s?df} $master] } {
    incr unregistered
  }
}

# The detector's output must reach one flip-flop (zff) and nothing else. Two flip-flops
# sampling it could disagree at a flip on the clock edge and split the steering.
set samplers 0
foreach path [find_timing_paths -from [get_ports zcd] -path_delay max -group_path_count 1000 \
                  -endpoint_path_count 1] {
  set pin [get_property $path endpoint]
  if { [get_property $pin is_port] } {
    continue
  }
  puts "detector sampled by [get_full_name $pin]"
  incr samplers
}
set extra_samplers [expr {$samplers - 1}]

# Signal nets with two or more pins and no wire are unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ni {SIGNAL CLOCK} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

set summary [open $::env(FLOW_SUMMARY) w]
puts $summary "corner $::env(FLOW_CORNER)"
puts $summary "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $summary "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts $summary "max_slew_violations [sta::max_slew_violation_count]"
puts $summary "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $summary "max_fanout_violations [sta::max_fanout_violation_count]"
puts $summary "unrouted_nets $unrouted"
puts $summary "unregistered_steering $unregistered"
puts $summary "extra_detector_samplers $extra_samplers"
close $summary
exit 0
