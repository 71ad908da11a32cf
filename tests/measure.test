package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib measure.tcl]

proc scratch {name text} {
    return [makeFile $text $name]
}

# FIGURES
test figures-known {name = value lines are read, last value wins} -body {
    set path [scratch log1.txt "Circuit: x\nivdda_na = 1.5e+02\nsettle_us = 3\nsettle_us = 4.5\n"]
    set f [measure::read_figures $path]
    list [measure::figure $f ivdda_na] [measure::figure $f SETTLE_US]
} -result {150.0 4.5}

test figures-meas-window {a meas line with its window is read} -body {
    set f [measure::read_figures [scratch log4.txt "ivdda_avg           =  -5.305342e-05 from=  3.600000e-05 to=  2.930000e-04\n"]]
    measure::figure $f ivdda_avg
} -result -5.305342e-5

test figures-missing-file {a missing log fails} -body {
    measure::read_figures /nonexistent/run.log
} -returnCodes error -match glob -result {no log at*}

test figures-missing-name {a figure absent from the log fails} -body {
    set f [measure::read_figures [scratch log2.txt "other = 1\n"]]
    measure::figure $f settle_us
} -returnCodes error -result {figure settle_us missing}

test figures-garbled {a garbled value fails} -body {
    set f [measure::read_figures [scratch log3.txt "settle_us = 4.5.2\n"]]
    measure::figure $f settle_us
} -returnCodes error -match glob -result {figure settle_us is not a number*}

# WAVEFORMS
test wrdata-pairs {two vectors come back as time and two columns} -body {
    set path [scratch w1.txt " 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n"]
    measure::read_wrdata $path 2
} -result {{0.0 1.0} {1.0 2.0} {5.0 6.0}}

test wrdata-garbled {a non-numeric line fails} -body {
    measure::read_wrdata [scratch w2.txt "0 1\n1 nan-ish\n"]
} -returnCodes error -match glob -result {waveform line not numeric*}

test wrdata-missing {a missing waveform fails} -body {
    measure::read_wrdata /nonexistent/w.txt
} -returnCodes error -match glob -result {no waveform at*}

# SETTLING
# A first-order rise 1 - exp(-t/tau) with tau = 2 us reaches 1% of final at tau ln(100) = 9.21 us.
proc exp_rise {tau step stop {delay 0.0}} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $delay ? 0.0 : 1.0 - exp(-($t - $delay) / $tau)}]
    }
    return [list $times $values]
}

test settle-known {exponential settles to 1% at tau ln 100} -body {
    lassign [exp_rise 2.0 0.001 40.0] times values
    format %.2f [measure::settle_time $times $values 0.0 0.01 1.0]
} -result 9.21

test settle-start {time counts from the start given} -body {
    lassign [exp_rise 2.0 0.001 40.0 5.0] times values
    format %.2f [measure::settle_time $times $values 5.0 0.01 1.0]
} -result 9.21

test settle-overshoot {a late excursion restarts the clock} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1.0 1.0 1.5 1.0 1.0 1.0}
    measure::settle_time $times $values 0 0.01
} -result 4

test settle-never {a waveform that never settles fails} -body {
    measure::settle_time {0 1 2} {0 1 0} 0 0.01 1.0
} -returnCodes error -match glob -result {never settled*}

test settle-unequal {unequal lists fail} -body {
    measure::settle_time {0 1 2} {0 1} 0 0.01
} -returnCodes error -match glob -result {waveform needs*}

# AVERAGE
test average-ramp {a ramp averages to its midpoint} -body {
    format %.6f [measure::average {0 10} {0 10} 2 4]
} -result 3.000000

test average-pulse {a 25% duty pulse of 100 averages to 25} -body {
    set times {0 1 1 4 4 5 5 8}
    set values {100 100 0 0 100 100 0 0}
    format %.6f [measure::average $times $values 0 8]
} -result 25.000000

test average-outside {a window outside the waveform fails} -body {
    measure::average {0 1} {1 1} 0.5 2
} -returnCodes error -match glob -result {average window*}

# CONVERTER
test ideal-count {256 cycles of 31.5 mV on 1.2 V read 80.64} -body {
    format %.2f [measure::ideal_count 256 0.0315 1.2]
} -result 80.64

test count-error-sign {the error is absolute in both directions} -body {
    list [measure::count_error 81 80.6] [measure::count_error 80 80.6]
} -result {0.4000000000000057 0.5999999999999943}

test window-count {the first report of a window is taken} -body {
    set path [scratch c1.txt "noise\nwindow 1 count = 40 at 100\nwindow 0 count = 81 at 292000000\nwindow 0 count = 99 at 900\n"]
    list [measure::window_count $path 0] [measure::window_count $path 1]
} -result {81 40}

test window-count-missing {a log with no count for the window fails} -body {
    measure::window_count [scratch c2.txt "window 1 count = 40 at 100\n"] 0
} -returnCodes error -result "no count for window 0 in [file join [temporaryDirectory] c2.txt]"

# WORST OF
test worst-both-orders {the worst magnitude is picked in either order} -body {
    list [measure::worst_abs {0.2 -0.7 0.5}] [measure::worst_abs {0.5 -0.7 0.2}] \
        [measure::worst_abs {0.7 0.2}] [measure::worst_abs {0.2 0.7}]
} -result {0.7 0.7 0.7 0.7}

test worst-empty {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -result {worst of nothing}

# SIMULATOR COUNTS
set rusage_text "Total iterations = 85140\nTransient iterations = 85140\nTransient timepoints = 24629\nAccepted timepoints = 17162\nRejected timepoints = 7447\nTotal analysis time (seconds) = 146.949\n"

test rusage-known {the iterations, points and analysis time are read} -body {
    set usage [measure::rusage [scratch rusage1.txt $rusage_text]]
    list [dict get $usage iterations] [dict get $usage accepted] [dict get $usage rejected] [dict get $usage seconds]
} -result {85140.0 17162.0 7447.0 146.949}

test rusage-last-report {the last of two reports wins} -body {
    set text "Total iterations = 10\nAccepted timepoints = 5\nRejected timepoints = 1\nTotal analysis time (seconds) = 2\n$rusage_text"
    dict get [measure::rusage [scratch rusage2.txt $text]] iterations
} -result 85140.0

test rusage-missing {a log without the analysis time fails} -body {
    measure::rusage [scratch rusage3.txt "Total iterations = 10\nAccepted timepoints = 5\nRejected timepoints = 1\n"]
} -returnCodes error -match glob -result {rusage line 'Total analysis time (seconds)' missing*}

test rusage-garbled {a garbled count fails} -body {
    measure::rusage [scratch rusage4.txt [string map {85140 85x40} $rusage_text]]
} -returnCodes error -match glob -result {rusage value '85x40' is not a count*}

test per-cycle-known {iterations over cycles} -body {
    measure::per_cycle 85140.0 28
} -result 3040.714285714286

test per-cycle-zero {zero cycles fail} -body {
    measure::per_cycle 100 0
} -returnCodes error -match glob -result {per_cycle needs a positive number of cycles*}

# COMPARATOR BITSTREAM
test decisions-in-order {decisions come back in the order they were reported} -body {
    measure::decisions [scratch bits1.txt "decision 1 at 34250000\nwindow 0 count = 5 at 1\ndecision 0 at 35250000\ndecision 0 at 36250000\ndecision 1 at 37250000\n"]
} -result {1 0 0 1}

test decisions-none {a log without decisions fails} -body {
    measure::decisions [scratch bits2.txt "window 0 count = 5 at 1\n"]
} -returnCodes error -match glob -result {no decisions in*}

test decisions-garbled {an unknown decision value fails} -body {
    measure::decisions [scratch bits3.txt "decision 1 at 1\ndecision z at 2\n"]
} -returnCodes error -match glob -result {decision 'z' is not a bit*}

test bit-mismatches-known {one flipped bit and a missing tail} -body {
    list [measure::bit_mismatches {1 0 0 1} {1 1 0 1}] [measure::bit_mismatches {1 0 0 1} {1 0}] [measure::bit_mismatches {1 0} {1 0 0 1}]
} -result {1 2 2}

test bit-mismatches-equal {equal streams have none} -body {
    measure::bit_mismatches {1 0 1 1} {1 0 1 1}
} -result 0

cleanupTests
