package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts lib trim_math.tcl]

# IDEAL SENSOR
# Delta-VBEs of a sensor with a constant ideality factor, so the linear
# reading is exact and the curvature term must be zero to read back.
set boltzmann_over_q 8.617333262e-5

proc ideal_dv {kelvin ratio} {
    return [expr {1.018 * $::boltzmann_over_q * $kelvin * log($ratio)}]
}

proc ideal_pair {kelvin} {
    return [list [ideal_dv $kelvin 3.0] [ideal_dv $kelvin [expr {10.0 / 3.0}]]]
}

test known_answer {trimmed ideal sensor reads back its temperature} -body {
    set word [trim_math::trim_word [trim_math::combined {*}[ideal_pair 298.15]]]
    set worst 0.0
    foreach celsius {-40 -5 25 60 90 125} {
        set reading [trim_math::reading_celsius {*}[ideal_pair [expr {$celsius + 273.15}]] $word 0.0 298.15625]
        set worst [expr {max($worst, abs($reading - $celsius))}]
    }
    expr {$worst < 0.01}
} -result 1

test known_word {trim word of the ideal sensor at 25 C} -body {
    set c [trim_math::combined {*}[ideal_pair 298.15]]
    expr {abs([trim_math::trim_word $c] - 298.15 * 64 * 2**15 / ($c * 163840)) <= 0.5}
} -result 1

test series_cancels {series resistance drops out of the combined delta-VBE} -body {
    set word [trim_math::trim_word [trim_math::combined {*}[ideal_pair 298.15]]]
    lassign [ideal_pair 398.15] dv13 dv310
    set resistance 1000.0
    set reading [trim_math::reading_celsius [expr {$dv13 + 2e-6 * $resistance}] [expr {$dv310 + 7e-6 * $resistance}] $word 0.0 298.15625]
    expr {abs($reading - 125) < 0.01}
} -result 1

test swapped_sign {a swapped delta-VBE pair reads far off} -body {
    set word [trim_math::trim_word [trim_math::combined {*}[ideal_pair 298.15]]]
    lassign [ideal_pair 398.15] dv13 dv310
    set reading [trim_math::reading_celsius $dv310 $dv13 $word 0.0 298.15625]
    expr {abs($reading - 125) > 10}
} -result 1

test curvature_fit {a planted bow is fitted and removed} -body {
    set k 1.5e-4
    set t0 298.15625
    set linear {}
    set true {}
    foreach celsius {-40 0 25 60 125} {
        set kelvin [expr {$celsius + 273.15}]
        # Reading with the bow t_lin - k t_lin (t_lin - t0) = kelvin, solved for t_lin
        set a [expr {-$k}]
        set b [expr {1 + $k * $t0}]
        set t_lin [expr {(-$b + sqrt($b * $b + 4 * $a * $kelvin)) / (2 * $a)}]
        lappend linear $t_lin
        lappend true $kelvin
    }
    set fitted [trim_math::fit_curvature $linear $true $t0]
    set worst 0.0
    foreach t_lin $linear kelvin $true {
        set worst [expr {max($worst, abs([trim_math::corrected_kelvin $t_lin $fitted $t0] - $kelvin))}]
    }
    list [expr {abs($fitted - $k) / $k < 0.05}] [expr {$worst < 0.05}]
} -result {1 1}

test curvature_scale {CURV_K2 scales to K per kelvin} -body {
    format %.6e [trim_math::curvature_k 10511 32]
} -result 1.566261e-04

# NGSPICE OUTPUT
set scratch [makeDirectory trim_math_scratch]

test table_good {a wrdata table is read} -body {
    set path [makeFile " temp-sweep v(sense)\n-4.0e+01 7.5e-01\n2.5e+01 6.6e-01" good.dat $scratch]
    trim_math::value_at [trim_math::read_table $path 1] 25
} -result 6.6e-01

test table_missing {a missing table fails} -body {
    trim_math::read_table [file join $scratch absent.dat] 1
} -returnCodes error -match glob -result *missing*

test table_garbled {a garbled table fails} -body {
    set path [makeFile " temp-sweep v(sense)\n-4.0e+01 7.5e-01\n2.5e+01 nan" bad.dat $scratch]
    trim_math::read_table $path 1
} -returnCodes error -match glob -result *garbled*

test table_truncated {a table with a short line fails} -body {
    set path [makeFile " temp-sweep v(sense)\n-4.0e+01" short.dat $scratch]
    trim_math::read_table $path 1
} -returnCodes error -match glob -result *

test log_good {a printed value is found} -body {
    trim_math::log_value "Circuit: trim deck\nleak_force = 9.2207e-11\n" leak_force
} -result 9.2207e-11

test log_missing {a log without the value fails} -body {
    trim_math::log_value "Circuit: trim deck\n" leak_force
} -returnCodes error -match glob -result *no\ value*

test log_error {a log that reports an error fails} -body {
    trim_math::log_value "Error: no such vector\nleak_force = 1e-10\n" leak_force
} -returnCodes error -match glob -result *failed*

test log_gmin_warning {a singular matrix met during completed gmin stepping is no failure} -body {
    trim_math::log_value "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q.x\nNote: Dynamic gmin stepping completed\nleak_force = 1e-10\n" leak_force
} -result 1e-10

test log_no_operating_point {a log whose operating point failed fails} -body {
    trim_math::log_value "Error: The operating point could not be simulated successfully.\nleak_force = 1e-10\n" leak_force
} -returnCodes error -match glob -result *failed*

# LEAKAGE PROBES
set schematic ".subckt sensor_core vdda vssa force sense emit selb selb_n selc selc_n vgu vcas selft=1
XQ1 sense sense emit vssa npn13G2 Nx=1 selft={selft}
XA1 vdda vgu vcas force dump vssa vdda sensor_unit
XB1 vdda vgu vcas force dump selb_n selb sensor_unit
.ends sensor_core

.subckt sensor_unit vdda vgu vcas to_force to_dump gate_force gate_dump
XMU mid vgu vdda vdda sg13_hv_pmos w=3u l=44u
+ ng=1
XSF to_force gate_force cell cell sg13_hv_pmos w=1u l=0.45u   ; small drain
XSD to_dump gate_dump cell cell sg13_hv_pmos w=1u l=0.45u
.ends sensor_unit"

set extracted ".subckt sensor_core vdda vssa force sense emit selb selb_n selc selc_n vgu vcas
X0 force selc_n well_1 well_1 sg13_hv_pmos w=1u l=0.45u
X1 dump selc well_1 well_1 sg13_hv_pmos w=1u l=0.45u
X2 vdda vdda vdda vdda sg13_hv_pmos w=1u l=0.45u
X3 force vssa xa1_cell xa1_cell sg13_hv_pmos w=1u l=0.45u
XQ1 sense sense emit vssa npn13g2 nx=1
Cw0 dump force 8e-15
.ends sensor_core"

test probes_schematic {the off switches of the hierarchical core, by name} -body {
    join [trim_math::leak_probes $schematic] " + "
} -result {abs(@n.xcore.xa1.xsd.nsg13_hv_pmos[ide]) + abs(@n.xcore.xb1.xsf.nsg13_hv_pmos[ide]) + abs(@r.xcore.xq1.rsub[i])}

test probes_extracted {only the off switch of a flat extracted core, by its nets} -body {
    join [trim_math::leak_probes $extracted] " + "
} -result {abs(@n.xcore.x0.nsg13_hv_pmos[ide]) + abs(@r.xcore.xq1.rsub[i])}

test probes_no_core {a netlist without the core fails} -body {
    trim_math::leak_probes ".subckt bias vdda vssa\n.ends"
} -returnCodes error -match glob -result *sensor_core*

test probes_no_sensor {a core without its sensor npn fails} -body {
    trim_math::leak_probes [string map {XQ1 XQ9} $extracted]
} -returnCodes error -match glob -result *xq1*

test probes_swapped {a switch with its source on force fails} -body {
    trim_math::leak_probes [string map {"X0 force selc_n well_1" "X0 well_1 selc_n force"} $extracted]
} -returnCodes error -match glob -result *source*

test curvature_file {the header constants are parsed} -body {
    set path [makeFile "localparam int CURV_K2    = 10511;   // x\nlocalparam int CURV_SHIFT = 32;\nlocalparam int CURV_T0    = 19082;" curv.svh $scratch]
    trim_math::read_curvature $path
} -result {CURV_K2 10511 CURV_SHIFT 32 CURV_T0 19082}

test curvature_file_garbled {a header without CURV_K2 fails} -body {
    set path [makeFile "localparam int CURV_SHIFT = 32;" curv_bad.svh $scratch]
    trim_math::read_curvature $path
} -returnCodes error -match glob -result *CURV_K2*

removeDirectory trim_math_scratch
cleanupTests
