# Power of the routed tidslope_ctrl at one Liberty corner, with the activity of a gate-level run
foreach name {FLOW_RESULTS FLOW_SDC FLOW_LIBERTY FLOW_VCD FLOW_SCOPE FLOW_ANNOTATION FLOW_POWER} {
  if { ![info exists ::env($name)] } {
    puts stderr "power.tcl: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
report_activity_annotation -report_unannotated > $::env(FLOW_ANNOTATION)
report_power -digits 6 > $::env(FLOW_POWER)
exit 0
