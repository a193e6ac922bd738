# Sequencer routed timing

set results $::env(SEQ_RESULTS)
set figures $::env(SEQ_STA_FIGURES)

# Load the routed design
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_sdc $::env(SEQ_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths
report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -corner fast -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -corner fast -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -corner slow -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators

# Write the figures
set setup [worst_slack -max -corner slow]
set setup_fast [worst_slack -max -corner fast]
set hold [worst_slack -min -corner fast]
set hold_slow [worst_slack -min -corner slow]
set antennas [check_antennas]
set out [open $figures w]
puts $out "setup_slack_slow_ns $setup"
puts $out "hold_slack_fast_ns $hold"
puts $out "hold_slack_slow_ns $hold_slow"
puts $out "antenna_nets $antennas"
close $out
puts "sequencer flow: slow setup $setup ns, fast setup $setup_fast ns, fast hold $hold ns, slow hold $hold_slow ns, $antennas antenna nets"
