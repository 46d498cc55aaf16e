# the routed block at one corner, with that corner's Liberty alone
set corner $::env(CORNER)
set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
set results $::env(RESULTS_DIR)

proc section { report title } {
  set out [open $report a]
  puts $out "\n=========================================================================="
  puts $out $title
  puts $out "--------------------------------------------------------------------------"
  close $out
}

proc line { report text } {
  set out [open $report a]
  puts $out $text
  close $out
}

close [open $report w]

set libraries $::env([string toupper $corner]_LIB_FILES)
foreach lib $libraries {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# CTS names the rclk buffers after the bit (clkbuf_leaf_3_rclk[7]). The flow's SPEF escapes
# those brackets and its own read_spef then finds none of the rclk tree's pins, so the copy
# read here spells them as the database does.
set spef [open $results/6_final.spef]
set text [read $spef]
close $spef
regsub -all {(clkbuf[A-Za-z0-9_]*rclk)\\\[([0-9]+)\\\]} $text {\1[\2]} text
set fixed $::env(OBJECTS_DIR)/6_final_$corner.spef
set spef [open $fixed w]
puts -nonewline $spef $text
close $spef
read_spef $fixed

section $report "$corner liberty"
foreach lib $libraries {
  line $report $lib
}

section $report "$corner report_worst_slack -max"
report_worst_slack -max -digits 3 >> $report

section $report "$corner report_worst_slack -min"
report_worst_slack -min -digits 3 >> $report

section $report "$corner report_check_types -max_slew -max_capacitance -max_fanout -violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

section $report "$corner drv violation count"
line $report "max slew violation count [sta::max_slew_violation_count]"
line $report "max fanout violation count [sta::max_fanout_violation_count]"
line $report "max cap violation count [sta::max_capacitance_violation_count]"

# die, core and cells, physical-only cells aside
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
section $report "$corner design area"
line $report [format "die area %.1f um^2" [expr {[$die dx] * [$die dy] / $micron / $micron}]]
line $report [format "core area %.1f um^2" $core_area]
line $report "cell count $cells"
line $report [format "cell area %.1f um^2" $cell_area]
line $report [format "utilisation %.1f %%" [expr {100.0 * $cell_area / $core_area}]]

section $report "$corner check_setup"
check_setup -verbose >> $report

section $report "$corner report_checks -path_delay max"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report

section $report "$corner report_checks -path_delay min"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report

line $report "\nend of the $corner report"
