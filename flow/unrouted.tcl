# signal nets with two or more pins and no wire, for the flow bench
set found {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { lappend found [$net getName] }
}
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach name $found { puts $report "unrouted $name" }
puts $report "unrouted nets = [llength $found]"
close $report
