# ----------------------------------------------------------------------------
# sta.tcl   Derated slack of the routed controller at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(LACT_LIB)
read_db      $::env(LACT_ODB)
read_sdc     $::env(LACT_SDC)
read_spef    $::env(LACT_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts [format "setup_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_ns = %.4f"  [sta::worst_slack -min]]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
