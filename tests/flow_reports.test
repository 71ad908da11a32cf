package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib flow_reports.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# TIMING
test timing-known {setup and hold slacks are read as given} -body {
    flow_reports::slacks [case timing_setup_first.rpt]
} -result {setup 17.1423 hold 0.3131}

test timing-worst-hold {the worse hold slack is picked when setup comes first} -body {
    flow_reports::worst_slack [case timing_setup_first.rpt]
} -result 0.3131

test timing-worst-setup {the worse setup slack is picked when hold comes first} -body {
    flow_reports::worst_slack [case timing_hold_first.rpt]
} -result -1.25

test timing-negative-hold {a negative hold slack keeps its sign} -body {
    flow_reports::worst_slack [case timing_negative_hold.rpt]
} -result -0.0731

test timing-missing {a missing timing report fails} -body {
    flow_reports::worst_slack [case no_such_timing.rpt]
} -returnCodes error -match glob -result {no timing report at*}

test timing-garbled {a garbled slack fails} -body {
    flow_reports::worst_slack [case timing_garbled.rpt]
} -returnCodes error -match glob -result {setup slack in * is not a number: 17.14.23}

test timing-unconstrained {an infinite slack fails} -body {
    flow_reports::worst_slack [case timing_unconstrained.rpt]
} -returnCodes error -match glob -result {setup slack in * so no path was constrained}

test timing-truncated {a report without its hold slack fails} -body {
    flow_reports::worst_slack [case timing_truncated.rpt]
} -returnCodes error -match glob -result {no hold slack in *}

# ROUTING DRC
test drc-known {each violation is counted once} -body {
    flow_reports::drc_violations [case drc_three.rpt]
} -result 3

test drc-clean {an empty report is a clean route} -body {
    flow_reports::drc_violations [case drc_clean.rpt]
} -result 0

test drc-missing {a missing DRC report fails} -body {
    flow_reports::drc_violations [case no_such_drc.rpt]
} -returnCodes error -match glob -result {no routing DRC report at*}

test drc-truncated {a cut-off violation fails} -body {
    flow_reports::drc_violations [case drc_truncated.rpt]
} -returnCodes error -match glob -result {routing DRC report * has an unknown line 6:*}

# ANTENNAS
test antenna-last {the last antenna check counts} -body {
    flow_reports::antenna_violations [case route_antennas.log]
} -result 2

test antenna-missing-check {a route log without an antenna check fails} -body {
    flow_reports::antenna_violations [case route_no_antenna_check.log]
} -returnCodes error -match glob -result {no antenna check in *}

test antenna-garbled {a count that is not a number fails} -body {
    flow_reports::antenna_violations [case route_antennas_garbled.log]
} -returnCodes error -match glob -result {antenna count in * is not a count: many}

test antenna-missing-log {a missing route log fails} -body {
    flow_reports::antenna_violations [case no_such_route.log]
} -returnCodes error -match glob -result {no route log at*}

# LAYOUT FIGURES
test layout-known {cell count, cell area and unrouted nets are read} -body {
    set figures [flow_reports::layout_figures [case layout_known.rpt]]
    list [dict get $figures cells] [dict get $figures cell_area_um2] [dict get $figures unrouted_nets]
} -result {8304 85897.32 3}

test layout-missing-figure {a report without the unrouted count fails} -body {
    flow_reports::layout_figures [case layout_missing_figure.rpt]
} -returnCodes error -match glob -result {no unrouted_nets in *}

test layout-garbled {a line with a trailing unit fails} -body {
    flow_reports::layout_figures [case layout_garbled.rpt]
} -returnCodes error -match glob -result {layout report * has an unknown line: cell_area_um2 85897.32 um2}

test layout-missing {a missing layout report fails} -body {
    flow_reports::layout_figures [case no_such_layout.rpt]
} -returnCodes error -match glob -result {no layout report at*}

# LVS
test lvs-match {matched circuits give no mismatch, whatever the device order} -body {
    flow_reports::lvs_mismatches [case lvs_match.json] therm_ctrl
} -result 0

test lvs-bad-net {one unmatched net group counts once} -body {
    flow_reports::lvs_mismatches [case lvs_bad_net.json] therm_ctrl
} -result 1

test lvs-counts {an extra device, an extra net and a missing pin count one each} -body {
    flow_reports::lvs_mismatches [case lvs_counts.json] therm_ctrl
} -result 3

test lvs-no-top {a comparison that never reached the top cell fails} -body {
    flow_reports::lvs_mismatches [case lvs_no_top.json] therm_ctrl
} -returnCodes error -match glob -result {no comparison of therm_ctrl in *}

test lvs-garbled {a cut-off comparison fails} -body {
    flow_reports::lvs_mismatches [case lvs_garbled.json] therm_ctrl
} -returnCodes error -match glob -result {LVS comparison * is not readable JSON*}

test lvs-missing {a missing comparison fails} -body {
    flow_reports::lvs_mismatches [case no_such_lvs.json] therm_ctrl
} -returnCodes error -match glob -result {no LVS comparison at*}

# TOOL LOGS
test tool-finished {a log with its last line passes} -body {
    flow_reports::require_line [case tool_finished.log] "extraction finished"
} -result {}

test tool-failed {a log without its last line fails} -body {
    flow_reports::require_line [case tool_failed.log] "extraction finished"
} -returnCodes error -match glob -result {* has no line 'extraction finished', so the tool stopped early}

cleanupTests
