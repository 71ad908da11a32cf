source [file join [file dirname [file normalize [info script]]] trim_math.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot_data {
    variable t_enable 5e-6   ;# EN edge of the wake bench
}

# TRIM RUNS

# Corner, supply and sample of a run folder named CORNER_vdd_SUPPLY_sample_N. A nominal run
# has no sample and comes back with sample 0.
proc plot_data::run_name {name} {
    if {![regexp {^([a-z][a-z0-9_]*?)_vdd_([0-9]+(?:\.[0-9]+)?)(?:_sample_([0-9]+))?$} $name -> corner supply sample]} {
        error "run folder '$name' is not named CORNER_vdd_SUPPLY_sample_N"
    }
    if {$sample eq ""} {
        set sample 0
    }
    return [list $corner $supply $sample]
}

proc plot_data::curvature {path} {
    set constants [trim_math::read_curvature $path]
    set k [trim_math::curvature_k [dict get $constants CURV_K2] [dict get $constants CURV_SHIFT]]
    set t0 [expr {[dict get $constants CURV_T0] / 64.0}]
    return [list $k $t0]
}

proc plot_data::sweep {dir name} {
    set result {}
    foreach {state selects} [trim_math::states] {
        dict set result $state [trim_math::read_table [file join $dir ${name}_$state.dat] 1]
    }
    return $result
}

proc plot_data::delta_vbe {tables temp} {
    set v1 [trim_math::value_at [dict get $tables 1] $temp]
    set v3 [trim_math::value_at [dict get $tables 3] $temp]
    set v10 [trim_math::value_at [dict get $tables 10] $temp]
    return [list [expr {$v3 - $v1}] [expr {$v10 - $v3}]]
}

# Trim word and the error of the trimmed reading at every temperature of the supply sweep, as
# the trim bench forms them: the word from the nominal tables at 25 C, the readings from the
# supply tables.
proc plot_data::run_errors {dir k t0} {
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    set word [trim_math::trim_word [trim_math::combined {*}[delta_vbe [sweep $dir nominal] 25]]]
    set plain [sweep $dir supply]
    set temps [lmap row [dict get $plain 1] {lindex $row 0}]
    if {abs([lindex $temps 0] + 40) > 1e-6 || abs([lindex $temps end] - 125) > 1e-6} {
        error "$dir: the supply sweep runs from [lindex $temps 0] to [lindex $temps end] C, not -40 to 125 C"
    }
    set errors {}
    foreach row [dict get $plain 1] {
        set temp [lindex $row 0]
        set reading [trim_math::reading_celsius {*}[delta_vbe $plain $temp] $word $k $t0]
        lappend errors [list $temp [expr {$reading - $temp}]]
    }
    return [list $word $errors]
}

proc plot_data::worst_error {errors} {
    return [measure::worst_abs [lmap pair $errors {lindex $pair 1}]]
}

# Fails unless the word and the worst error agree with the figures the bench printed, to the
# digits it printed them with.
proc plot_data::check_run {dir word errors} {
    set figures [measure::read_figures [file join $dir command.log]]
    set logged_word [measure::figure $figures trim_word]
    set logged_error [measure::figure $figures error_c]
    if {$logged_word != $word} {
        error "$dir: trim word $word differs from the bench's $logged_word"
    }
    set worst [format %.5f [worst_error $errors]]
    if {$worst ne [format %.5f $logged_error]} {
        error "$dir: worst error $worst C differs from the bench's $logged_error C"
    }
    return $worst
}

# Largest worst error of each group as a dict: group -> {worst run}.
proc plot_data::worst_by_group {entries} {
    set result {}
    foreach {group run worst} $entries {
        if {![string is double -strict $worst]} {
            error "worst error of $run is not a number: '$worst'"
        }
        if {![dict exists $result $group] || abs($worst) > abs([lindex [dict get $result $group] 0])} {
            dict set result $group [list $worst $run]
        }
    }
    if {![dict size $result]} {
        error "no runs to take a worst of"
    }
    return $result
}

# WAKE RUN

# Time from the EN edge (us), VDDA supply current (uA, positive into the macro) and the sensor
# voltage (V). ngspice gives the current into the source's positive terminal, so it is negated.
proc plot_data::wake_traces {path} {
    variable t_enable
    lassign [measure::read_wrdata $path 2] times currents voltages
    measure::check_waveform $times $currents
    set rows {}
    foreach time $times current $currents voltage $voltages {
        lappend rows [list [expr {($time - $t_enable) * 1e6}] [expr {-$current * 1e6}] $voltage]
    }
    return $rows
}

# The settling time the wake bench printed (us from EN), which must lie inside the run.
proc plot_data::settle_marker {path rows} {
    set settle [measure::figure [measure::read_figures $path] settle_us]
    set last [lindex $rows end 0]
    if {$settle <= 0 || $settle >= $last} {
        error "settle_us = $settle lies outside the run, 0 to $last us after EN"
    }
    return $settle
}

# Text files of the plot scripts, in UTF-8 for the degree signs.
proc plot_data::write_file {path text} {
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# The folder and the picture named on a plot script's command line, both normalised.
proc plot_data::arguments {arguments usage} {
    if {[llength $arguments] != 2} {
        error "usage: $usage"
    }
    lassign $arguments folder output
    set folder [file normalize $folder]
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    return [list $folder [file normalize $output]]
}

# Runs gnuplot on a written script; a picture that is not written fails.
proc plot_data::draw {plot output} {
    file delete -force $output
    if {[catch {exec gnuplot $plot 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no picture at $output"
    }
}
