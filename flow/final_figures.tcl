# Figures for the flow bench

# Write the worst slack of each corner and check, and the cell count without fill, on the
# routed design with the parasitics that the final report has just read.
if {abs([sta::time_ui_sta 1] - 1e-9) > 1e-15} {
  error "slack is written in ns, but the time unit is not 1 ns"
}
set figures [open $::env(REPORTS_DIR)/6_bench_figures.rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set path [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
    if {$path eq ""} {
      close $figures
      error "no constrained $side path at the $corner corner"
    }
    # Read the path before the next search, which frees it
    set slack [sta::format_time [$path slack] 4]
    set endpoint [get_full_name [$path pin]]
    set violations [llength [find_timing_paths -path_delay $side -scenes $corner \
      -group_path_count 100000 -slack_max 0]]
    puts $figures [format "slack %s %s %s ns %d violating at %s" $corner $side $slack $violations $endpoint]
  }
}

# Record what check_setup finds unconstrained, which the bench holds against the slack
sta::redirect_string_begin
check_setup -verbose
set unconstrained [string trim [sta::redirect_string_end]]
if {$unconstrained eq ""} {
  puts $figures "check_setup clean"
} else {
  foreach line [split $unconstrained "\n"] {
    puts $figures "check_setup $line"
  }
}

# Count cells and their area without fill
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $figures "cells $cells"
puts $figures [format "area_um2 %.1f" $area]
close $figures
