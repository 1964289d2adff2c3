# ==============================================================================
# post_global_route.tcl    antenna repair with margin after global routing
# ==============================================================================

# Diodes are placed with half the antenna ratio to spare, so that the
# detailed router's wires, longer than the global routes, find none left.
repair_antennas -ratio_margin 50 -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
write_guides $::env(RESULTS_DIR)/route.guide
