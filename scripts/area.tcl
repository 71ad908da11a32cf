set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib area.tcl]

# Device area of each block and of the analog top, from the netlists in analog/
set text ""
foreach path [lsort [glob [file join $root analog *.sp]]] {
    set handle [open $path r]
    append text [read $handle] "\n"
    close $handle
}
set cells [trim_math::subcircuits $text]
foreach block {sensor_core bias ota integrator comparator level_up level_down phases switch_drive therm_analog} {
    puts [format "%s_device_um2 = %.1f" $block [area::device_area $cells $block]]
}
