# ============================================================================
# final_timing.tcl -- slack and antennas of the routed logic, one corner
# ============================================================================

# One Liberty corner a session, so that no latency mixes two corners
read_liberty $::env(CORNER_LIB)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC holds the derate too. It is set again here so that the figures
# never rest on write_sdc keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Figures
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
puts [format "antenna_nets = %d"     [check_antennas]]
report_checks -path_delay min_max -format end
