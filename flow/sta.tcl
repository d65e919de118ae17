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

# ROW AND TOG SKEW
# The data checks are read only now, so that the setup and hold figures above keep to the
# registers and ports.
source $::env(SKEW_SDC)
set earliest {}
set latest {}
foreach port $skew_ports {
  set pin [sta::get_port_pin $port]
  set line "arrival [get_full_name $port]"
  foreach edge {rise fall} {
    set early [get_property $pin arrival_min_$edge]
    set late [get_property $pin arrival_max_$edge]
    append line " $edge [format %.3f $early] to [format %.3f $late] ns"
    lappend earliest $early
    lappend latest $late
  }
  puts $line
}

set ends 0
set worst {}
foreach end [find_timing_paths -to $skew_ports -path_delay max -group_path_count 1000 -endpoint_path_count 100] {
  if {![$end is_data_check]} { continue }
  set margin [sta::time_sta_ui [$end margin]]
  if {abs($margin + $skew_budget) > 1e-6} {
    error "data check at [get_full_name [$end pin]] has margin $margin ns, not -$skew_budget ns"
  }
  set slack [sta::time_sta_ui [$end slack]]
  if {$worst == {} || $slack < $worst} { set worst $slack }
  incr ends
}
report_checks -to $skew_ports -path_delay max -format full_clock_expanded -digits 3

puts "skew_check_ends = $ends"
puts "skew_slack_ns = [format %.4f $worst]"
puts "row_tog_skew_ns = [format %.4f [expr {$skew_budget - $worst}]]"
puts "row_tog_arrival_min_ns = [format %.4f [tcl::mathfunc::min {*}$earliest]]"
puts "row_tog_arrival_max_ns = [format %.4f [tcl::mathfunc::max {*}$latest]]"
