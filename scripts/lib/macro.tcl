# WHOLE-MACRO DECKS
# The convert, convert_d13 and settings benches share these decks, so the macro, its bench
# sources and the logic in d_cosim are the same in every whole-macro transient.
namespace eval macro {}

# Simulator settings of the whole-macro transient. Every looser setting tried stopped with a step
# too small (design notes, numerics), so they are the tight ones.
proc macro::settings {} {
    return [macro::tight_settings]
}

# The tight settings the chosen ones are compared with.
proc macro::tight_settings {} {
    return {method=gear reltol=1e-4 gmin=1e-12 trtol=1}
}

# The logic compiled for N cycles of D13, named by N and, where the first D310 window is not N/2,
# by its length too (512, 256_16 and 64, which make rtl builds). ngspice lowers the case of the path
# in sim_args, so the file is copied into the run folder under a lower-case name and the deck names
# it relative to that folder, where bench::ngspice runs.
proc macro::cosim {root logic run_dir} {
    set path [file join $root build rtl therm_cosim_$logic.vvp]
    if {![file exists $path]} {
        error "no compiled logic at $path; run make rtl"
    }
    set name therm_cosim_$logic.vvp
    file copy -force $path [file join $run_dir $name]
    macro::check_cosim $run_dir $name
    return ./$name
}

# A logic that d_cosim did not load leaves the transient running without it for an hour, so a
# short run of the bridge alone must see the logic's ports first. Icarus can hang on a damaged
# file, so that run is stopped after a minute; it takes about a second.
proc macro::check_cosim {run_dir name} {
    set deck [file join $run_dir cosim_check.sp]
    bench::write $deck [string map [list @COSIM@ ./$name] {* the logic loads into d_cosim
VEN en 0 1.2
VCLK clk 0 pulse(0 1.2 0.1u 1n 1n 0.5u 1u)
VBIT bit 0 0
Ain [en clk bit] [en_d clk_d bit_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6
Actrl [en_d clk_d bit_d] [en_a_d run_d mode_d chop_d clear_d aclk_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@COSIM@"]
Aout [en_a_d run_d mode_d chop_d clear_d aclk_d] [en_a run mode chop clear aclk] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2
.control
tran 10n 2u
.endc
.end}]
    bench::ngspice $deck [file join $run_dir cosim_check.log] 60
}

# DC delta-VBEs of the same bias and sensor at the same corner: the 1, 3 and 10 uA states.
proc macro::dc_deck {header netlist vdd} {
    set map [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd]
    return [string map $map {* whole macro: DC delta-VBE of bias and sensor
.include @HEADER@
.include @NETLIST@
VVDDA vdda 0 @VDD@
VEN en 0 @VDD@
VENB enb 0 0
VSELB selb 0 0
VSELBN selb_n 0 @VDD@
VSELC selc 0 0
VSELCN selc_n 0 @VDD@
Xbias vdda 0 en enb iota icmp vcm vgu vcas bias
Xsensor vdda 0 sensor sensor 0 selb selb_n selc selc_n vgu vcas sensor_core

* BIAS LOADS
XMota iota iota vdda vdda sg13_hv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMcmp icmp icmp vdda vdda sg13_hv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u

.control
set num_threads=1
op
alter VSELB dc = @VDD@
alter VSELBN dc = 0
op
alter VSELC dc = @VDD@
alter VSELCN dc = 0
op
let dv13 = op2.v(sensor) - op1.v(sensor)
let dv310 = op3.v(sensor) - op2.v(sensor)
print dv13 dv310
.endc
.end}]
}

# The whole macro from zero with the logic in d_cosim. Its outputs leave through kit buffers on
# VDDD, as the synthesised logic's output cells would drive the macro. CLK, EN and VREF arrive
# through source impedances. Lines in measures go into the control block after the run.
proc macro::tran_deck {args} {
    array set option {-title {whole macro} -options {} -measures {} -save {}}
    array set option $args
    foreach name {-header -netlist -root -vdd -vdd_logic -cosim -stop} {
        if {![info exists option($name)]} {
            error "macro::tran_deck needs $name"
        }
    }
    set map [list @TITLE@ $option(-title) @HEADER@ $option(-header) @NETLIST@ $option(-netlist) \
        @STDCELLS@ [bench::stdcells] @ROOT@ $option(-root) @OPTIONS@ $option(-options) \
        @VDD@ $option(-vdd) @VDDL@ $option(-vdd_logic) @VHALF@ [expr {$option(-vdd_logic) / 2.0}] \
        @COSIM@ $option(-cosim) @TSTOP@ $option(-stop) @SAVE@ $option(-save) \
        @MEASURES@ $option(-measures)]
    return [string map $map {* @TITLE@
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/analog/therm_analog.sp
.options @OPTIONS@

* SUPPLIES
* The whole macro has no DC operating point that ngspice finds, so the run starts from zero with
* the supplies and the reference ramping up in 1 us, with EN already high.
VVDDA vdda 0 pwl(0 0 1u @VDD@)
VVDDD vddd 0 pwl(0 0 1u @VDDL@)

* BENCH SOURCES
VREF vref_source 0 pwl(0 0 1u 1.2)
RREF vref_source vref 100
CREF vref 0 2p
* The clock is a sine that the logic's input bridge squares. A pulse source's edge breakpoints left
* Newton failing at the step after them, and the run stopped with a step too small.
VCLK clk_source 0 sin(@VHALF@ @VHALF@ 1meg 0 0 -90)
RCLK clk_source clk 50
VEN en_source 0 @VDDL@
REN en_source en 50

* LOGIC
Ain [en clk bit] [en_d clk_d bit_d] to_digital
.model to_digital adc_bridge in_low=@VHALF@ in_high=@VHALF@
Actrl [en_d clk_d bit_d] [en_a_d run_d mode_d chop_d clear_d aclk_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@COSIM@"]
Aout [en_a_d run_d mode_d chop_d clear_d aclk_d] [en_a_l run_l mode_l chop_l clear_l aclk_l] to_analog
.model to_analog dac_bridge out_low=0 out_high=@VDDL@ t_rise=0.5n t_fall=0.5n
Xbuf_en    en_a  en_a_l  vddd 0 sg13g2_buf_2
Xbuf_run   run   run_l   vddd 0 sg13g2_buf_2
Xbuf_mode  mode  mode_l  vddd 0 sg13g2_buf_2
Xbuf_chop  chop  chop_l  vddd 0 sg13g2_buf_2
Xbuf_clear clear clear_l vddd 0 sg13g2_buf_2
Xbuf_aclk  aclk  aclk_l  vddd 0 sg13g2_buf_2

* MACRO
Xmacro vdda 0 vddd 0 vref en_a run mode chop clear aclk bit 0 therm_analog

.control
set num_threads=1
save i(VVDDA) v(bit) @SAVE@
* The sine clock sets no breakpoints. A 5 ns step limit keeps every step shorter than the clock's
* edge through its buffer, level shifter and the phases NOR, which once switched in one 20 ns step.
tran 2n @TSTOP@ 0 5n uic
@MEASURES@
rusage everything
.endc
.end}]
}

# CONVERSION RUN
# Runs the DC deck and the whole-macro transient of one conversion window in run_dir, and
# returns a dict of the DC delta-VBEs, the window's count, the supply current averaged over the
# converting cycles and the simulator's counts from rusage. The logic raises run about 34.3 us
# after EN and clocks the analog blocks from three cycles before that, and each window is reported
# at the CLK edge that ends it.
proc macro::convert {args} {
    array set option {-options {} -save {} -measures {}}
    array set option $args
    set root $option(-root)
    set run_dir [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set vdd [bench::env SIGNOFF_VDD]
    set vdd_logic [bench::env SIGNOFF_VDD_LOGIC]
    set t_run 34.5e-6
    set t_stop [expr {$t_run + ($option(-cycles) + 1) * 1e-6}]

    bench::write [file join $run_dir dc.sp] [macro::dc_deck $header $netlist $vdd]
    set figures [measure::read_figures [bench::ngspice [file join $run_dir dc.sp] [file join $run_dir dc.log]]]
    set result [dict create dv13 [measure::figure $figures dv13] dv310 [measure::figure $figures dv310]]

    # The integrator's largest swing a side from vcm, from the third converting cycle on, since
    # the outputs leave autozero at the start of the run.
    set t_swing [expr {$t_run + 2e-6}]
    set measures [join [list "meas tran ivdda_avg avg i(VVDDA) from=$t_run to=$t_stop" \
        "let side_p = v(xmacro.xcore.op) - v(xmacro.xcore.vcm)" \
        "let side_n = v(xmacro.xcore.on) - v(xmacro.xcore.vcm)" \
        "meas tran side_p_max max side_p from=$t_swing to=$t_stop" \
        "meas tran side_p_min min side_p from=$t_swing to=$t_stop" \
        "meas tran side_n_max max side_n from=$t_swing to=$t_stop" \
        "meas tran side_n_min min side_n from=$t_swing to=$t_stop" \
        $option(-measures)] "\n"]
    set save [concat "v(xmacro.xcore.op) v(xmacro.xcore.on) v(xmacro.xcore.vcm)" $option(-save)]
    bench::write [file join $run_dir tran.sp] [macro::tran_deck -title $option(-title) \
        -header $header -netlist $netlist -root $root -vdd $vdd -vdd_logic $vdd_logic \
        -cosim [macro::cosim $root $option(-logic) $run_dir] -stop $t_stop \
        -options $option(-options) -save $save -measures $measures]
    set log [bench::ngspice [file join $run_dir tran.sp] [file join $run_dir tran.log]]

    dict set result log $log
    dict set result count [measure::window_count $log $option(-window)]
    set figures [measure::read_figures $log]
    dict set result ivdda [measure::figure $figures ivdda_avg]
    dict set result swing [measure::worst_abs [lmap name {side_p_max side_p_min side_n_max side_n_min} {
        measure::figure $figures $name
    }]]
    dict set result clocked_cycles [expr {($t_stop - $t_run) / 1e-6 + 3.25}]
    dict set result rusage [measure::rusage $log]
    return $result
}
