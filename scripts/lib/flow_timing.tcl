# Run by openroad with one corner's Liberty, so that generated and propagated clocks are timed
# at that corner alone.
proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

if {[catch {
    set results [require_env FLOW_RESULTS]
    set report [require_env FLOW_REPORT]
    file delete $report

    # DESIGN AND PARASITICS
    read_liberty [require_env FLOW_LIBERTY]
    read_db [file join $results 6_final.odb]
    read_spef [file join $results 6_final.spef]

    # CONSTRAINTS
    # The SDC takes its port budgets from the built tree once clock_tree_built is set.
    set ::clock_tree_built 1
    read_sdc [require_env FLOW_SDC]
    set_propagated_clock [all_clocks]

    # REPORTS
    report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
    report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
    report_check_types -violators >> $report
    report_worst_slack -max -digits 4 >> $report
    report_worst_slack -min -digits 4 >> $report
    set channel [open $report a]
    puts $channel "end of report"
    close $channel
} message]} {
    puts stderr "timing session failed: $message"
    exit 1
}
exit 0
