# ============================================================================
# timing.tcl  Routed logic's worst slacks with one corner loaded
# ============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Constraint gaps and electrical checks, for the script to count
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks \
    > $::env(TIMING_REPORTS)/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(TIMING_REPORTS)/electrical.rpt
report_checks -path_delay min_max -group_path_count 5 -digits 3 \
    > $::env(TIMING_REPORTS)/paths.rpt
