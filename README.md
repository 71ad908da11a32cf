# angle-therm

angle-therm is a hard-macro die-temperature sensor for IHP SG13G2, placed once per compute cluster of an AI accelerator. One diode-connected npn13G2 at the end of a long route is forced in turn with 1, 3 and 10 uA by a switched array of unit sg13_hv PMOS cascode cells. A first-order incremental charge-balancing converter digitises the two delta-VBEs, and the logic forms the code D(1:3) - (2/7) D(3:10), in which the series-resistance term cancels. A digital gain word found at 25 C trims the code, and a fixed second-order term corrects the curvature of the npn's emission coefficient.

```
 VREF ---------------------------------------------------------------+
 EN ----+   +------------+  en_a run mode clear aclk                  |      VDDA 3.3 V
 CLK ---+-->| therm_ctrl |---(VDDD)---> level_up x5 --> phases --> switch_drive --+
 TRIM ----->| logic on   |                                                        |
            | VDDD       |<--bit-- level_down <-- comparator (preamp + latch) <--+ |
            +------------+                                          ^         | |
   COUNT_13 COUNT_310 TEMP_CODE READY                                |         v v
                         bias ----> sensor_core (npn + unit array) --route--> integrator + ota
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and names the run that made it. The sign-off itself is `signoff run signoff/angle_therm.toml`, which CI runs whole; what is not met stands in `signoff/pending`.

| row | limit | result | run |
|---|---|---|---|
| temp_error | 1.5 C (stretch 0.5 C) | 0.244 C, worst of 30 samples at each corner and supply | `.ci/run` of 2026-12-22, trim bench, schematic |
| series_resistance | 0.3 C (stretch 0.1 C) | 0.0117 C, worst of the same 180 runs | the same run, trim bench, schematic |
| leakage into `force` at 125 C (design review R6) | 150 pA | 77.6 to 109.5 pA | the same run, trim bench, schematic |
| wake | 20 us | 5.34 us worst (tt), 5.18 us at ss_cold, 4.85 us at ff_hot | the same run, wake bench, schematic |
| powerdown_current | 200 nA | 22.0 nA at ff_hot | the same run, powerdown bench, schematic |
| ota_phase_margin | 60 deg | 91.2 deg worst (ff_hot) | the same run, loop bench, schematic |
| cmfb_phase_margin | 60 deg | 65.6 deg worst (ff_hot) | the same run, loop bench, schematic |
| ota_dc_gain (project row) | 80 dB | 93.1 dB worst | the same run, loop bench, schematic |
| logic_reset | 0 unknown outputs | 0 | the same run, reset bench (Icarus) |
| count_typical | 1 count | 0.344 count at tt: count 82 against an ideal 81.656 from dV310 = 31.897 mV | the same run, convert bench, schematic |
| count | 1 count | 0.215 count at ff_hot (111 against 110.785). Not measured at ss_cold, where ngspice stops the run at 43.8 us (pending) | the same run, convert bench, schematic |
| active_current | 100 uA | 55.5 uA at tt, averaged over the 256 converting cycles | the same run, convert bench, schematic |
| count_d13 (project row) | 1 count | 0.297 count at ff_hot (50 against 50.297). Not measured at tt and ss_cold, where ngspice stops the run (pending) | the same run, convert_d13 bench, schematic |
| stuck_mode_margin (project row) | 2 counts | 5.095 counts at ff_hot. Not measured at tt and ss_cold (pending) | the same run, convert_d13 bench, schematic |
| converter_offset (project row) | 30 uV | 3.7 to 5.9 uV at tt, ss_cold and 2.97 V, and at ff_hot at both supplies. Not measured at tt and ss_cold with 3.63 V, where ngspice stops the run (pending) | the same run, offset bench, schematic |
| iterations_per_cycle (goal, plan) | 1000 | 5566 at tt, 5227 at ff_hot (pending) | the same run, convert bench, schematic |

The run was a whole `.ci/run` of the commit before this README's figures were written in, on a clean clone with an empty HOME on 2026-12-22, on 8 cores. It took 43 minutes, with `make settings-check` running beside it for its first few minutes.

The transient benches start from zero with the supplies ramping, because the whole macro has no DC operating point that ngspice finds. Every bench uses the kit's models unchanged, the npn13G2's self-heating included, and simulates the sensor core from the extraction of its drawn layout. The other blocks are schematics with estimated wire loads. The logic rows, the model's agreement, the logic fault and the datasheet are not built yet. `signoff/pending` lists every open item with its reason.

## Simulation cost and CI

The whole-macro transients (convert, convert_d13, offset, powerdown and wake) are the costly part of CI. They use gear integration with reltol 1e-4, gmin 1e-12 and trtol 1, the same settings as every other bench. Every looser setting we tried, trapezoidal or gear with reltol 2e-4 and 1e-3, stopped with "timestep too small" in the first cycles after the analog clock started, at one corner or more (design notes, integration). `make settings-check` runs the comparison that a looser choice would need, 64 cycles at every corner in both modes, and is not part of CI. With the tight settings the chosen and the tight run are the same.

| bench | corner | iterations a clocked cycle | CPU minutes (rusage analysis time) |
|---|---|---|---|
| convert | tt | 5566 | 40.6 |
| convert | ff_hot | 5227 | 38.0 |
| convert_d13 | ff_hot | 5234 | 28.4 |

The first cut took 9380 iterations a converting cycle and clocked the whole wait, so its convert run took about 2.4 hours a corner on this host. The plan's goal of 1000 iterations a cycle is not met and stands in `signoff/pending`. signoff runs each bench at each corner on a core of its own, and the whole-macro runs take about 240 CPU minutes in all when every one runs to its end, so CI needs at least 4 cores to finish inside its two hours, and took 43 minutes on 8. The convert and convert_d13 benches time out at 80 and 70 minutes.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog 13, tclsh with tcllib, KLayout's Python module, Magic and Netgen, and `signoff`. `signoff` is the sign-off tool that the project needs: it runs every bench at the corners of the specification and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off.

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

## Macro ports

| port | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 2.97 to 3.63 V | analogue supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply |
| VREF | in | 1.2 V | converter reference |
| CLK | in | VDDD | 1 MHz, 50% |
| EN | in | VDDD | asynchronous, low is power-down and resets the logic |
| TRIM[15:0] | in | VDDD | gain word, G = TRIM / 2^15, static |
| COUNT_13[14:0], COUNT_310[14:0] | out | VDDD | counts of the last conversion |
| TEMP_CODE[15:0] | out | VDDD | two's complement, 1/64 C per LSB |
| READY | out | VDDD | high while the outputs hold a complete result |

## Reading the result

A conversion takes D310 over N/2 cycles, D13 over N cycles and D310 over N/2 cycles again, and D310 is the sum of its halves, so a linear temperature ramp cancels. N is 16384, so a result arrives every 32.8 ms. READY is low from 4 CLK cycles before to 4 cycles after each update and while EN is low. A word is whole when READY reads high before and after it and the two READY reads are less than 6 us apart. That interval holds with CLK up to 10% fast and 1 us for the reader's synchroniser. A reader that cannot keep it must read again.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and `therm_analog.sp`, the analog top |
| rtl/ | `therm_ctrl.sv`, the logic, and `curvature.svh`, its fixed curvature constants (generated by `make curvature`) |
| benches/ | plain ngspice decks of the specification's rows, block benches in `benches/block/`, the d_cosim wrapper in `benches/cosim/`, and the configurations of `make settings-check` and `make crossings` |
| scripts/ | Tcl command benches (`trim.tcl`, `convert.tcl`, `convert_d13.tcl`, `settings.tcl`), post scripts, the whole-macro decks (`lib/macro.tcl`) and the measurement library |
| layout/ | `sensor_core.py`, the script that draws the sensor core from the kit's cells, and `picture.py`, which draws its picture |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| tests/ | Tcl tests, the logic's sequence test, and the planted faults in `tests/faults/` |
| doc/ | the design review table and the design notes of each block |
