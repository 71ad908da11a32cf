# PARAMETERS OF THE REAL-NUMBER MODEL
# The model's sensor equations are fitted to DC runs of the bias and the sensor core at one corner:
#   dV13  = n(T) kT/q ln(r13)  + (I3 - I1) (R_int + R)
#   dV310 = n(T) kT/q ln(r310) + (I10 - I3) (R_int + R)
# with the three currents read in the same runs. At each temperature the two equations give n and
# R_int; n, I1 and R_int are then fitted as polynomials in T - T_ref, of degrees 3, 2 and 2.
source [file join [file dirname [info script]] trim_math.tcl]
namespace eval model_fit {
    variable boltzmann_q [expr {1.380649e-23 / 1.602176634e-19}]
    variable t_ref 298.15
    variable test_ohm 100.0
    variable temperatures {-40 125 15}
}

proc model_fit::thermal_voltage {kelvin} {
    variable boltzmann_q
    return [expr {$boltzmann_q * $kelvin}]
}

# DC DECK
# Temperature sweeps of V(sense) and the sensor current in the 1, 3 and 10 uA states, with the
# emitter on ground and then through a plain 100 Ohm resistor. Each sweep goes to fit_R_STATE.dat.
proc model_fit::deck {header netlist supply} {
    variable test_ohm
    variable temperatures
    set text "model fit: DC of bias and sensor core
.include $header
.include $netlist

* SUPPLY AND SELECTS
VDD vdda 0 $supply
VSELB selb 0 0
VSELB_N selb_n 0 $supply
VSELC selc 0 0
VSELC_N selc_n 0 $supply

* BIAS WITH ITS OTA AND COMPARATOR LOADS
Xbias vdda 0 vdda 0 iota icmp vcm vgu vcas bias
XLOTA iota iota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XLCMP icmp icmp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* SENSOR
* VROUTE joins force to sense and reads the sensor current. RSHORT bypasses the test resistor
* until it is altered open.
Xcore vdda 0 force sense emit selb selb_n selc selc_n vgu vcas sensor_core
VROUTE force sense 0
RTEST emit 0 $test_ohm
RSHORT emit 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sense) i(vroute)
"
    foreach {ohm short} [list 0 1e-3 $test_ohm 1e12] {
        append text "alter @rshort\[resistance\] = $short\n"
        foreach {state selects} [trim_math::states] {
            append text [join [trim_math::state_lines $supply {*}$selects] "\n"] "\n"
            append text "dc temp $temperatures\n"
            append text "wrdata fit_${ohm}_$state.dat v(sense) i(vroute)\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Points of the fit, one a temperature: {celsius dv13 dv310 i1 i3 i10 dv13_r dv310_r}, from the six
# tables of a run folder. The tables must share their temperatures.
proc model_fit::points {dir} {
    variable test_ohm
    foreach ohm [list 0 $test_ohm] {
        foreach {state selects} [trim_math::states] {
            set table($ohm,$state) [trim_math::read_table [file join $dir fit_${ohm}_$state.dat] 2]
        }
    }
    set points {}
    set count [llength $table(0,1)]
    foreach key [array names table] {
        if {[llength $table($key)] != $count} {
            error "the fit tables have unequal lengths"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set celsius [lindex $table(0,1) $i 0]
        foreach key [array names table] {
            if {abs([lindex $table($key) $i 0] - $celsius) > 1e-6} {
                error "the fit tables have unequal temperatures"
            }
        }
        foreach ohm [list 0 $test_ohm] {
            foreach state {1 3 10} {
                set v($ohm,$state) [lindex $table($ohm,$state) $i 1]
            }
        }
        lassign [lmap state {1 3 10} {lindex $table(0,$state) $i 2}] i1 i3 i10
        lappend points [list $celsius \
            [expr {$v(0,3) - $v(0,1)}] [expr {$v(0,10) - $v(0,3)}] $i1 $i3 $i10 \
            [expr {$v($test_ohm,3) - $v($test_ohm,1)}] [expr {$v($test_ohm,10) - $v($test_ohm,3)}]]
    }
    return $points
}

# Emission coefficient and internal series resistance at one point, from the two delta-VBEs
# without the test resistor.
proc model_fit::solve_point {point} {
    lassign $point celsius dv13 dv310 i1 i3 i10
    if {$i1 <= 0 || $i3 <= $i1 || $i10 <= $i3} {
        error "sensor currents out of order at $celsius C: $i1 $i3 $i10"
    }
    set vt [model_fit::thermal_voltage [expr {$celsius + 273.15}]]
    set log13 [expr {log($i3 / $i1)}]
    set log310 [expr {log($i10 / $i3)}]
    set step13 [expr {$i3 - $i1}]
    set step310 [expr {$i10 - $i3}]
    set determinant [expr {$vt * ($log13 * $step310 - $log310 * $step13)}]
    set emission [expr {($dv13 * $step310 - $dv310 * $step13) / $determinant}]
    set resistance [expr {$vt * ($log13 * $dv310 - $log310 * $dv13) / $determinant}]
    return [list $emission $resistance]
}

# Least-squares polynomial of the given degree in x; coefficients from the constant term up.
proc model_fit::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        error "polynomial fit needs matching lists of at least $size points"
    }
    for {set r 0} {$r < $size} {incr r} {
        for {set c 0} {$c <= $size} {incr c} {
            set a($r,$c) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set r 0} {$r < $size} {incr r} {
            for {set c 0} {$c < $size} {incr c} {
                set a($r,$c) [expr {$a($r,$c) + $x ** ($r + $c)}]
            }
            set a($r,$size) [expr {$a($r,$size) + $y * $x ** $r}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs($a($r,$k)) > abs($a($pivot,$k))} {
                set pivot $r
            }
        }
        if {abs($a($pivot,$k)) == 0.0} {
            error "polynomial fit is singular"
        }
        for {set c 0} {$c <= $size} {incr c} {
            lassign [list $a($k,$c) $a($pivot,$c)] a($pivot,$c) a($k,$c)
        }
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [expr {$a($r,$k) / $a($k,$k)}]
            for {set c $k} {$c <= $size} {incr c} {
                set a($r,$c) [expr {$a($r,$c) - $factor * $a($k,$c)}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum $a($r,$size)
        for {set c [expr {$r + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - $a($r,$c) * [lindex $coefficients $c]}]
        }
        lset coefficients $r [expr {$sum / $a($r,$r)}]
    }
    return $coefficients
}

proc model_fit::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# PARAMETERS
# Named as in the model. Each temperature coefficient is relative to the value at T_ref.
proc model_fit::parameters {points} {
    variable t_ref
    set offsets {}
    set emissions {}
    set resistances {}
    set currents {}
    set ratios13 {}
    set ratios310 {}
    foreach point $points {
        lassign $point celsius dv13 dv310 i1 i3 i10
        lassign [model_fit::solve_point $point] emission resistance
        lappend offsets [expr {$celsius + 273.15 - $t_ref}]
        lappend emissions $emission
        lappend resistances $resistance
        lappend currents $i1
        lappend ratios13 [expr {$i3 / $i1}]
        lappend ratios310 [expr {$i10 / $i3}]
    }
    lassign [model_fit::polyfit $offsets $emissions 3] n0 n1 n2 n3
    lassign [model_fit::polyfit $offsets $currents 2] c0 c1 c2
    lassign [model_fit::polyfit $offsets $resistances 2] r0 r1 r2
    return [dict create \
        EMISSION $n0 EMISSION_TC1 [expr {$n1 / $n0}] EMISSION_TC2 [expr {$n2 / $n0}] \
        EMISSION_TC3 [expr {$n3 / $n0}] \
        UNIT_CURRENT $c0 UNIT_CURRENT_TC1 [expr {$c1 / $c0}] UNIT_CURRENT_TC2 [expr {$c2 / $c0}] \
        RATIO_13 [model_fit::mean $ratios13] RATIO_310 [model_fit::mean $ratios310] \
        R_INTERNAL $r0 R_INTERNAL_TC1 [expr {$r1 / $r0}] R_INTERNAL_TC2 [expr {$r2 / $r0}]]
}

proc model_fit::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The model's sensor equations, as the SystemVerilog model evaluates them.
proc model_fit::delta_vbe {parameters celsius ohm} {
    variable t_ref
    dict with parameters {}
    set kelvin [expr {$celsius + 273.15}]
    set offset [expr {$kelvin - $t_ref}]
    set emission [expr {$EMISSION * (1.0 + $offset * ($EMISSION_TC1 + $offset * ($EMISSION_TC2 + $offset * $EMISSION_TC3)))}]
    set i1 [expr {$UNIT_CURRENT * (1.0 + $offset * ($UNIT_CURRENT_TC1 + $offset * $UNIT_CURRENT_TC2))}]
    set i3 [expr {$RATIO_13 * $i1}]
    set i10 [expr {$RATIO_310 * $i3}]
    set resistance [expr {$R_INTERNAL * (1.0 + $offset * ($R_INTERNAL_TC1 + $offset * $R_INTERNAL_TC2)) + $ohm}]
    set vt [model_fit::thermal_voltage $kelvin]
    return [list \
        [expr {$emission * $vt * log($RATIO_13) + ($i3 - $i1) * $resistance}] \
        [expr {$emission * $vt * log($RATIO_310) + ($i10 - $i3) * $resistance}]]
}

# Worst difference between the model and the DC runs over every point, with and without the test
# resistor, in volts.
proc model_fit::residual {parameters points} {
    variable test_ohm
    set worst 0.0
    foreach point $points {
        lassign $point celsius dv13 dv310 i1 i3 i10 dv13_r dv310_r
        lassign [model_fit::delta_vbe $parameters $celsius 0] model13 model310
        lassign [model_fit::delta_vbe $parameters $celsius $test_ohm] model13_r model310_r
        foreach a [list $dv13 $dv310 $dv13_r $dv310_r] b [list $model13 $model310 $model13_r $model310_r] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# PARAMETER FILE
# A parameter list that the model's instance takes between #( and ).
proc model_fit::parameter_text {parameters wake_us source} {
    set lines [list "// Parameters of therm_analog_model" \
        "// Generated by $source, do not edit."]
    set entries {}
    foreach name {EMISSION EMISSION_TC1 EMISSION_TC2 EMISSION_TC3 UNIT_CURRENT UNIT_CURRENT_TC1
                  UNIT_CURRENT_TC2 RATIO_13 RATIO_310 R_INTERNAL R_INTERNAL_TC1 R_INTERNAL_TC2} {
        lappend entries ".$name\([format %.9g [dict get $parameters $name]])"
    }
    lappend entries ".WAKE_US([format %.4g $wake_us])"
    lappend lines [join $entries ",\n"]
    return "[join $lines \n]\n"
}
