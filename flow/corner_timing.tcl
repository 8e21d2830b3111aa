# one corner's Liberty alone, so that no other corner mixes into its clock latency
foreach liberty $::env(CLASP_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(CLASP_RESULTS)/6_final.odb
read_sdc $::env(CLASP_RESULTS)/6_final.sdc
read_spef $::env(CLASP_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the specification's derate, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set sta_recovery_removal_checks_enabled 1

check_setup -verbose > $::env(CLASP_REPORTS)/check_setup.rpt
report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(CLASP_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(CLASP_REPORTS)/hold.rpt
