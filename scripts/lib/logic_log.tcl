source [file join [file dirname [info script]] measure.tcl]
namespace eval logic_log {
    namespace export *
}

# VERDICTS AND TOTALS
# A self-checking bench prints "PASS name" or "FAIL name figure" once for each check, figures as
# "name = number", and closes with "failures = N" and "checks = N". The result is a dict of passed
# (names), failed (name and figure pairs), figures, failures and checks. A log that disagrees with
# its own totals, repeats a check, reports after its totals or holds a line it cannot read fails.
proc logic_log::parse {text} {
    set passed {}
    set failed {}
    set names [dict create]
    set figures [dict create]
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        set name ""
        if {[regexp {^PASS ([A-Za-z0-9_]+)$} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^FAIL ([A-Za-z0-9_]+)(?: (.*))?$} $line -> name figure]} {
            lappend failed [list $name $figure]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> figure_name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "figure $figure_name is not a number: $value"
            }
            if {[dict exists $figures $figure_name]} {
                error "figure $figure_name printed twice"
            }
            dict set figures $figure_name $value
        } elseif {[regexp -nocase {^\s*(fatal|error|vvp error)\M} $line]} {
            error "simulator error: $line"
        } elseif {[regexp -nocase {pass|fail} $line]} {
            error "unparsed verdict line: $line"
        }
        if {$name ne ""} {
            if {[dict exists $names $name]} {
                error "check $name reported twice"
            }
            if {[dict exists $figures failures] || [dict exists $figures checks]} {
                error "check $name reported after the totals"
            }
            dict set names $name 1
        }
    }

    # TOTALS
    foreach total {failures checks} {
        if {![dict exists $figures $total]} {
            error "no final '$total =' line; the bench did not finish"
        }
        set value [dict get $figures $total]
        if {![string is integer -strict $value] || $value < 0} {
            error "$total = $value is not a count"
        }
    }
    set failures [dict get $figures failures]
    set checks [dict get $figures checks]
    dict unset figures failures
    dict unset figures checks
    if {$checks == 0} {
        error "the bench made no checks"
    }
    set lines [expr {[llength $passed] + [llength $failed]}]
    if {$lines != $checks} {
        error "$lines PASS and FAIL lines, but the bench counted $checks checks"
    }
    if {[llength $failed] != $failures} {
        error "[llength $failed] FAIL lines, but the bench counted $failures failures"
    }
    return [dict create passed $passed failed $failed figures $figures failures $failures checks $checks]
}

proc logic_log::read_log {path} {
    return [logic_log::parse [measure::read_text $path]]
}
