# angle-therm

angle-therm is a hard-macro die-temperature sensor for IHP SG13G2, placed once per compute cluster of an AI accelerator. One diode-connected npn13G2 at the end of a long route is forced in turn with 1, 3 and 10 uA by a switched array of unit sg13_hv PMOS cascode cells. A first-order incremental charge-balancing converter digitises the two delta-VBEs, chopped at system level so that its own offset cancels, and the logic forms the code D(1:3) - (2/7) D(3:10), in which the series-resistance term cancels. A digital gain word found at 25 C trims the code, and a fixed second-order term corrects the curvature of the npn's emission coefficient.

```
 VREF ---------------------------------------------------------------+
 EN ----+   +------------+  en_a run mode chop clear aclk             |      VDDA 3.3 V
 CLK ---+-->| therm_ctrl |---(VDDD)---> level_up x6 --> phases --> switch_drive --+
 TRIM ----->| logic on   |                                                        |
            | VDDD       |<--bit-- level_down <-- comparator (preamp + latch) <--+ |
            +------------+                                          ^         | |
   COUNT_13 COUNT_310 TEMP_CODE READY                                |         v v
                         bias ----> sensor_core (npn + unit array) --route--> integrator + ota
```

## Results

The sensor core is drawn, and every bench that contains it simulates its extraction. The other blocks are schematics with estimated wire loads. "Macro" in the last column means the whole analog top with the logic in d_cosim. The sign-off itself is `signoff run` on `signoff/angle_therm.toml` and `signoff/sensor_core.toml`, which CI runs whole; what is not met stands in `signoff/pending`.

| row | limit | result | source and bench |
|---|---|---|---|
| temp_error | 1.5 C (stretch 0.5 C) | 0.240 C, worst of 30 samples at each corner and supply | extracted core, trim |
| series_resistance | 0.3 C (stretch 0.1 C) | 0.0097 C, worst of the same 180 runs | extracted core, trim |
| leakage into `force` at 125 C (design review R6) | 150 pA | 77.1 to 107.6 pA | extracted core, trim |
| wake | 20 us | 5.43 us worst (tt), 5.21 us at ss_cold, 4.92 us at ff_hot | macro, extracted core |
| awake_current (project row) | at least 5 uA | 39.5 to 76.1 uA | macro, extracted core |
| powerdown_current | 200 nA | 26.6 nA at ff_hot | macro, extracted core |
| ota_phase_margin | 60 deg | 89.2 deg worst (ff_hot) | schematic, loop |
| cmfb_phase_margin | 60 deg | 72.3 deg worst (ff_hot) | schematic, loop |
| ota_dc_gain (project row) | 80 dB | 90.7 dB worst | schematic, loop |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus, reset |
| count_typical | 1 count | 0.505 count at tt: 82 against an ideal 81.495 from dV310 = 31.834 mV | macro, extracted core, convert |
| count | 1 count | 0.131 at ss_cold (63 against 63.131), 0.420 at ff_hot (111 against 110.580) | macro, extracted core, convert |
| active_current | 100 uA | 56.8 uA at tt, averaged over the 256 converting cycles | macro, extracted core, convert |
| count_d13 (project row), chop state-0 part | 1 count | 0.028 (tt), 0.345 (ss_cold), 0.268 (ff_hot) | macro, extracted core, convert_d13 (scratch) |
| count_d13_state1 (project row), chop state-1 part | 1 count | 0.028 (tt), 0.345 (ss_cold), 0.268 (ff_hot) | macro, extracted core, convert_d13 (scratch) |
| stuck_mode_margin (project row) | 2 counts | 3.720 (tt), 2.911 (ss_cold), 5.022 (ff_hot) | macro, extracted core, convert_d13 |
| converter_offset (project row), chopped residue | 30 uV | 80.6 to 249.4 uV at the three corners and both supplies (pending) | macro, extracted core, offset |
| converter_offset_mismatch (project row) | 30 uV | 28.9 to 116.6 uV at 2.97 V and 71.8 to 158.0 uV at 3.63 V over five samples at tt (four at 3.63 V read) (pending) | macro, extracted core, offset |
| comparator_threshold (project row) | 10 mV | 5.25 mV worst of 30 samples at tt | schematic, comparator_decision |
| iterations_per_cycle (goal, plan) | 1000 | 5855 to 6556 (pending) | macro, extracted core, convert |
| model_agreement | 1 count | 0 at each corner: the model counts 82 (tt), 63 (ss_cold) and 111 (ff_hot), as the transistors do | model and macro, convert |
| logic_bench, logic_bench_checks | 0 failures, at least 1 check | 0 failures of 69 checks | RTL and model in Icarus, logic |
| logic_slack_slow, logic_slack_fast | 0 ns | 0 ns at both corners, where the clock-gate latch borrows about 1 ns of its 500 ns; hold 0.330 ns (slow) and 0.110 ns (fast) | routed logic, flow |
| logic_routing | 0 violations | 0 | routed logic, flow |
| logic_lvs (project row) | 0 mismatches | 0, Magic extraction against the routed netlist | routed logic, flow |

The converter now chops (design notes, clocking and numerics). The figures of the rows changed by it come from one clean-clone `.ci/run` of commit 3f188ce with an empty HOME, on 2026-12-23, on 8 cores shared with two scratch whole-macro runs and the route cases. That run did not end green: its three convert runs were stopped by their 100-minute time-out at about 205 of 291 us, so count_typical, count, model_agreement, active_current and the iterations were not measured on the chopped design, and their lines above are those of the clean-clone run of commit cc7e9a1. The time-outs are now 110 and 120 minutes. The count_d13 lines are from `signoff sim` runs of the chopped design at the three corners, started before the OTA's `pc` diode was widened and the select holds got their power-up capacitors (commit 3f188ce has both). A convert run at ss_cold of that state read 63 against 63.131 with the model at 63 and 43.3 uA, and 7083 iterations a cycle. The other lines are those of the clean-clone run of commit cc7e9a1, which ended with SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn core, with every planted fault caught. The chop-stuck fault was caught by the logic bench in a scratch run (6 failed checks of 69).

The transient benches start from zero with the supplies ramping, because the whole macro has no DC operating point that ngspice finds. Every bench uses the kit's models unchanged, the npn13G2's self-heating included. `signoff/pending` lists every open item with its reason. The datasheet (`doc/datasheet.md`) gives the electrical characteristics, the trim procedure, the read rule and the area.

## Simulation cost and CI

The whole-macro transients are the costly part of CI. They use gear integration with reltol 1e-4, gmin 1e-12 and trtol 1, the same settings as every other bench, with the step limited to 5 ns in the clocked decks so that no step spans the clock's input edge. Looser settings still fail Newton solves at ss_cold (design notes, integration), so none is used.

| bench | corner | iterations a clocked cycle | rejected time points | CPU minutes (rusage analysis time) |
|---|---|---|---|---|
| convert | tt | 6326 | 144708 | 53.9 |
| convert | ss_cold | 6556 | 147371 | 55.2 |
| convert | ff_hot | 5855 | 128514 | 50.7 |
| convert_d13 | tt | 6397 | 110810 | 42.4 |
| convert_d13 | ss_cold | 6616 | 111701 | 44.6 |
| convert_d13 | ff_hot | 5904 | 97773 | 40.0 |

The figures are from the same CI run, with eight runs side by side on 8 cores, beside the logic's flow on two more threads. A second whole clean-clone run, of commit cb89ad3 (the model fit and the area estimate reusing the trim bench's readers), took 63.3 minutes (3796 s), gave the same figures and the same verdicts, and its convert runs took 44.7 to 50.1 CPU minutes. The iterations and time points equal those of the previous clean-clone run (commit 5f4da26), whose CPU minutes were 5 to 10% lower with fewer runs beside them. No run stopped. A diagnostic build of the simulator logged no failed Newton solve in a scratch 60 us convert run at ss_cold with these settings, so the rejected time points there were truncation-error rejections. The offset runs took 4 to 7 minutes each.

The table above is from the clean-clone run of commit cc7e9a1, before the chopped conversion. The chopped design adds a sixth level shifter, 28 MOS in switch_drive and, in convert_d13, 272 instead of 192 clocked cycles. In `signoff sim` runs beside other runs, convert_d13 took 70.5 rusage minutes at tt (6745 iterations a cycle) and 62.6 at ff_hot (6333). In the clean-clone run of commit 3f188ce, with 13 simulations on 8 cores, convert had used about 70 CPU minutes when its 100-minute time-out stopped it, so the convert and convert_d13 benches now time out at 110 and 120 minutes. Whether a clean-clone CI run fits its two hours with the chopped design is not yet shown. The flow bench took about 13 minutes on 2 cores, the logic bench under a minute, and the fault runs 7.4 minutes. On a host that runs 1.5 times slower, as a shared host did in our scratch runs (75 CPU minutes for convert at ff_hot with 14 runs on 8 cores), convert at ss_cold needs about 80 minutes and still fits its time-out, and CI then takes about 90 minutes. signoff runs each bench at each corner on a core of its own, and the whole-macro runs take about 290 CPU minutes in all, the offset runs about 90 more, so CI needs at least 5 cores to stay inside its two hours. The plan's goal of 1000 iterations a cycle is not met and stands in `signoff/pending`.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog 13, tclsh with tcllib, KLayout's Python module, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`. The plots need gnuplot. `signoff` is the sign-off tool that the project needs: it runs every bench at the corners of the specification and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off.

Run a typical-corner conversion of the whole macro, which prints `count`, `ideal`, `iterations_per_cycle` and `cpu_minutes`, and the same for the mode-low bench:

    make convert
    make convert-d13

Run the tests (Tcl measurement tests and the logic's sequence test in Icarus):

    make test

Draw the sensor core (KLayout's Python module, from `$PYTHON_EXE` or `python3`, with the kit's PCells) and redraw its picture:

    make layout
    make doc/sensor_core_layout.png

Run each block's shortest testbench at the crossings of the corners (not part of CI, about 25 minutes on 2 cores):

    make crossings

Run the offset bench at tt with the sense route at half and at twice its length (not part of CI, about 10 minutes on 2 cores):

    make route-cases

Refit the model's typical-corner parameters, which the logic testbench uses, redraw the datasheet's plots (about 9 minutes on 2 cores), and print the device area of each block:

    make model-parameters
    make plots
    make area

## Macro ports

| port | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 2.97 to 3.63 V | analogue supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply |
| VREF | in | 1.2 V | converter reference |
| EMIT | in | VSSA | emitter return of the sensing npn; connect it to VSSA. Resistance of up to 100 Ohm in this return is what the series-resistance figure covers. |
| CLK | in | VDDD | 1 MHz, 50% |
| EN | in | VDDD | asynchronous, low is power-down and resets the logic |
| TRIM[15:0] | in | VDDD | gain word, G = TRIM / 2^15, static |
| COUNT_13[14:0], COUNT_310[14:0] | out | VDDD | counts of the last conversion |
| TEMP_CODE[15:0] | out | VDDD | two's complement, 1/64 C per LSB |
| READY | out | VDDD | high while the outputs hold a complete result |

VDDD must be up whenever VDDA is. Without VDDD the level shifters do not hold the analogue enable low, so the bias runs and VDDA draws far more than in power-down.

## Reading the result

A conversion takes D310 over N/2 cycles, D13 over N cycles and D310 over N/2 cycles again, and D310 is the sum of its halves, so a linear temperature ramp cancels. N is 16384, so a result arrives every 32.8 ms. READY is low from 4 CLK cycles before to 4 cycles after each update and while EN is low. A word is whole when READY reads high before and after it and the two READY reads are less than 6 us apart. That interval holds with CLK up to 10% fast and 1 us for the reader's synchroniser. A reader that cannot keep it must read again.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and `therm_analog.sp`, the analog top |
| rtl/ | `therm_ctrl.sv`, the logic, and `curvature.svh`, its fixed curvature constants (generated by `make curvature`) |
| model/ | `therm_analog_model.sv`, the real-number model of the analog top, and `therm_analog_tt.svh`, its typical-corner parameters (generated by `make model-parameters`) |
| flow/ | the logic's OpenROAD-flow-scripts design: `config.mk` and its constraints |
| benches/ | plain ngspice decks of the specification's rows, block benches in `benches/block/`, the d_cosim wrapper in `benches/cosim/`, the logic testbench in `benches/logic/`, the model's conversion top in `benches/model/`, and the configurations of `make settings-check`, `make crossings` and `make model-parameters` |
| scripts/ | Tcl command benches (`trim.tcl`, `convert.tcl`, `convert_d13.tcl`, `logic.tcl`, `flow.tcl`, `settings.tcl`, `model.tcl`), post scripts, the whole-macro decks (`lib/macro.tcl`), the model fit (`lib/model_fit.tcl`), the plot scripts in `plots/` and the measurement library |
| layout/ | `sensor_core.py`, the script that draws the sensor core from the kit's cells, and `picture.py`, which draws its picture |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| tests/ | Tcl tests, the logic's sequence test, and the planted faults in `tests/faults/` |
| doc/ | the datasheet, the design review table and the design notes of each block |
