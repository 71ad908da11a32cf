# Run by openroad on the routed database. Cell figures leave out the fill cells, and a net that
# connects two or more pins without any wire counts as unrouted.
if {[catch {
    set results $::env(FLOW_RESULTS)
    set report $::env(FLOW_REPORT)
    file delete $report $::env(FLOW_NETLIST)

    read_db [file join $results 6_final.odb]

    # LVS NETLIST
    # The flow's 6_final.v has no supply pins, so LVS reads this copy of the routed netlist,
    # written with them and with the fill cells that the layout holds.
    write_verilog -include_pwr_gnd $::env(FLOW_NETLIST)

    set block [ord::get_db_block]
    set micron [expr {double([$block getDbUnitsPerMicron])}]

    # CELLS
    set cells 0
    set cell_area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] eq "CORE_SPACER"} continue
        incr cells
        set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($micron * $micron)}]
    }

    # CORE
    set core [$block getCoreArea]
    set core_area [expr {[$core dx] * [$core dy] / ($micron * $micron)}]

    # UNROUTED NETS
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }

    set channel [open $report w]
    puts $channel "cells $cells"
    puts $channel [format "cell_area_um2 %.2f" $cell_area]
    puts $channel [format "core_area_um2 %.2f" $core_area]
    puts $channel "unrouted_nets $unrouted"
    puts $channel "end of report"
    close $channel
} message]} {
    puts stderr "layout session failed: $message"
    exit 1
}
exit 0
