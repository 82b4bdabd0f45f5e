# one library corner a session, as signoff times it
set corner $::env(TIMING_CORNER)
set sta_recovery_removal_checks_enabled 1
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/timing_$corner
check_setup -verbose > ${report}_check.rpt
report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap} > ${report}_setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap} > ${report}_hold.rpt
