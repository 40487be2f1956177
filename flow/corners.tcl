# Worst slack and applied derate at each corner, after the final report

# Measure the derate rather than trust the constraints. The worst
# register-to-register arrival is taken as loaded and again with every
# derate at 1. Launch edges are at zero and every delay on such a path
# (clock tree and data) is scaled, so the ratio is the applied factor.
proc register_arrival { corner min_max { endpoint "" } } {
  set to [expr { $endpoint eq "" ? [all_registers -data_pins] : $endpoint }]
  set path_end [lindex [find_timing_paths -corner $corner -path_delay $min_max \
    -from [all_registers -clock_pins] -to $to] 0]
  if { $path_end eq "" } {
    error "corners: no register-to-register $min_max path at corner $corner"
  }
  return [list [$path_end pin] [$path_end data_arrival_time]]
}

set corners $::env(CORNERS)

# Slack and derated arrivals
foreach corner $corners {
  set setup($corner) [sta::worst_slack -corner $corner -max]
  set hold($corner) [sta::worst_slack -corner $corner -min]
  foreach min_max { max min } {
    set derated($corner,$min_max) [register_arrival $corner $min_max]
  }
}

# Arrivals without derate
unset_timing_derate
foreach corner $corners {
  foreach min_max { max min } {
    lassign $derated($corner,$min_max) endpoint arrival
    lassign [register_arrival $corner $min_max $endpoint] endpoint plain
    set factor($corner,$min_max) [expr { $arrival / $plain }]
  }
}

# Put back what was measured, for the images that follow
set first [lindex $corners 0]
set_timing_derate -early $factor($first,min)
set_timing_derate -late $factor($first,max)

# Report
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "Worst slack and measured derate by corner\n"
puts $report [format "%-8s %15s %15s %12s %12s" \
  corner setup_slack_ns hold_slack_ns late_derate early_derate]
foreach corner $corners {
  puts $report [format "%-8s %15.4f %15.4f %12.5f %12.5f" $corner \
    $setup($corner) $hold($corner) $factor($corner,max) $factor($corner,min)]
}
close $report
