set results $::env(TINSHADE_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(TINSHADE_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(TINSHADE_SDC)

# The SDC sets the output load after the parasitics were read, so they are read again.
read_spef $results/6_final.spef

# CHECKS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -min_pulse_width -violators
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"

foreach side {max min} {
  set worst ""
  foreach path [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1] {
    if {$worst eq "" || [get_property $path slack] < [get_property $worst slack]} {
      set worst $path
    }
  }
  puts "worst_$side [format %.4f [get_property $worst slack]] [get_full_name [get_property $worst startpoint]] [get_full_name [get_property $worst endpoint]]"
}

# WINDOW
# The integration window is the high time of intg, from its rise after k12 to its fall after k13,
# read without the derate.
unset_timing_derate
foreach edge {rise fall} {
  set path [lindex [find_timing_paths -${edge}_to [get_ports intg] -path_delay max] 0]
  puts "intg_$edge [format %.4f [get_property [lindex [get_property $path points] end] arrival]]"
}

# POWER
report_power
