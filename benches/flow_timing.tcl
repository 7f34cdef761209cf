# ----------------------------------------------------------------------------
# flow_timing.tcl  OpenSTA timing of one routed die at one corner
# ----------------------------------------------------------------------------

proc fail {message} {
  puts stderr "flow_timing: $message"
  exit 1
}

if {[catch {
  # ---- design and parasitics
  foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
  }
  read_verilog $::env(FLOW_NETLIST)
  link_design $::env(FLOW_TOP)
  read_spef $::env(FLOW_SPEF)

  # ---- the source constraints, with the clock trees as routed
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  write_sdc -no_timestamp $::env(FLOW_APPLIED_SDC)

  # ---- figures
  report_units
  foreach clock [all_clocks] {
    puts "clock [get_name $clock] [get_property $clock period]"
  }
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
} message]} {
  fail $message
}
exit 0
