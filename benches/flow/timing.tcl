# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# ROUTED DESIGN
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# The platform has one extraction rule set, so both corners take the typical wires.
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Each search frees the paths of the one before, so every figure is read at once.
proc worst_path {delay corner args} {
  set path_end [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack {*}$args] 0]
  set points [get_property $path_end points]
  return [list [get_property $path_end slack] [get_property [lindex $points 0] arrival] \
            [get_property [lindex $points end] arrival]]
}

# PIN TIMING
# Times at the pins against the clock at the clk pin, from the worst path of each kind.
set period [get_property [get_clocks clk] period]
lassign [worst_path max slow -from [all_inputs -no_clocks]] slack arrival
set input_setup [expr {$period - $arrival - $slack}]
lassign [worst_path min fast -from [all_inputs -no_clocks]] slack arrival
set input_hold [expr {$arrival - $slack}]
set output_max [lindex [worst_path max slow -to [all_outputs]] 2]
set output_min [lindex [worst_path min fast -to [all_outputs]] 2]
puts [format "pin timing: input setup %.3f ns (slow), input hold %.3f ns (fast),\
  clock to output %.3f ns (slow) and %.3f ns (fast)" $input_setup $input_hold $output_max $output_min]

# WORST SLACKS
puts [format "worst slack setup slow %.4f" [lindex [worst_path max slow] 0]]
puts [format "worst slack hold fast %.4f" [lindex [worst_path min fast] 0]]
