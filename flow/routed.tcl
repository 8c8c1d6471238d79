# Routed tidslope_ctrl at one Liberty corner, with the flow's own parasitics
proc load_routed {script names} {
  foreach name [concat {FLOW_RESULTS FLOW_SDC FLOW_LIBERTY} $names] {
    if { ![info exists ::env($name)] } {
      puts stderr "$script: $name is not set"
      exit 1
    }
  }
  set results $::env(FLOW_RESULTS)

  read_liberty $::env(FLOW_LIBERTY)
  read_db $results/6_final.odb
  read_sdc $::env(FLOW_SDC)
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]
}
