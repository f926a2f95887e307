read_liberty $::env(CORNER_LIB_FILE)
read_db $::env(FINAL_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# constraints
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

# slack
set_cmd_units -time ns
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
