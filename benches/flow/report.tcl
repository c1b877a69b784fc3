# Slack and antennas
set results $::env(FLOW_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set corners $::env(FLOW_CORNERS)

read_db $results/6_final.odb
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $lib_dir/sg13g2_stdcell_$corner.lib
}
read_spef $results/6_final.spef

# Committed constraints on the built tree
# The port delays then count from this layout's mean clock arrival. The SDC sets its loads after
# the first SPEF, which OpenSTA times wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Port path slack
# Each search frees the paths of the one before, so every slack is read before the next search.
proc port_slack {corner side} {
  set inputs [delete_from_list [all_inputs] [get_ports clk]]
  set worst ""
  foreach ends {-from -to} ports [list $inputs [all_outputs]] {
    set paths [find_timing_paths $ends $ports -path_delay $side -corner $corner -sort_by_slack]
    if {![llength $paths]} { error "no constrained $side path $ends the ports at $corner" }
    set slack [sta::time_sta_ui [[lindex $paths 0] slack]]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  return $worst
}

proc figure {value what} {
  if {abs($value) > 1e6} { error "no constrained path for $what" }
  return [format "%.4f" $value]
}

foreach corner $corners {
  puts "FLOW $corner setup [figure [worst_slack -corner $corner -max] "setup at $corner"]"
  puts "FLOW $corner hold [figure [worst_slack -corner $corner -min] "hold at $corner"]"
  puts "FLOW $corner port_setup [figure [port_slack $corner max] "setup at $corner"]"
  puts "FLOW $corner port_hold [figure [port_slack $corner min] "hold at $corner"]"
}

# Worst paths
foreach corner $corners {
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -from [delete_from_list [all_inputs] [get_ports clk]]
  report_checks -path_delay max -corner $corner
}

puts "FLOW antenna [check_antennas]"
