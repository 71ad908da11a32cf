# CHOPPED CONVERTER OFFSET
# The offset bench runs the converter with the reference held, in parts of five cycles that each
# start with a clear at a rising clk edge. The differential output steps by the charge of a cycle
# over Ci, and the sense node by the delta-VBE between the ends of the two phases.
namespace eval chop_offset {}

# Linear interpolation in a waveform; a time outside it fails.
proc chop_offset::value_at {times values t} {
    set count [llength $times]
    if {$count < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Output step a cycle and delta-VBE of the part that starts at the clk edge t_start. Both are read
# 20 ns before the end of a phase, over cycles 2 to 5, since the first cycle carries the clear.
proc chop_offset::part {times output sense t_start {period 1e-6} {lead 20e-9}} {
    set first [chop_offset::value_at $times $output [expr {$t_start + $period - $lead}]]
    set last [chop_offset::value_at $times $output [expr {$t_start + 5 * $period - $lead}]]
    set sum 0.0
    for {set cycle 2} {$cycle <= 5} {incr cycle} {
        set phase1_end [expr {$t_start + ($cycle - 0.5) * $period - $lead}]
        set phase2_end [expr {$t_start + $cycle * $period - $lead}]
        set sum [expr {$sum + abs([chop_offset::value_at $times $sense $phase2_end] \
            - [chop_offset::value_at $times $sense $phase1_end])}]
    }
    return [list [expr {($last - $first) / 4.0}] [expr {$sum / 4.0}]]
}

# Each state's offset is what a conversion in that state alone reads above its delta-VBE, and the
# chopped conversion keeps their mean. gain is Ci over Cs, which turns an output step back into
# a voltage on Cs. The signal's sign is the one that makes the two steps' difference positive.
proc chop_offset::residue {step0 dv0 step1 dv1 gain} {
    if {$gain <= 0} {
        error "capacitor ratio must be positive"
    }
    if {$step0 == $step1} {
        error "the two states stepped alike, so the signal did not reverse"
    }
    set sign [expr {$step0 > $step1 ? 1.0 : -1.0}]
    set offset0 [expr {$sign * $step0 * $gain - $dv0}]
    set offset1 [expr {-$sign * $step1 * $gain - $dv1}]
    return [dict create state0 $offset0 state1 $offset1 residue [expr {($offset0 + $offset1) / 2.0}]]
}
