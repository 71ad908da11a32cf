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

# Runs ngspice in batch on one thread in the deck's folder and returns the log's path; a crash or
# an error line fails, and so does a logic that d_cosim could not load.
# With seconds, a run still going after that long is stopped and fails.
proc bench::ngspice {deck log {seconds ""}} {
    set deck [file normalize $deck]
    set log [file normalize $log]
    set command [list ngspice -b $deck]
    if {$seconds ne ""} {
        set command [list timeout $seconds {*}$command]
    }
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec {*}$command < /dev/null >& $log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 124} {
        error "ngspice did not finish $deck within $seconds s"
    }
    if {$status} {
        if {![file exists $log] || [file size $log] == 0} {
            error "ngspice did not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {(?i)simulation interrupted} {(?i)timestep too small} {(?i)no such vector}
        {(?i)unable to open input file} {(?i)mismatched XSPICE/co-simulator}} {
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
