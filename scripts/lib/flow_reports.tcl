source [file join [file dirname [info script]] measure.tcl]
namespace eval flow_reports {}

proc flow_reports::read_report {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    return [measure::read_text $path]
}

proc flow_reports::number {text what path} {
    if {![string is double -strict $text]} {
        error "$what in $path is not a number: $text"
    }
    return [expr {double($text)}]
}

# TIMING
# Every max check (setup, recovery, path delay) counts as setup and every min check as hold.
# OpenSTA gives INF where nothing is constrained, which must never read as a pass.
proc flow_reports::slacks {path} {
    set text [read_report $path "timing report"]
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp {^worst slack (\S+)\s+(\S+)\s*$} $line -> side value]} continue
        switch -- $side {
            max { set check setup }
            min { set check hold }
            default { error "unknown check '$side' in $path: $line" }
        }
        if {[dict exists $found $check]} {
            error "$check slack given twice in $path"
        }
        set slack [number $value "$check slack" $path]
        if {abs($slack) > 1e20} {
            error "$check slack in $path is $value, so no path was constrained"
        }
        dict set found $check $slack
    }
    foreach check {setup hold} {
        if {![dict exists $found $check]} {
            error "no $check slack in $path"
        }
    }
    if {![regexp -line {^end of report$} $text]} {
        error "timing report $path is incomplete"
    }
    return $found
}

proc flow_reports::worst_slack {path} {
    set found [slacks $path]
    return [expr {min([dict get $found setup], [dict get $found hold])}]
}

# DETAILED ROUTING
# Each violation opens with its type, followed by tab-indented source, comment and box lines.
proc flow_reports::drc_violations {path} {
    set text [read_report $path "routing DRC report"]
    set count 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^\t(srcs:( \S+)*|comment: .*|bbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+)\s*$} $line]} {
            if {$count == 0} {
                error "routing DRC report $path has a detail before any violation at line $number"
            }
        } else {
            error "routing DRC report $path has an unknown line $number: $line"
        }
    }
    return $count
}

# ANTENNAS
# The route log's last antenna check is the one after the final repair.
proc flow_reports::antenna_violations {path} {
    set text [read_report $path "route log"]
    set matches [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {![llength $matches]} {
        error "no antenna check in $path"
    }
    set value [lindex $matches end]
    if {![string is integer -strict $value] || $value < 0} {
        error "antenna count in $path is not a count: $value"
    }
    return $value
}

# LAYOUT FIGURES
# The layout report holds one 'name value' line for each figure and ends with 'end of report'.
proc flow_reports::layout_figures {path} {
    set text [read_report $path "layout report"]
    set found {}
    set complete 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {$line eq "end of report"} {
            set complete 1
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line -> name value]} {
            error "layout report $path has an unknown line: $line"
        }
        dict set found $name [number $value $name $path]
    }
    if {!$complete} {
        error "layout report $path is incomplete"
    }
    foreach name {cells cell_area_um2 core_area_um2 unrouted_nets} {
        if {![dict exists $found $name]} {
            error "no $name in $path"
        }
    }
    foreach name {cells unrouted_nets} {
        set value [dict get $found $name]
        if {$value != floor($value) || $value < 0} {
            error "$name in $path is not a count: $value"
        }
        dict set found $name [expr {int($value)}]
    }
    if {[dict get $found cells] == 0 || [dict get $found cell_area_um2] <= 0} {
        error "layout report $path holds no cells"
    }
    return $found
}

# LVS
# Netgen's JSON holds one entry for each compared circuit. Every unmatched net or device group
# counts, and so does every device or net that one side has more of and every pin on one side only.
proc flow_reports::lvs_mismatches {path top} {
    package require json
    set text [read_report $path "LVS comparison"]
    if {[catch {json::json2dict $text} circuits]} {
        error "LVS comparison $path is not readable JSON: $circuits"
    }
    set count 0
    set compared 0
    foreach circuit $circuits {
        if {[catch {dict size $circuit}]} {
            error "LVS comparison $path has an entry that is not an object"
        }
        foreach key {badnets badelements} {
            if {[dict exists $circuit $key]} {
                incr count [llength [dict get $circuit $key]]
            }
        }
        if {[dict exists $circuit devices]} {
            set balance {}
            lassign [dict get $circuit devices] layout schematic
            foreach entry $layout {
                dict incr balance [lindex $entry 0] [lindex $entry 1]
            }
            foreach entry $schematic {
                dict incr balance [lindex $entry 0] [expr {-[lindex $entry 1]}]
            }
            dict for {class difference} $balance {
                incr count [expr {abs($difference)}]
            }
        }
        if {[dict exists $circuit nets]} {
            lassign [dict get $circuit nets] layout schematic
            incr count [expr {abs($layout - $schematic)}]
        }
        if {[dict exists $circuit pins]} {
            lassign [dict get $circuit pins] layout schematic
            foreach pin $layout {
                if {$pin ni $schematic} { incr count }
            }
            foreach pin $schematic {
                if {$pin ni $layout} { incr count }
            }
        }
        if {[dict exists $circuit name] && [dict get $circuit name] eq [list $top $top]} {
            set compared 1
        }
    }
    if {!$compared} {
        error "no comparison of $top in $path"
    }
    return $count
}

# TOOL LOGS
# Magic and Netgen can end with status 0 after a failed command, so each script prints a last line.
proc flow_reports::require_line {path line} {
    set text [read_report $path "tool log"]
    if {[lsearch -exact [split $text "\n"] $line] < 0} {
        error "$path has no line '$line', so the tool stopped early"
    }
}
