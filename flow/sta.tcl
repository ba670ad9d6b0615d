# Routed sequencer at one corner

set results $::env(RESULTS)

# load the corner and the layout
read_liberty $::env(STA_LIB)
read_db $results/6_final.odb

# extract with the corner's RC
# The flow's rules hold one nominal RC corner, so the slow corner takes it 11 % higher and the
# fast corner 11 % lower. adjust_rc scales only what is already extracted, so it comes after.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(STA_RC) -cc_factor $::env(STA_RC) -gndc_factor $::env(STA_RC)

# annotate the timer
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# read the constraints with the derate
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# report the worst paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose

# report the worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
