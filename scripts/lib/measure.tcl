namespace eval measure {
    namespace export *
}

# A log's whole text; a missing log fails.
proc measure::read_text {path} {
    if {![file exists $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# FIGURES FROM A LOG
# Lines of the form "name = number", with the window that ngspice's meas adds after it allowed;
# the last value of a name wins, as in the simulator's own output.
proc measure::read_figures {path} {
    set text [measure::read_text $path]
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(from|at|targ)\s*=.*)?\s*$} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc measure::figure {figures name} {
    set key [string tolower $name]
    if {![dict exists $figures $key]} {
        error "figure $name missing"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# WAVEFORMS
# ngspice wrdata writes a time column before every vector; the columns of the first pair are returned.
proc measure::read_wrdata {path {pairs 1}} {
    if {![file exists $path]} {
        error "no waveform at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns [lrepeat [expr {$pairs + 1}] {}]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 * $pairs} {
            error "waveform line too short: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "waveform line not numeric: $line"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set i 0} {$i < $pairs} {incr i} {
            lset columns [expr {$i + 1}] end+1 [lindex $fields [expr {2 * $i + 1}]]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "waveform $path has fewer than two points"
    }
    return $columns
}

proc measure::check_waveform {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs equal time and value lists of at least two points"
    }
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "waveform time runs backwards at $t"
        }
        set previous $t
    }
}

# SETTLING
# Time from start after which the value stays within tolerance (relative) of the final value.
proc measure::settle_time {times values start tolerance {final ""}} {
    measure::check_waveform $times $values
    if {$final eq ""} {
        set final [lindex $values end]
    }
    if {$final == 0} {
        error "settling needs a final value other than zero"
    }
    set band [expr {abs($final) * $tolerance}]
    set settled ""
    foreach t $times v $values {
        if {$t < $start} continue
        if {abs($v - $final) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq ""} {
        error "never settled within $tolerance of $final"
    }
    return [expr {$settled - $start}]
}

# AVERAGE
# Trapezoidal mean over [from, to]; the window must lie inside the waveform.
proc measure::average {times values from to} {
    measure::check_waveform $times $values
    if {$to <= $from} {
        error "average window is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average window \[$from, $to\] lies outside the waveform"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# CONVERTER
proc measure::ideal_count {cycles delta_v vref {ratio 12.0}} {
    if {$vref <= 0} {
        error "reference must be positive"
    }
    return [expr {$cycles * $ratio * $delta_v / $vref}]
}

proc measure::count_error {count ideal} {
    return [expr {abs($count - $ideal)}]
}

# The logic reports each finished window as "window W count = C at T"; the first of window W is returned.
proc measure::window_count {path window} {
    set text [measure::read_text $path]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*window\s+(\d+)\s+count\s*=\s*(\d+)\s+at\s+\d+} $line -> found count]} {
            if {$found == $window} {
                return $count
            }
        }
    }
    error "no count for window $window in $path"
}

# WORST OF
proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "worst of nothing"
    }
    set worst 0.0
    foreach v $values {
        if {![string is double -strict $v]} {
            error "not a number: $v"
        }
        set worst [expr {max($worst, abs($v))}]
    }
    return $worst
}

# SIMULATOR COUNTS
# ngspice's rusage report: iterations, accepted and rejected time points and the analysis time in
# seconds. Each must be present; the last report in the log wins.
proc measure::rusage {path} {
    set text [measure::read_text $path]
    set names {
        iterations {Total iterations}
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        seconds {Total analysis time \(seconds\)}
    }
    set result [dict create]
    foreach {key label} $names {
        set found [regexp -all -inline -line "^\\s*$label\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "rusage line '[string map {\\ {}} $label]' missing in $path"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || $value < 0} {
            error "rusage value '$value' is not a count in $path"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

proc measure::per_cycle {count cycles} {
    if {![string is double -strict $cycles] || $cycles <= 0} {
        error "per_cycle needs a positive number of cycles, not $cycles"
    }
    return [expr {$count / double($cycles)}]
}

# COMPARATOR BITSTREAM
# The logic reports each sampled decision as "decision D at T"; the decisions come back in order.
proc measure::decisions {path} {
    set text [measure::read_text $path]
    set bits {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*decision\s+(\S+)\s+at\s+\d+} $line -> bit]} {
            if {$bit ni {0 1}} {
                error "decision '$bit' is not a bit in $path"
            }
            lappend bits $bit
        }
    }
    if {[llength $bits] == 0} {
        error "no decisions in $path"
    }
    return $bits
}

# Positions where two bitstreams differ; a missing tail counts at every position.
proc measure::bit_mismatches {first second} {
    set count [expr {abs([llength $first] - [llength $second])}]
    foreach a $first b $second {
        if {$a ne "" && $b ne "" && $a ne $b} {
            incr count
        }
    }
    return $count
}
