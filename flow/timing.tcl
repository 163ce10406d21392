# One corner with only its own Liberty loaded, on the routed design and its parasitics.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/readout_ctrl.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set prefix $::env(REPORTS_DIR)/sta_$::env(CORNER)
write_sdc $prefix.sdc
report_worst_slack -max -digits 4 > $prefix.setup.rpt
report_worst_slack -min -digits 4 > $prefix.hold.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $prefix.paths_max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $prefix.paths_min.rpt

# READY THROUGH THE SAR REGISTER TO THE DAC BITS
report_checks -path_delay min_max -from [get_clocks ready] -to [get_ports {dac[*]}] \
    -format full_clock_expanded -digits 3 > $prefix.ready_dac.rpt

# LOADS ON THE COMPARATOR'S OUTPUTS
report_net -digits 5 comp > $prefix.comp_load.rpt
report_net -digits 5 ready > $prefix.ready_load.rpt

check_setup -verbose > $prefix.check_setup.rpt
