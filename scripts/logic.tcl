set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib logic_log.tcl]

# LOGIC BENCH
# Icarus runs therm_ctrl at the product N around the real-number model at the typical corner. A
# failed check is a figure for the specification, while a compile error, a crash or a log that
# cannot be read stops the bench with a non-zero exit.
proc main {root} {
    set run_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $run_dir
    set vvp [file join $run_dir therm_logic_tb.vvp]
    set compile_log [file join $run_dir compile.log]
    set log [file join $run_dir therm_logic_tb.log]
    file delete $vvp $compile_log $log

    # COMPILE
    set sources [lmap path {rtl/therm_ctrl.sv model/therm_analog_model.sv benches/logic/therm_logic_tb.sv} {
        file join $root $path
    }]
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] -I [file join $root model] -o $vvp {*}$sources >& $compile_log}]} {
        error "iverilog failed:\n[string trim [read_text $compile_log]]"
    }

    # RUN
    # The bench takes about 60 CPU seconds, and a run still going after 15 minutes has hung.
    set start [clock milliseconds]
    set status [catch {exec timeout 900 vvp -n $vvp >& $log} message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "vvp did not finish within 900 s (log $log)"
        }
        error "vvp stopped abnormally ($message); the log ends:\n[join [lrange [split [read_text $log] "\n"] end-10 end] "\n"]"
    }

    # REPORT
    set result [logic_log::read_log $log]
    foreach pair [dict get $result failed] {
        lassign $pair name figure
        puts "failed check: $name $figure"
    }
    dict for {name value} [dict get $result figures] {
        puts "$name = $value"
    }
    puts "run_seconds = [format %.1f $seconds]"
    puts "failures = [dict get $result failures]"
    puts "checks = [dict get $result checks]"
}

# A log's text, or nothing when the tool wrote none.
proc read_text {path} {
    return [expr {[file exists $path] ? [measure::read_text $path] : ""}]
}

if {[catch {main $root} message]} {
    puts stderr "logic: $message"
    exit 1
}
