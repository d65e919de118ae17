read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# SETUP CHECKS
# The pgood sampler's D has no hold check by design, so check_setup lists it as unconstrained.
# It is taken out of that count by name, and every other endpoint must be constrained.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks -multiple_clock
set found [sta::redirect_string_end]
puts $found
proc from_pgood {name} {
  set pins [get_pins -quiet $name]
  expr {[llength $pins] == 1 && [llength [find_timing_paths -from [get_ports pgood] -to $pins]] > 0}
}

foreach {name pattern} {
  unclocked {There (?:is|are) (\d+) unclocked}
  unconstrained {There (?:is|are) (\d+) unconstrained}
  loops {There (?:is|are) (\d+) combinational loop}
  generated_clock_errors {(\d+) generated clock}
} {
  set count 0
  regexp $pattern $found -> count
  if {$name == "unconstrained"} {
    foreach line [split $found "\n"] {
      if {[from_pgood [string trim $line]]} { incr count -1 }
    }
  }
  puts "$name = $count"
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
