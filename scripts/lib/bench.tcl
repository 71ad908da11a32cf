# COMMON PARTS OF THE COMMAND BENCHES
namespace eval bench {}

proc bench::env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc bench::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Runs ngspice in batch on one thread and returns the log's path; a crash or an error line fails.
proc bench::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {![file exists $log] || [file size $log] == 0} {
            error "ngspice did not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {(?i)simulation interrupted} {(?i)timestep too small} {(?i)no such vector}} {
        foreach line [split $text "\n"] {
            if {[regexp $pattern $line]} {
                error "ngspice failed in $deck: [string trim $line]"
            }
        }
    }
    return $log
}

proc bench::stdcells {} {
    return [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}
