current_design capture_top

set word_period 10.0
set rclk_period 5.0
set bits 8

# clocks
create_clock -name wclk -period $word_period [get_ports wclk]
for {set b 0} {$b < $bits} {incr b} {
  create_clock -name rclk$b -period $rclk_period [get_ports "rclk\[$b\]"]
}
set rclks [get_clocks rclk*]

set_input_transition 0.15 [get_ports {wclk rclk[*]}]

# on-chip variation on cells and nets at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port loads and drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Slicer words change on deser4's delayed load, 0.26 to 0.30 ns after rclk at ff and 0.49 to
# 0.51 ns at ss (deser4 alone with 15 fF on each output), and are taken on the next rclk edge.
for {set b 0} {$b < $bits} {incr b} {
  set group [list]
  foreach name {even odd early late} {
    for {set k 0} {$k < 4} {incr k} {
      lappend group "$name\[[expr {4 * $b + $k}]\]"
    }
  }
  lappend group "read_valid\[$b\]"
  set_input_delay -max 0.6 -clock rclk$b [get_ports $group]
  set_input_delay -min 0.25 -clock rclk$b [get_ports $group]

  # phase_mux takes the select on a synchroniser clocked by ck. Arriving within two ck periods
  # of the rclk edge, it is taken by the third ck rise after the ck edge that made rclk at the
  # latest (div4's delay is well under a ck period), so the loop latency stays at 15 bits or
  # less, inside the 16 bits of the tracking budget.
  set select_bits [list]
  for {set k 0} {$k < 4} {incr k} {
    lappend select_bits "select\[[expr {4 * $b + $k}]\]"
  }
  set_output_delay -max [expr {$rclk_period - 2.5}] -clock rclk$b [get_ports $select_bits]
  set_output_delay -min 0.0 -clock rclk$b [get_ports $select_bits]
}

# The controller runs on wclk and gets a fifth of the period on each side.
set controller_inputs [get_ports {reset_n address[*] write write_data[*] train_start pattern_send pattern_check}]
set_input_delay -max 2.0 -clock wclk $controller_inputs
set_input_delay -min 0.3 -clock wclk $controller_inputs
set wclk_outputs [get_ports {vref_code[*] trim_code[*] pd_code[*] pu_code[*] zq_strobe zq_select
  read_data[*] pattern[*] word[*] word_valid status[*]}]
set_output_delay -max 2.0 -clock wclk $wclk_outputs
set_output_delay -min 0.0 -clock wclk $wclk_outputs

# The comparator's decision and valid are asynchronous and enter through two-flop
# synchronisers, so only their wire delay is bounded.
set comparator [get_ports {zq_compare zq_valid}]
set_input_delay 0.0 -clock wclk $comparator
set_max_delay -ignore_clock_latency 5.0 -from $comparator
set_false_path -hold -from $comparator

# reset_n is released on wclk and reaches each rclk domain only through that domain's
# two-flop release, so the path into the rclk domains is bounded and has no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports reset_n] -to $rclks
set_false_path -hold -from [get_ports reset_n] -to $rclks

# The rclks and wclk come from one DLL at a phase that moves by a quarter rclk period with
# every wrap, so each crossing is timed as asynchronous with a bound of one rclk period. The
# crossings are Gray-coded or flag synchronisers and the ring buffer, whose slot is read 10 to 30 ns after its write (15 to 25 ns
# plus four wraps either way) and rewritten 40 ns after it.
set_max_delay -ignore_clock_latency $rclk_period -from $rclks -to [get_clocks wclk]
set_max_delay -ignore_clock_latency $rclk_period -from [get_clocks wclk] -to $rclks
set_false_path -hold -from $rclks -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to $rclks

# The LOOP register's depth and period reach every loop filter without a synchroniser and
# change only on a bus write, so they are bounded by one wclk period instead.
set_max_delay -ignore_clock_latency $word_period -from [get_cells registers.loop*] -to $rclks

# The bit offset changes only while the word slip searches for the marker, and the ring is
# written only once aligned, at least eight rclk cycles after the offset last changed, so the
# offset's path through the word mux into the ring is given two cycles.
set slip_offset [get_cells {lane*.slip.offset*}]
set slip_ring [get_cells {lane*.slip.ring*}]
set_multicycle_path -setup 2 -from $slip_offset -to $slip_ring
set_multicycle_path -hold 1 -from $slip_offset -to $slip_ring
