set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib trim_math.tcl]
source [file join $root scripts lib measure.tcl]

proc sweep {dir name} {
    set result {}
    foreach {state selects} [trim_math::states] {
        dict set result $state [trim_math::read_table [file join $dir ${name}_$state.dat] 1]
    }
    return $result
}

proc delta_vbe {tables temp} {
    set v1 [trim_math::value_at [dict get $tables 1] $temp]
    set v3 [trim_math::value_at [dict get $tables 3] $temp]
    set v10 [trim_math::value_at [dict get $tables 10] $temp]
    return [list [expr {$v3 - $v1}] [expr {$v10 - $v3}]]
}

proc main {root} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set supply $::env(SIGNOFF_VDD)
    set curvature [trim_math::read_curvature [file join $root rtl curvature.svh]]
    set k [trim_math::curvature_k [dict get $curvature CURV_K2] [dict get $curvature CURV_SHIFT]]
    set t0 [expr {[dict get $curvature CURV_T0] / 64.0}]

    # SIMULATION
    # One run holds the trim, the supply sweep and the resistor sweep, so
    # that every reading sees the same mismatch sample.
    set runs [list nominal 3.3 0 supply $supply 0 series $supply 1]
    set handle [open [file join $dir trim.sp] w]
    puts $handle [trim_math::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $runs $supply]
    close $handle
    foreach {state selects} [trim_math::states] {
        foreach name {nominal supply series} {
            file delete -force [file join $dir ${name}_$state.dat]
        }
    }
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b trim.sp 2>@1} log]
    cd $here
    set handle [open [file join $dir trim.log] w]
    puts $handle $log
    close $handle
    if {$status} {
        error "ngspice failed, see trim.log"
    }
    set leak [trim_math::log_value $log leak_force]

    # GAIN TRIM AT 25 C AND 3.3 V
    lassign [delta_vbe [sweep $dir nominal] 25] dv13 dv310
    set word [trim_math::trim_word [trim_math::combined $dv13 $dv310]]

    # READINGS AT THE CORNER SUPPLY
    set plain [sweep $dir supply]
    set series [sweep $dir series]
    set errors {}
    foreach row [dict get $plain 1] {
        set temp [lindex $row 0]
        set reading [trim_math::reading_celsius {*}[delta_vbe $plain $temp] $word $k $t0]
        lappend errors [expr {$reading - $temp}]
    }
    set shifts {}
    foreach temp {-40 25 125} {
        set without [trim_math::reading_celsius {*}[delta_vbe $plain $temp] $word $k $t0]
        set with [trim_math::reading_celsius {*}[delta_vbe $series $temp] $word $k $t0]
        lappend shifts [expr {$with - $without}]
    }

    puts "trim_word = $word"
    puts "error_c = [format %.5f [measure::worst_abs $errors]]"
    puts "rs_shift_c = [format %.5f [measure::worst_abs $shifts]]"
    puts "leak_force_pa = [format %.2f [expr {$leak * 1e12}]]"
}

if {[catch {main $root} message]} {
    puts stderr "trim: $message"
    exit 1
}
