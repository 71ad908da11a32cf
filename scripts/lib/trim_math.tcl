namespace eval trim_math {
    variable counts_per_volt 163840.0   ;# N * 12 / VREF
    variable t_ref 298.15
}

# GAIN TRIM

proc trim_math::combined {dv13 dv310} {
    return [expr {7.0 * $dv13 - 2.0 * $dv310}]
}

proc trim_math::trim_word {c} {
    variable counts_per_volt
    variable t_ref
    if {![string is double -strict $c] || $c <= 0} {
        error "combined delta-VBE must be positive, got '$c'"
    }
    set word [expr {round($t_ref * 64 * 2**15 / ($c * $counts_per_volt))}]
    if {$word < 1 || $word > 65535} {
        error "trim word $word does not fit 16 bits"
    }
    return $word
}

proc trim_math::linear_kelvin {word c} {
    variable counts_per_volt
    return [expr {$word / double(2**15) * $c * $counts_per_volt / 64.0}]
}

# CURVATURE

proc trim_math::curvature_k {k2 shift} {
    return [expr {$k2 * 64.0 / 2.0**$shift}]
}

proc trim_math::corrected_kelvin {t_lin k t0} {
    return [expr {$t_lin - $k * $t_lin * ($t_lin - $t0)}]
}

proc trim_math::reading_celsius {dv13 dv310 word k t0} {
    set t_lin [linear_kelvin $word [combined $dv13 $dv310]]
    return [expr {[corrected_kelvin $t_lin $k $t0] - 273.15}]
}

# Least squares of (t_lin - t_true) against t_lin * (t_lin - t0), through zero.
proc trim_math::fit_curvature {t_lin_list t_true_list t0} {
    if {[llength $t_lin_list] != [llength $t_true_list] || [llength $t_lin_list] < 3} {
        error "curvature fit needs matching lists of at least three points"
    }
    set sxy 0.0
    set sxx 0.0
    foreach t_lin $t_lin_list t_true $t_true_list {
        set x [expr {$t_lin * ($t_lin - $t0)}]
        set sxy [expr {$sxy + $x * ($t_lin - $t_true)}]
        set sxx [expr {$sxx + $x * $x}]
    }
    return [expr {$sxy / $sxx}]
}

proc trim_math::read_curvature {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach name {CURV_K2 CURV_SHIFT CURV_T0} {
        if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(-?\\d+)\\s*;" $text -> value]} {
            error "$path has no $name"
        }
        dict set result $name $value
    }
    return $result
}

# NGSPICE OUTPUT

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a header
# line, then one sweep value and one or more data columns a line.
proc trim_math::read_table {path columns} {
    if {![file exists $path]} {
        error "missing simulation output $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "no data in $path"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns + 1} {
            error "garbled line in $path: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "garbled value in $path: '$field'"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Returns the value printed as "name = number", failing when it is absent or
# when the log reports an error. A singular matrix met during gmin stepping is
# only a warning, because the stepping goes on and completes the solution.
proc trim_math::log_value {log name} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error\y|fatal error|simulation interrupted|could not be simulated|gmin stepping failed.*source stepping failed|timestep too small} $line]} {
            error "simulation failed: $line"
        }
    }
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)"
    if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
        error "no value for $name in the simulation log"
    }
    return $value
}

# Value of a table at one sweep point, matched within a small tolerance.
proc trim_math::value_at {rows sweep {column 1}} {
    foreach row $rows {
        if {abs([lindex $row 0] - $sweep) < 1e-6} {
            return [lindex $row $column]
        }
    }
    error "sweep point $sweep not found"
}

# LEAKAGE PROBES

# Subcircuits of a SPICE text as a dict: name -> {ports lines}, lower case,
# with continuation lines joined and comments after ; or $ dropped.
proc trim_math::subcircuits {text} {
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        regsub {[;$].*} $line {} line
        if {[regexp {^\s*\+(.*)} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend lines [string trim $line]
        }
    }
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            set name [lindex $fields 1]
            set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
            set body {}
        } elseif {[lindex $fields 0] eq ".ends"} {
            dict set result $name [list $ports $body]
        } elseif {[info exists body]} {
            lappend body $fields
        }
    }
    return $result
}

# Flattened devices of one subcircuit as {path model nodes} triples, with the
# instance path joined by dots and inner nets named by that path.
proc trim_math::flat_devices {cells name {path {}} {map {}}} {
    lassign [dict get $cells $name] ports body
    set devices {}
    foreach fields $body {
        if {![string match x* [lindex $fields 0]]} {
            continue
        }
        set positional [lsearch -all -inline -not $fields *=*]
        set model [lindex $positional end]
        set nodes {}
        foreach node [lrange $positional 1 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$path eq "" || $node eq "0"} {
                lappend nodes $node
            } else {
                lappend nodes $path.$node
            }
        }
        set instance [join [concat $path [list [lindex $positional 0]]] .]
        if {[dict exists $cells $model]} {
            set inner [dict get $cells $model]
            set devices [concat $devices [flat_devices $cells $model $instance \
                [dict create {*}[join [lmap port [lindex $inner 0] node $nodes {list $port $node}]]]]]
        } else {
            lappend devices [list $instance $model $nodes]
        }
    }
    return $devices
}

# Probes of the leakage into force in the 1 uA state: every switch with its
# gate high there (selb_n, selc_n or vdda) and its drain on force or dump, and
# the sensor npn's substrate resistor. The switches are found in the netlist
# because an extraction numbers its devices afresh.
proc trim_math::leak_probes {text} {
    set cells [subcircuits $text]
    if {![dict exists $cells sensor_core]} {
        error "no sensor_core in the netlist"
    }
    set probes {}
    set sensor 0
    foreach device [flat_devices $cells sensor_core] {
        lassign $device instance model nodes
        lassign $nodes drain gate source
        if {$instance eq "xq1" && [string match npn13g2* $model]} {
            set sensor 1
        }
        if {$model ne "sg13_hv_pmos" || $gate ni {selb_n selc_n vdda}} {
            continue
        }
        if {$source in {force dump}} {
            error "switch $instance has its source on $source"
        }
        if {$drain in {force dump}} {
            lappend probes "abs(@n.xcore.$instance.nsg13_hv_pmos\[ide\])"
        }
    }
    if {![llength $probes] || !$sensor} {
        error "no off switches or no sensor xq1 in sensor_core"
    }
    lappend probes "abs(@r.xcore.xq1.rsub\[i\])"
    return $probes
}

# DECK

# States of the unit array as (selb selc): 1, 3 and 10 uA.
proc trim_math::states {} {
    return {1 {0 0} 3 {1 0} 10 {1 1}}
}

# Control lines that set the supply and one array state.
proc trim_math::state_lines {supply selb selc} {
    set lines {}
    lappend lines "alter @vdd\[dc\] = $supply"
    lappend lines "alter @vselb\[dc\] = [expr {$selb * $supply}]"
    lappend lines "alter @vselb_n\[dc\] = [expr {(1 - $selb) * $supply}]"
    lappend lines "alter @vselc\[dc\] = [expr {$selc * $supply}]"
    lappend lines "alter @vselc_n\[dc\] = [expr {(1 - $selc) * $supply}]"
    return $lines
}

# One deck: temperature sweeps of V(sense) in each state for every entry of
# runs (a name, a supply and whether the emitter resistor is in), then the
# leakage into force at 125 C in the 1 uA state. Every sweep goes to its own
# file, NAME_STATE.dat.
proc trim_math::deck {header netlist runs leak_supply} {
    set handle [open $netlist r]
    set probes [leak_probes [read $handle]]
    close $handle

    set text "trim deck
.include $header
.include $netlist

* SUPPLY AND SELECTS
VDD vdda 0 3.3
VSELB selb 0 0
VSELB_N selb_n 0 3.3
VSELC selc 0 0
VSELC_N selc_n 0 3.3

* BIAS WITH ITS OTA AND COMPARATOR LOADS
Xbias vdda 0 vdda 0 iota icmp vcm vgu vcas bias
XLOTA iota iota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XLCMP icmp icmp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* SENSOR
* VROUTE joins force to sense and carries the sensor current. RSHORT bypasses
* the 100 Ohm emitter resistor until it is altered open.
Xcore vdda 0 force sense emit selb selb_n selc selc_n vgu vcas sensor_core
VROUTE force sense 0
XRS emit 0 0 rsil w=2u l=27u b=0
RSHORT emit 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sense)
"
    foreach {name supply resistor} $runs {
        append text "alter @rshort\[resistance\] = [expr {$resistor ? 1e12 : 1e-3}]\n"
        foreach {state selects} [states] {
            append text [join [state_lines $supply {*}$selects] "\n"] "\n"
            append text "dc temp -40 125 5\n"
            append text "wrdata ${name}_$state.dat v(sense)\n"
        }
    }
    append text "alter @rshort\[resistance\] = 1e-3\n"
    append text [join [state_lines $leak_supply 0 0] "\n"] "\n"
    append text "save [join [lmap probe $probes {regsub {abs\((.*)\)} $probe {\1}}] { }]\n"
    append text "dc temp 125 125 1\n"
    append text "let leak_force = [join $probes { + }]\n"
    append text "print leak_force\n"
    append text ".endc\n.end\n"
    return $text
}
