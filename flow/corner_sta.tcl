foreach variable {RESULTS_DIR REPORTS_DIR CORNER LIB_FILES SDC} {
    if {![info exists ::env($variable)]} {
        puts stderr "corner_sta: $variable is not set"
        exit 1
    }
}

foreach library $::env(LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

proc heading {report text} {
    set file [open $report a]
    puts $file $text
    close $file
}

set report $::env(REPORTS_DIR)/6_sta_$::env(CORNER).rpt
close [open $report w]
heading $report "corner $::env(CORNER)"
heading $report "libraries $::env(LIB_FILES)"

# The clock tree's dummy loads drive nothing, so they stay unannotated
heading $report "## parasitics"
report_parasitic_annotation -report_unannotated >> $report

# Empty when every endpoint and port is constrained
heading $report "## constraints"
check_setup -verbose >> $report

heading $report "## slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

heading $report "## paths"
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
