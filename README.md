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
| temp_error | 1.5 C (stretch 0.5 C) | 0.244 C, worst of 30 samples at each corner and supply | `signoff run`, trim bench, schematic |
| series_resistance | 0.3 C (stretch 0.1 C) | 0.0117 C, worst of the same 180 runs | `signoff run`, trim bench, schematic |
| leakage into `force` at 125 C (design review R6) | 150 pA | 77.6 to 109.5 pA over the same 180 runs | `signoff run`, trim bench, schematic |
| wake | 20 us | 5.34 us worst (tt); 5.18 us at ss_cold, 4.85 us at ff_hot | `signoff run`, wake bench, schematic |
| powerdown_current | 200 nA | 20.6 nA at ff_hot | `signoff run`, powerdown bench, schematic |
| ota_phase_margin | 60 deg | 91.2 deg worst (ff_hot) | `signoff run`, loop bench, schematic |
| cmfb_phase_margin | 60 deg | 65.6 deg worst (ff_hot) | `signoff run`, loop bench, schematic |
| ota_dc_gain (project row) | 80 dB | 93.1 dB worst | `signoff run`, loop bench, schematic |
| logic_reset | 0 unknown outputs | 0 | `signoff run`, reset bench (Icarus) |
| count_typical | 1 count | 0.344 count at tt: count 82 against an ideal 81.66 from dV310 = 31.90 mV | `signoff run`, convert bench, schematic |
| count | 1 count | 0.740 count worst (ss_cold: 64 against 63.26); 0.215 count at ff_hot (111 against 110.79) | `signoff run`, convert bench, schematic |
| active_current | 100 uA | 57.9 uA at tt, averaged over the 256 converting cycles (44.0 uA at ss_cold, 82.6 uA at ff_hot) | `signoff run`, convert bench, schematic |
| converter_offset (project row) | 30 uV | 10.9 uV worst (ff_hot, 2.97 V), 6.5 aC a cycle on Ci | `signoff run`, offset bench, schematic |

The `signoff run` figures are from a whole `.ci/run` on a clean clone on 2026-12-21, whose sign-off part took 25 minutes on 8 cores. CI's own run of that commit stopped the convert bench at its 40-minute limit, so no CI has passed on them yet. The transient benches switch off the sensor npn's self-heating network, which stalls ngspice when the sensor starts from zero current, and start from zero with the supplies ramping because the whole macro has no DC operating point that ngspice finds. The DC trim bench keeps the self-heating. The convert run (292 us of the whole macro on one thread) took 1344 to 1422 s a corner on the machine of 2026-12-21, against the 10 minutes planned, and, by its rate, about 2.4 hours a corner on the machine of 2026-12-22, which does not fit in CI's two hours. The design notes (integration) give the cause, about ten separate switching instants a cycle that the clocking scheme sets, and the simulator settings tried. The logic rows, the model's agreement, the layout and the planted faults are not built yet. `signoff/pending` lists every open item with its reason.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog 13, tclsh with tcllib, and `signoff`. `signoff` is the sign-off tool that the project needs: it runs every bench at the corners of the specification and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off.

Run a typical-corner conversion of the whole macro, which prints `count` and `ideal` (23 minutes to 2.4 hours on one thread, depending on the machine):

    make convert

Run the tests (Tcl measurement tests and the logic's sequence test in Icarus):

    make test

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

A conversion takes D310 over N/2 cycles, D13 over N cycles and D310 over N/2 cycles again, and D310 is the sum of its halves, so a linear temperature ramp cancels. N is 16384, so a result arrives every 32.8 ms. READY is low from 4 CLK cycles before to 4 cycles after each update and while EN is low. A word is whole when READY reads high before and after it and the two READY reads are no more than 8 us apart. A reader that cannot keep that interval must read again.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and `therm_analog.sp`, the analog top |
| rtl/ | `therm_ctrl.sv`, the logic, and `curvature.svh`, its fixed curvature constants (generated by `make curvature`) |
| benches/ | plain ngspice decks of the specification's rows, block benches in `benches/block/`, the d_cosim wrapper in `benches/cosim/` |
| scripts/ | Tcl command benches (`trim.tcl`, `convert.tcl`), post scripts and the measurement library |
| signoff/ | the configuration, the locked limits and `pending` |
| tests/ | Tcl tests, the logic's sequence test |
| doc/ | the design review table and the design notes of each block |
