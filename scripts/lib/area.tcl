# DEVICE AREA OF A NETLIST
# The drawn area of a block is estimated from the area of its devices: gate area (W L) of every
# MOS, plate area of every cap_cmim, body area of every rppd, and the kit cell of every npn13G2.
# Wire loads (cparasitic) are not devices. Subcircuits of the netlist, read by the trim bench's
# netlist reader, are expanded.
source [file join [file dirname [info script]] trim_math.tcl]
namespace eval area {
    variable npn_um2 47.6     ;# the kit's npn13G2 cell with Nx=1, 6.7 um x 7.1 um
}

# A value with an engineering suffix, in metres.
proc area::length {text} {
    if {![regexp {^([0-9.eE+-]+)(u|n|m)?$} $text -> number suffix]} {
        error "cannot read the length '$text'"
    }
    if {![string is double -strict $number]} {
        error "cannot read the length '$text'"
    }
    set scale [dict get {u 1e-6 n 1e-9 m 1e-3 {} 1.0} $suffix]
    return [expr {$number * $scale}]
}

proc area::parameter {fields name} {
    foreach field $fields {
        if {[regexp "^$name=(.*)\$" $field -> value]} {
            return [area::length $value]
        }
    }
    error "device '[lindex $fields 0]' has no $name"
}

# Device area in um2 of one subcircuit, with every subcircuit it places.
proc area::device_area {cells name} {
    variable npn_um2
    if {![dict exists $cells $name]} {
        error "no subcircuit $name"
    }
    set total 0.0
    foreach fields [lindex [dict get $cells $name] 1] {
        if {![string match x* [lindex $fields 0]]} {
            continue
        }
        set positional [lsearch -all -inline -not $fields *=*]
        set model [lindex $positional end]
        switch -glob -- $model {
            sg13_hv_pmos - sg13_hv_nmos - sg13_lv_pmos - sg13_lv_nmos - cap_cmim - rppd - rsil {
                set add [expr {[area::parameter $fields w] * [area::parameter $fields l] * 1e12}]
            }
            npn13g2 { set add $npn_um2 }
            cparasitic { set add 0.0 }
            default {
                if {[dict exists $cells $model]} {
                    set add [area::device_area $cells $model]
                } else {
                    error "unknown device model '$model' in $name"
                }
            }
        }
        set total [expr {$total + $add}]
    }
    return $total
}
