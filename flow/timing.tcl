define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/5_2_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# routed parasitics from the platform's rules, one set for both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_2_route.spef
write_spef $spef
read_spef $spef

set report [open $::env(REPORTS_DIR)/6_timing.rpt w]
foreach {title command} {
    setup {report_worst_slack -max -digits 4}
    hold {report_worst_slack -min -digits 4}
    "worst by group, slow setup" {report_checks -scenes slow -path_delay max -format slack_only -digits 4}
    "worst by group, slow hold" {report_checks -scenes slow -path_delay min -format slack_only -digits 4}
    "worst by group, fast setup" {report_checks -scenes fast -path_delay max -format slack_only -digits 4}
    "worst by group, fast hold" {report_checks -scenes fast -path_delay min -format slack_only -digits 4}
    "parasitics" {report_parasitic_annotation -report_unannotated}
    "setup paths" {report_checks -path_delay max -group_path_count 3}
    "hold paths" {report_checks -path_delay min -group_path_count 3}
} {
    with_output_to_variable text $command
    puts $report "== $title"
    puts $report [string trim $text]
    puts $report ""
}
close $report
