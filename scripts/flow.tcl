set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib flow_reports.tcl]

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail ""
        if {[file isfile $log]} {
            set channel [open $log r]
            set lines [split [string trimright [read $channel]] "\n"]
            close $channel
            set tail [join [lrange $lines end-14 end] "\n"]
        }
        error "[file tail [lindex $args 0]] failed ($message), see $log:\n$tail"
    }
}

# RUN FOLDER
# ORFS writes scratch files to its working directory, so it runs inside the run folder.
set run_dir [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]]
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    error "FLOW_HOME does not point at the OpenROAD flow scripts"
}
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
    error "PDK_ROOT does not hold ihp-sg13g2"
}
set flow_home [file normalize $::env(FLOW_HOME)]
set lib_dir [file join $flow_home platforms ihp-sg13g2 lib]
set work [file join $run_dir orfs]
file delete -force $work
file mkdir $work
cd $work

# FLOW
set results [file join $work results ihp-sg13g2 therm_ctrl base]
set reports [file join $work reports ihp-sg13g2 therm_ctrl base]
set logs [file join $work logs ihp-sg13g2 therm_ctrl base]
run_logged [file join $run_dir flow.log] make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish

# TIMING
# One corner is loaded in each session, as sign-off does.
set ::env(FLOW_RESULTS) $results
set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
set slack {}
foreach {corner liberty} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    set ::env(FLOW_LIBERTY) [file join $lib_dir $liberty]
    set ::env(FLOW_REPORT) [file join $run_dir timing_$corner.rpt]
    run_logged [file join $run_dir timing_$corner.log] \
        openroad -no_init -no_splash -exit -threads 2 [file join $root scripts lib flow_timing.tcl]
    dict set slack $corner [flow_reports::worst_slack $::env(FLOW_REPORT)]
}

# LAYOUT
set ::env(FLOW_REPORT) [file join $run_dir layout.rpt]
set ::env(FLOW_NETLIST) [file join $run_dir therm_ctrl_powered.v]
run_logged [file join $run_dir layout.log] \
    openroad -no_init -no_splash -exit [file join $root scripts lib flow_layout.tcl]
set layout [flow_reports::layout_figures $::env(FLOW_REPORT)]

# ROUTING
set drc [flow_reports::drc_violations [file join $reports 5_route_drc.rpt]]
set antennas [flow_reports::antenna_violations [file join $logs 5_2_route.log]]
set violations [expr {$drc + $antennas + [dict get $layout unrouted_nets]}]

# LVS
# The stock flow's LVS target only writes that the platform has no LVS, so Magic extracts the final
# GDS and Netgen compares it with the kit's cell netlists and the routed netlist.
set pdk_tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
set lvs_dir [file join $run_dir lvs]
file mkdir $lvs_dir
cd $lvs_dir
set ::env(LVS_GDS) [file join $results 6_final.gds]
set ::env(LVS_CELLS) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set ::env(LVS_NETLIST) $::env(FLOW_NETLIST)
set ::env(LVS_SETUP) [file join $pdk_tech netgen ihp-sg13g2_setup.tcl]
run_logged [file join $lvs_dir extract.log] magic -dnull -noconsole \
    -rcfile [file join $pdk_tech magic ihp-sg13g2.magicrc] [file join $root scripts lib lvs_extract.tcl]
flow_reports::require_line [file join $lvs_dir extract.log] "extraction finished"
run_logged [file join $lvs_dir compare.log] netgen -batch source [file join $root scripts lib lvs_compare.tcl]
flow_reports::require_line [file join $lvs_dir compare.log] "comparison finished"
set lvs [flow_reports::lvs_mismatches [file join $lvs_dir comparison.json] therm_ctrl]

# FIGURES
puts [format "slack_slow_ns = %.4f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.4f" [dict get $slack fast]]
puts "violations = $violations"
puts "cells = [dict get $layout cells]"
puts [format "area_um2 = %.1f" [dict get $layout cell_area_um2]]
puts "lvs_mismatches = $lvs"
