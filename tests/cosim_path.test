package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib macro.tcl]

# A run folder and a project root whose paths hold capitals, as a new user's checkout can.
set scratch [file join /tmp angle_therm_tests_[pid] Checkout_With_Capitals]
file delete -force $scratch
file mkdir [file join $scratch Run_Folder] [file join $scratch Fake_Root build rtl]

# COSIM PATH
test cosim-capitals {the logic loads from a run folder whose path holds capitals} -body {
    set name [macro::cosim $root 64 [file join $scratch Run_Folder]]
    set log [measure::read_text [file join $scratch Run_Folder cosim_check.log]]
    list $name [regexp -nocase {mismatched|unable to open} $log]
} -result {./therm_cosim_64.vvp 0}

test cosim-deck-lower-case {the deck names the logic by a path ngspice cannot change} -body {
    set deck [macro::tran_deck -header h.lib -netlist n.sp -root $root -vdd 3.3 -vdd_logic 1.2 \
        -cosim ./therm_cosim_64.vvp -stop 1u]
    regexp {sim_args=\["([^"]*)"\]} $deck -> path
    expr {$path eq [string tolower $path] && [file pathtype $path] eq "relative"}
} -result 1

test cosim-garbled {a logic that does not load stops the bench at once} -body {
    set channel [open [file join $scratch Fake_Root build rtl therm_cosim_64.vvp] w]
    puts $channel "not a vvp file"
    close $channel
    macro::cosim [file join $scratch Fake_Root] 64 [file join $scratch Run_Folder]
} -returnCodes error -match glob -result {ngspice*cosim_check.sp*}

test cosim-missing {a logic that was never built fails} -body {
    macro::cosim [file join $scratch Fake_Root] 128 [file join $scratch Run_Folder]
} -returnCodes error -match glob -result {no compiled logic at*}

file delete -force [file dirname $scratch]
cleanupTests
