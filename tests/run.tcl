#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set failures {}

proc count_result {name ok} {
    global passed failed failures
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend failures $name
    }
}

# TCL TESTS
foreach path [lsort [glob -nocomplain tests/*.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$fail > 0 || $skip > 0 || $total == 0} {
            lappend failures $path
        }
        if {$skip > 0} {
            incr failed $skip
        }
    } else {
        count_result "$path (no summary, status $status)" 0
    }
}

# LOGIC SEQUENCE TEST
# Icarus, with the curvature constants the logic will use in the product.
file mkdir build/tests
set vvp build/tests/therm_ctrl_tb.vvp
if {[catch {exec iverilog -g2012 -I rtl -o $vvp rtl/therm_ctrl.sv tests/rtl/therm_ctrl_tb.sv 2>@1} output]} {
    puts $output
    count_result "therm_ctrl_tb (compile)" 0
} else {
    catch {exec vvp -n $vvp 2>@1} output
    puts $output
    set checks 0
    foreach line [split $output "\n"] {
        if {[regexp {^(PASS|FAIL) (\S+)} $line -> verdict name]} {
            count_result "therm_ctrl_tb $name" [expr {$verdict eq "PASS"}]
            incr checks
        }
    }
    if {$checks == 0 || ![regexp {failures = 0} $output]} {
        count_result "therm_ctrl_tb (incomplete run)" 0
    }
}

if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || $passed == 0) ? 1 : 0}]
