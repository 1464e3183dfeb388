# ==========================================================================
# sta.tcl    Setup and hold slack of the routed block at one corner
# ==========================================================================
# Only the corner's own Liberty is read, so that no latency of the other
# corner enters the generated strobe clock.
set corner [string toupper $::env(STA_CORNER)]
foreach lib $::env(${corner}_LIB_FILES) {
  read_liberty $lib
}

read_db $::env(RESULTS_DIR)/6_final.odb
set_cmd_units -time ns -capacitance pF

set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# annotation and constraints
report_parasitic_annotation
check_setup -verbose

# paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
