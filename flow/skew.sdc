# ROW AND TOG SKEW
# A setup data check with a negative margin lets the constrained port arrive at most the budget
# after the related one, so a check each way bounds the skew both ways. OpenSTA takes a data
# check's hold against the previous clock edge, so no hold check is set.
set skew_budget 0.25
set skew_ports [get_ports {row[*] tog}]
if {[llength $skew_ports] != 5} {
  error "row\[3:0\] and tog give [llength $skew_ports] ports, not 5"
}
foreach related $skew_ports {
  foreach constrained $skew_ports {
    if {$related != $constrained} {
      set_data_check -from $related -to $constrained -setup [expr {-$skew_budget}]
    }
  }
}
