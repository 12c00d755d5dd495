# ------------------------------------------------------------------------------
# report.tcl                routed sequencer timing at one corner
# ------------------------------------------------------------------------------
# Each corner is timed alone, because OpenSTA mixes the clock latencies of
# corners loaded together.

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ------------------------------------------------------------------------------
# Signed checks
# ------------------------------------------------------------------------------

puts "== $corner: setup"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3

puts "== $corner: hold"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3

puts "== $corner: limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "flow_slack setup $corner [format %.4f [worst_slack -max]]"
puts "flow_slack hold $corner [format %.4f [worst_slack -min]]"

# ------------------------------------------------------------------------------
# Checks under the en exception
# ------------------------------------------------------------------------------
# The clock-gating checks of the isolation AND and the recovery and removal
# checks of the flops, listed with en timed from the clk edge at the port.
# They are not signed, because en is asynchronous.

unset_path_exceptions -from [get_ports en]

puts "== $corner: under the en exception"
report_check_types -clock_gating_setup -clock_gating_hold -recovery -removal \
    -verbose -digits 3

puts "== $corner: reset release at the synchroniser"
report_checks -to [get_pins {synchroniser*/RESET_B}] -path_delay min_max \
    -group_path_count 2 -format full_clock_expanded -digits 3
