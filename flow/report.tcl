set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# recovery and removal of the released reset, and every endpoint timed
set sta_recovery_removal_checks_enabled 1
check_setup -verbose -unconstrained_endpoints -generated_clocks -loops
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -fields {slew cap}
report_tns

foreach corner {slow fast} {
  puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
          [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
