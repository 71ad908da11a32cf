package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib chop_offset.tcl]

# SYNTHETIC PARTS
# Five 1 us cycles from t_start, sampled every 10 ns. The output gains step at the end of each
# cycle, and the sense node sits at low in the first half of a cycle and at high in the second.
proc synthetic_part {t_start step low high} {
    set times {}
    set output {}
    set sense {}
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$t_start + $i * 10e-9}]
        set cycles [expr {floor(($t - $t_start + 10e-9) / 1e-6)}]
        set phase [expr {($t - $t_start) / 1e-6 - floor(($t - $t_start) / 1e-6)}]
        lappend times $t
        lappend output [expr {$step * $cycles}]
        lappend sense [expr {$phase < 0.5 ? $low : $high}]
    }
    return [list $times $output $sense]
}

# Ci = 200 fF and Cs = 600 fF, a 30 mV delta-VBE. State 0 steps up from 0.65 V, state 1 down.
set gain [expr {200.0 / 600.0}]
set dv 0.030

proc offsets {charge0 charge1 {sign 1.0}} {
    global gain dv
    lassign [synthetic_part 8.25e-6 [expr {$sign * ($dv + $charge0) / $gain}] 0.65 [expr {0.65 + $dv}]] t0 out0 sense0
    lassign [synthetic_part 13.25e-6 [expr {$sign * (-$dv + $charge1) / $gain}] [expr {0.65 + $dv}] 0.65] t1 out1 sense1
    lassign [chop_offset::part $t0 $out0 $sense0 8.25e-6] step0 dv0
    lassign [chop_offset::part $t1 $out1 $sense1 13.25e-6] step1 dv1
    set result [chop_offset::residue $step0 $dv0 $step1 $dv1 $gain]
    return [lmap key {state0 state1 residue} {format %.2f [expr {round(1e8 * [dict get $result $key]) / 100.0}]}]
}

# KNOWN ANSWERS
test part-known {a part's step a cycle and its delta-VBE} -body {
    lassign [synthetic_part 8.25e-6 0.09 0.65 0.68] times output sense
    lmap value [chop_offset::part $times $output $sense 8.25e-6] {format %.5f $value}
} -result {0.09000 0.03000}

test residue-none {no offset charge leaves no residue} -body {
    offsets 0 0
} -result {0.00 0.00 0.00}

test residue-state0 {60 uV planted in state 0 alone leaves half of it} -body {
    offsets 60e-6 0
} -result {60.00 0.00 30.00}

test residue-state1 {60 uV planted in state 1 alone leaves half of it, with the other sign} -body {
    offsets 0 60e-6
} -result {0.00 -60.00 -30.00}

test residue-common {the same charge in both states cancels} -body {
    offsets 45e-6 45e-6
} -result {45.00 -45.00 0.00}

test residue-inverted {an output that steps down in state 0 reads the same} -body {
    offsets 60e-6 0 -1.0
} -result {60.00 0.00 30.00}

test residue-gain {the capacitor ratio scales the steps back to the sense node} -body {
    lassign [synthetic_part 8.25e-6 [expr {2.0 * 0.03}] 0.65 0.68] t0 out0 sense0
    lassign [synthetic_part 13.25e-6 [expr {-2.0 * 0.03}] 0.68 0.65] t1 out1 sense1
    lassign [chop_offset::part $t0 $out0 $sense0 8.25e-6] step0 dv0
    lassign [chop_offset::part $t1 $out1 $sense1 13.25e-6] step1 dv1
    format %.2f [expr {round(1e8 * [dict get [chop_offset::residue $step0 $dv0 $step1 $dv1 0.5] residue]) / 100.0}]
} -result {0.00}

# BAD INPUT
test residue-no-reversal {two states that step alike fail} -body {
    chop_offset::residue 0.09 0.03 0.09 0.03 $gain
} -returnCodes error -match glob -result {*did not reverse*}

test residue-bad-ratio {a capacitor ratio that is not positive fails} -body {
    chop_offset::residue 0.09 0.03 -0.09 0.03 0.0
} -returnCodes error -match glob -result {*must be positive*}

test part-outside {a part that runs past the waveform fails} -body {
    lassign [synthetic_part 8.25e-6 0.09 0.65 0.68] times output sense
    chop_offset::part $times $output $sense 9.25e-6
} -returnCodes error -match glob -result {time * is outside the waveform}

# POST SCRIPT
# A run folder with the deck's capacitances and waveforms; the figures of a planted state-0 charge.
proc run_folder {name log {data 1}} {
    global gain dv
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    if {$data} {
        lassign [synthetic_part 8.25e-6 [expr {($dv + 60e-6) / $gain}] 0.65 [expr {0.65 + $dv}]] ta oa sa
        lassign [synthetic_part 13.25e-6 [expr {-$dv / $gain}] [expr {0.65 + $dv}] 0.65] tb ob sb
        lassign [synthetic_part 18.25e-6 [expr {0.028 / $gain}] 0.65 0.678] tc oc sc
        lassign [synthetic_part 23.25e-6 [expr {-0.028 / $gain}] 0.678 0.65] td od sd
        set channel [open [file join $folder offset.dat] w]
        foreach t [concat $ta $tb $tc $td] o [concat $oa $ob $oc $od] s [concat $sa $sb $sc $sd] {
            puts $channel "$t $o $t $s"
        }
        close $channel
    }
    return $folder
}

proc post {folder} {
    exec env SIGNOFF_DIR=$folder tclsh [file join $::root scripts post offset.tcl] 2>@1
}

test post-known {the post script finds the planted charge in D310 and none in D13} -body {
    set figures [post [run_folder known "cs_plus_ff = 600\nci_plus_ff = 200\n"]]
    list [regexp -line {^residue_d310_uv = 30\.000$} $figures] [regexp -line {^residue_d13_uv = 0\.000$} $figures] \
        [regexp -line {^offset_uv = 30\.000$} $figures]
} -result {1 1 1}

test post-missing-capacitance {a log without the capacitances fails} -body {
    post [run_folder nocap "cs_plus_ff = 600\n"]
} -returnCodes error -match glob -result {*figure ci_plus_ff missing*}

test post-missing-waveform {a run without its waveform fails} -body {
    post [run_folder nodata "cs_plus_ff = 600\nci_plus_ff = 200\n" 0]
} -returnCodes error -match glob -result {*no waveform at*}

test post-garbled-waveform {a garbled waveform fails} -body {
    set folder [run_folder garbled "cs_plus_ff = 600\nci_plus_ff = 200\n"]
    set channel [open [file join $folder offset.dat] a]
    puts $channel "2.9e-05 0.1 2.9e-05 n/a"
    close $channel
    post $folder
} -returnCodes error -match glob -result {*not numeric*}

foreach name {known nocap nodata garbled} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
