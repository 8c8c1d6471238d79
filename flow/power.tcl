# Power of the routed tidslope_ctrl at one Liberty corner, with the activity of a gate-level run
source [file join [file dirname [info script]] routed.tcl]
load_routed power.tcl {FLOW_VCD FLOW_SCOPE FLOW_ANNOTATION FLOW_POWER}

read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
report_activity_annotation -report_unannotated > $::env(FLOW_ANNOTATION)
report_power -digits 6 > $::env(FLOW_POWER)
exit 0
