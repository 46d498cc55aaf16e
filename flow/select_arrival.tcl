# the routed block at one Liberty, each select port's latest path from its rclk edge
set results $::env(RESULTS_DIR)
set report $::env(ARRIVAL_REPORT)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# the same bracket fix as corners.tcl, so that the rclk tree's pins take their parasitics
set spef [open $results/6_final.spef]
set text [read $spef]
close $spef
regsub -all {(clkbuf[A-Za-z0-9_]*rclk)\\\[([0-9]+)\\\]} $text {\1[\2]} text
set spef [open $::env(SPEF_COPY) w]
puts -nonewline $spef $text
close $spef
read_spef $::env(SPEF_COPY)

close [open $report w]
for {set k 0} {$k < 32} {incr k} {
  set out [open $report a]
  puts $out "\nselect port $k"
  close $out
  report_checks -to [get_ports "select\[$k\]"] -path_delay max -format full_clock_expanded -digits 4 >> $report
}
set out [open $report a]
puts $out "\nend of the select report"
close $out
