# Real-number model

`model/therm_analog_model.sv` stands for `therm_analog` in chip simulations and in the logic's testbench. It has the pins that the logic drives and reads (`en_a`, `run`, `mode`, `chop`, `clear`, `aclk` in, `bit_out` out), `vref` as a real input, and the die temperature and the series resistance of the sensor route as real inputs. It runs in Icarus at about 100,000 clock cycles a second, so a full 16384-cycle conversion takes a third of a second.

## Equations

The sensor is described by the two delta-VBEs of the principle, with the currents and the emission coefficient fitted over temperature:

    dV13  = n(T) kT/q ln(RATIO_13)  + (I3 - I1)  (R_INTERNAL(T) + R)
    dV310 = n(T) kT/q ln(RATIO_310) + (I10 - I3) (R_INTERNAL(T) + R)
    n(T)  = EMISSION (1 + EMISSION_TC1 dT + EMISSION_TC2 dT^2 + EMISSION_TC3 dT^3)
    I1    = UNIT_CURRENT (1 + UNIT_CURRENT_TC1 dT + UNIT_CURRENT_TC2 dT^2),  I3 = RATIO_13 I1,  I10 = RATIO_310 I3

with dT = T - 298.15 K and R the route resistance input. R_INTERNAL holds the npn's base and emitter resistance and its self-heating, which acts as a series resistance. With the unit currents in the ratio 1 : 3 : 10 the R terms are 2 uA R and 7 uA R, and they cancel in 7 dV13 - 2 dV310.

The converter is a first-order incremental loop. `charge` is the integrator's state as the voltage on Cr that holds the same charge. Ci is cleared in the phi1 of every cycle with `clear` high. At the falling `aclk` edge (phi2), in chop state 0, the state gains CAP_RATIO (12) times the delta-VBE of the mode and loses `vref` when the bit held from the last strobe is 1. In chop state 1 the currents come in the reverse order and the reference plate is thrown the other way, so the state loses 12 times the delta-VBE and gains `vref` when that bit is 0; the logic counts the bit inverted. In both states the state also gains 12 OFFSET_V, the converter's own charge a cycle referred to the delta-VBE (0 by default), so with equal cycles in both states it cancels from the counts. At the rising `aclk` edge the comparator decides on the sign of the state and holds its bit through the cycle, as the transistor comparator's output latch does. Before WAKE_US has passed since `en_a` rose, a converted cycle counts in `cycles_asleep` and its delta-VBE is taken as zero.

Not modelled: the OTA's finite gain, switch charge and the comparator's kick as such, and noise. OFFSET_V stands for their net charge a cycle where a bench sets it; the fit leaves it at 0, and the offset and loop benches bound these effects on transistors (design notes, integrator).

## Parameters

The convert bench fits the parameters at its own corner before its transistor run. Its DC deck sweeps the bias and the sensor core (the extracted core, as in every bench) from -40 to 125 C in 15 C steps in the 1, 3 and 10 uA states, once with the emitter on ground and once through a plain 100 Ohm resistor, and reads V(sense) and the sensor current. At each temperature the two equations above give n and R_INTERNAL from the delta-VBEs without the resistor, and the currents give the ratios. n is fitted as a cubic in dT, I1 and R_INTERNAL as quadratics. The wake time is the wake bench's own deck and post-processing, rerun in the convert bench at the same corner, because benches share no results. The bench then runs the logic (N = 512) with the model in Icarus at the corner temperature and reads the count of the first D310 window (chop state 0), as it reads the transistor count. `model_error` is the difference of the two counts.

`make model-parameters` runs the same fit at tt (`benches/model.toml`, not part of CI) and writes `model/therm_analog_tt.svh`, which the logic's testbench uses. The file says that it is generated.

Fit figures from scratch runs of the model bench in this state of the design (`signoff sim benches/model.toml model`):

| corner | EMISSION | EMISSION_TC1 (ppm/K) | UNIT_CURRENT (uA) | RATIO_13 | RATIO_310 | R_INTERNAL (Ohm) | WAKE_US | worst fit residual (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.02293 | 167.57 | 0.9256 | 3.0000 | 3.3333 | 29.65 | 5.43 | 2.04 |
| ss_cold | 1.02300 | 167.64 | 0.7954 | 3.0000 | 3.3333 | 37.58 | 5.21 | 1.92 |
| ff_hot | 1.02290 | 167.58 | 1.0922 | 3.0000 | 3.3333 | 21.80 | 4.92 | 2.34 |

The residual is the worst difference between the model's delta-VBEs and the DC runs over every temperature, with and without the 100 Ohm resistor. 2 uV is about 0.03 C in the reading. The ratios are exact to five digits because the fit runs without mismatch.

In the clean-clone CI run of commit cc7e9a1 the convert bench's own fits gave the same residuals and wake times, and the model counted 82 at tt, 63 at ss_cold and 111 at ff_hot, as the transistors did (`model_error` 0 at every corner). The convert_d13 bench, which prints its model count without a row, read 37, 29 and 50 on the model and on the transistors alike. The count of a first-order loop started from a clear is fixed by the ideal alone except near a boundary, so the model agrees wherever its delta-VBE is right to a small fraction of a count.

## Chopped conversion

The model took the `chop` input and OFFSET_V when the logic began to chop (the D13 and D310 windows each split into a part in state 0 and a part in state 1). `tests/model_fit.test` holds the model's two D13 parts to a loop worked out apart in Tcl, N = 512 at 60 C with the known sensor: both parts counted 83 (ideal 83.10) on the model and in the loop, and with OFFSET_V = 2 mV they counted 88 and 78 on both, the same sum of 166 (`make test` in this state of the work tree, uncommitted on top of 13d96d9). The logic bench runs a second model with OFFSET_V = 150 uV (design notes, control logic).

## Failures on the way

- The first model formed its delta-VBEs in an `always @*` block, which runs only on a later change of its inputs. A testbench that set the temperature at time zero left both delta-VBEs at zero, and the model converted nothing (C = 0 in the logic testbench's first run). They are now continuous assignments, which hold from time zero.
- The first run of the model's conversion top never reset the logic, because EN started at 0 and had no falling edge, so `run` stayed unknown and no window ended. EN now starts unknown and falls at time zero, as in the reset test.
- A linear fit of R_INTERNAL against temperature left 4 uV of residual, because the fitted resistance bends (29.4 Ohm near -10 C, 31.3 Ohm at 125 C). A quadratic brought the worst residual to 2 uV.

## Planted fault

`tests/faults/c_unit_missing.patch` draws and netlists six C cells instead of seven, so the currents are 1, 3 and 9 uA. In a scratch run of the model bench on a patched copy at tt, RATIO_310 read 3.0000 instead of 3.3333, and in scratch trim runs of the same copy (two samples at each corner and supply) the 100 Ohm shift read 0.57 to 0.64 C against the specification's 0.3 C. CI plants it and requires the series-resistance row to fail. In the same CI run it read 0.446 to 0.665 C over the 180 runs.
