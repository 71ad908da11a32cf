package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib area.tcl]

set netlist {
.subckt unit a b
XM1 a b a a sg13_hv_pmos w=2u l=3u ad=1p as=1p    $ 6 um2
XC1 a b cap_cmim w=5u
+ l=5u                                             ; 25 um2
XW a 0 cparasitic c=5f
.ends
.subckt top a b
* two units, a resistor and the npn
X1 a b unit
X2 a b unit
XR a b rppd w=0.5u l=100u b=0
XQ a a 0 0 npn13G2 Nx=1
.ends
}

test area-known {nested units, a resistor and the npn add up} -body {
    set cells [trim_math::subcircuits $netlist]
    list [format %.1f [area::device_area $cells unit]] [format %.1f [area::device_area $cells top]]
} -result {31.0 159.6}

test area-nanometres {lengths in nanometres are read} -body {
    format %.3e [area::length 450n]
} -result 4.500e-07

test area-unknown-model {a device of unknown kind fails} -body {
    area::device_area [trim_math::subcircuits ".subckt odd a\nXZ a 0 mystery w=1u l=1u\n.ends\n"] odd
} -returnCodes error -match glob -result {unknown device model 'mystery'*}

test area-missing-width {a MOS without w fails} -body {
    area::device_area [trim_math::subcircuits ".subckt odd a\nXM a a a a sg13_hv_nmos l=1u\n.ends\n"] odd
} -returnCodes error -match glob -result {*has no w}

test area-garbled-length {a garbled length fails} -body {
    area::device_area [trim_math::subcircuits ".subckt odd a\nXM a a a a sg13_hv_nmos w=1uu l=1u\n.ends\n"] odd
} -returnCodes error -match glob -result {cannot read the length*}

test area-missing-cell {an absent subcircuit fails} -body {
    area::device_area [trim_math::subcircuits $netlist] nothing
} -returnCodes error -result {no subcircuit nothing}

cleanupTests
