set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib chop_offset.tcl]

# Microvolts to the nanovolt, with no negative zero.
proc microvolts {volts} {
    return [format %.3f [expr {round(1e9 * $volts) / 1000.0}]]
}

set run_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]

# The deck prints the capacitances of this sample, and writes the differential output and the
# sense node.
set figures [measure::read_figures [file join $run_dir run.log]]
set gain [expr {[measure::figure $figures ci_plus_ff] / [measure::figure $figures cs_plus_ff]}]
lassign [measure::read_wrdata [file join $run_dir offset.dat] 2] times output sense

# PARTS
# D310 in chop state 0 and 1, then D13 in state 0 and 1, each started by a clear at these edges.
set worst 0.0
foreach {mode start0 start1} {d310 8.25e-6 13.25e-6 d13 18.25e-6 23.25e-6} {
    lassign [chop_offset::part $times $output $sense $start0] step0 dv0
    lassign [chop_offset::part $times $output $sense $start1] step1 dv1
    set result [chop_offset::residue $step0 $dv0 $step1 $dv1 $gain]
    puts "${mode}_dv_mv = [format %.4f [expr {500.0 * ($dv0 + $dv1)}]]"
    puts "offset_${mode}_state0_uv = [microvolts [dict get $result state0]]"
    puts "offset_${mode}_state1_uv = [microvolts [dict get $result state1]]"
    puts "residue_${mode}_uv = [microvolts [dict get $result residue]]"
    set worst [expr {max($worst, abs([dict get $result residue]))}]
}
puts "cap_ratio = [format %.5f [expr {1.0 / $gain}]]"
puts "offset_uv = [microvolts $worst]"
