# MODEL RUNS
# The model bench and the convert bench fit the model at their own corner and run it in Icarus.
source [file join [file dirname [info script]] model_fit.tcl]
namespace eval model_run {}

# Model parameters at the bench's corner: the DC fit of bias and sensor core, and the wake time of
# the wake bench's own deck, rerun here at the same corner. They are written to the parameter file
# in run_dir, which names the bench as its source, and returned as {parameters wake_us residual}.
proc model_run::fit {root run_dir bench} {
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set vdd [bench::env SIGNOFF_VDD]

    set deck [file join $run_dir fit.sp]
    bench::write $deck [model_fit::deck $header $netlist $vdd]
    bench::ngspice $deck [file join $run_dir fit.log]
    set points [model_fit::points $run_dir]
    set parameters [model_fit::parameters $points]
    set residual [model_fit::residual $parameters $points]

    set wake_us [model_run::wake_us $root $run_dir]
    model_run::write_parameters [file join $run_dir therm_analog_params.svh] $parameters $wake_us \
        "$bench from DC and wake runs at the [bench::env SIGNOFF_CORNER] corner"
    return [list $parameters $wake_us $residual]
}

# The wake bench's deck with this bench's corner header and netlist, and its post-processing.
proc model_run::wake_us {root run_dir} {
    set lines [split [measure::read_text [file join $root benches wake.sp]] "\n"]
    set text [lindex $lines 0]\n
    foreach path [list [bench::env SIGNOFF_HEADER] [bench::env SIGNOFF_NETLIST] [bench::stdcells]] {
        append text ".include $path\n"
    }
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    set deck [file join $run_dir wake.sp]
    bench::write $deck $text
    bench::ngspice $deck [file join $run_dir wake.log]

    set post [file join $run_dir wake_post.log]
    exec env SIGNOFF_DIR=$run_dir tclsh [file join $root scripts post wake.tcl] > $post 2>@1
    return [measure::figure [measure::read_figures $post] settle_us]
}

# Writes the parameter file that the model's instance includes.
proc model_run::write_parameters {path parameters wake_us source} {
    bench::write $path [string trimright [model_fit::parameter_text $parameters $wake_us $source] "\n"]
}

# The logic and the model in Icarus through the first windows of a conversion with N cycles of
# D13 and a first D310 window of first cycles (N/2 when empty), at one die temperature; returns the
# count of the window asked for. The parameter file must lie in run_dir.
proc model_run::count {root run_dir cycles celsius window {ohm 0} {first ""}} {
    if {$first eq ""} {
        set first [expr {$cycles / 2}]
    }
    if {![file exists [file join $run_dir therm_analog_params.svh]]} {
        error "no model parameters in $run_dir"
    }
    set vvp [file join $run_dir convert_model.vvp]
    exec iverilog -g2012 -I [file join $root rtl] -I $run_dir -P convert_model.N=$cycles \
        -P convert_model.FIRST=$first -o $vvp \
        [file join $root rtl therm_ctrl.sv] [file join $root model therm_analog_model.sv] \
        [file join $root benches model convert_model.sv] 2>@1
    set log [file join $run_dir convert_model.log]
    exec vvp -n $vvp +temp_c=$celsius +series_ohm=$ohm > $log 2>@1
    set asleep [measure::figure [measure::read_figures $log] cycles_asleep]
    if {$asleep > 0} {
        error "the model converted $asleep cycles before it was awake"
    }
    return [measure::window_count $log $window]
}
