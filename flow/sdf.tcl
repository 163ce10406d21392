# SDF of the routed design at one corner, with only that corner's Liberty loaded.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/readout_ctrl.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The timer leaves the clear arcs of the registers out by default and then writes them
# with zero delay, which would let a conversion request clear the SAR register at once.
set sta_preset_clear_arcs_enabled 1

write_sdf -no_timestamp -digits 4 $::env(SDF_FILE)
