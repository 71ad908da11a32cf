# angle-therm datasheet

angle-therm is a die-temperature sensor macro for IHP SG13G2, placed once per compute cluster. It reads -40 to 125 C with a 16-bit code of 1/64 C per LSB after a one-point trim at 25 C, and its reading does not move with resistance in series with the sensing transistor, which sits at the end of a long route.

One diode-connected npn13G2 is forced in turn with 1, 3 and 10 uA by a switched array of unit sg13_hv PMOS cascode cells. With a series resistance R the two delta-VBEs are

    dV13  = n kT/q ln 3      + 2 uA R
    dV310 = n kT/q ln(10/3)  + 7 uA R

so 7 dV13 - 2 dV310 = 5.28 n kT/q holds no R term. A first-order incremental charge-balancing converter (Cs = 12 Cr, fully differential) digitises each delta-VBE against VREF. The logic forms C = 7 D13 - 2 D310, scales it by the trim word and subtracts a fixed second-order term for the curvature of the npn's emission coefficient.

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

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 2.97 to 3.63 V | analogue supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply |
| VREF | in | 1.2 V | converter reference, from a source of about 100 Ohm |
| EMIT | in | VSSA | emitter return of the sensing npn; connect it to VSSA. Resistance of up to 100 Ohm in this return is what the series-resistance figure covers. |
| CLK | in | VDDD | 1 MHz, 50% duty |
| EN | in | VDDD | asynchronous. Low is power-down and resets the logic |
| TRIM[15:0] | in | VDDD | gain word, G = TRIM / 2^15, static |
| COUNT_13[14:0] | out | VDDD | D13 of the last result |
| COUNT_310[14:0] | out | VDDD | D310 of the last result, the sum of its two halves |
| TEMP_CODE[15:0] | out | VDDD | trimmed temperature, two's complement, 1/64 C per LSB |
| READY | out | VDDD | high while the outputs hold a complete result |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 2.97 | 3.3 | 3.63 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 1.2 | | V |
| CLK frequency | 0.9 | 1.0 | 1.1 | MHz |
| die temperature | -40 | | 125 | C |
| resistance in series with the sensor | 0 | | 100 | Ohm |

VDDD must be up whenever VDDA is. Without VDDD the level shifters do not hold the analogue enable low, so the bias runs and VDDA draws far more than in power-down.

The corners of every figure below are tt (3.3 V, 25 C), ss_cold (ss MOS, worst resistors, capacitors and HBT, 2.97 V, -40 C) and ff_hot (ff, best, 3.63 V, 125 C), with VDDD at 1.2, 1.08 and 1.32 V. The rows that are held at both supplies run each corner at 2.97 and 3.63 V.

## Operation

After EN rises the logic raises the analogue enable at once, waits 32 clock cycles for the bias and the sensor to settle, and then converts continuously. A conversion takes D310 over 8192 cycles, D13 over 16384 cycles and D310 over 8192 cycles again, and D310 is the sum of its halves. A linear temperature ramp therefore cancels. At 1 MHz a result arrives every 32.768 ms, and the first one 32.8 ms after EN.

The converter chops at system level, with no switch on the signal path. The first D310 half and the first half of D13 run in chop state 0, the second half of D13 and the second D310 half in state 1, and each of the four parts starts from a cleared integrator. In state 1 the sensor's currents come in the reverse order within the cycle, the reference charge has the other sign and the logic counts the decision inverted. The part of the converter's own offset charge that is the same in both states therefore enters each count once with each sign and cancels. Over a route of half to twice the planned length the offset of a single state moves by about 400 uV, and what reaches the chopped counts by 9 uV at most.

The outputs change only at an update, at the end of a conversion. READY is low from 4 CLK cycles before to 4 cycles after each update, and while EN is low.

### Read rule

A word is whole when READY reads high before and after it and the two READY reads are less than 6 us apart. That holds with CLK up to 10% fast and up to 1 us in the reader's synchroniser. A reader that cannot keep the interval must read again. COUNT_13 and COUNT_310 must be read under the same pair of READY reads, since they belong to one result only there.

A change of temperature during a conversion is read in part. A linear ramp cancels, but a step does not: a 20 C step in the middle of D13 reads as half the step, and a step at the start of D13 as 1.23 times the step (logic testbench). The result after the next one is settled.

### One-point trim

The trim word is found once per die at a known die temperature of 25.0 C, with VDDA at 3.3 V:

1. Hold the die at 25.0 C. Write any TRIM and raise EN.
2. Wait for READY, and discard that result and the next, so that the result read is converted wholly at the soaked temperature.
3. Read COUNT_13 and COUNT_310 of one result by the read rule, and form C = 7 COUNT_13 - 2 COUNT_310.
4. Set TRIM = round(2^15 x 64 x 298.15 / C) and store it.

The curvature term is zero at 25 C, so the procedure needs no iteration. The firmware must not:

- find the word from TEMP_CODE, or at a temperature other than 25 C. The fixed curvature term assumes a word found at 25 C, and an error of 1 C in the trim temperature becomes a gain error of 1/298 of the absolute temperature.
- find a new word at another supply. One word, found at 3.3 V, is valid at every supply in the operating range, and the error figures below are measured that way.
- take COUNT_13 and COUNT_310 from different results.

TRIM is read at each update, so a new word shows from the next result on. The logic testbench trims by this procedure from a starting word of 30000 and gets 27487 on the model at tt.

## Electrical characteristics

Each figure names its source: the whole macro on transistors with the extracted sensor core and the other blocks as schematics with estimated wire loads ("macro"), the extracted core alone ("extracted core"), a block schematic ("schematic"), or the real-number model. Unless a line says otherwise, each figure is from the whole `.ci/run` of commit cc7e9a1 on a clean clone, on 2026-12-23. Min and max span the three corners, and the two supplies where the row holds at both. Typ is tt at 3.3 V.

| parameter | conditions | min | typ | max | unit | source and bench |
|---|---|---|---|---|---|---|
| temperature error after trim | front end's DC delta-VBEs, without the converter, -40 to 125 C, 30 mismatch samples a corner and supply | | | 0.240 | C | extracted core, trim |
| reading shift with 100 Ohm in series | at -40, 25 and 125 C, same 180 runs | | | 0.0097 | C | extracted core, trim |
| leakage into the force node | 125 C, 1 uA state | 77.1 | | 107.6 | pA | extracted core, trim |
| wake-up, currents within 1% | from EN rising | 4.92 | 5.43 | 5.43 | us | macro, wake |
| VDDA current, awake and idle | end of the wake run | 39.5 | | 76.1 | uA | macro, wake |
| VDDA current, converting | | | 56.8 | | uA | macro, convert (tt only) |
| VDDA current, power-down | 20 us after EN falls, ff_hot | | | 26.6 | nA | macro, powerdown, commit d96d6f2 (ff_hot only) |
| 256-cycle D310 count against its ideal | first D310 half, N = 512 | 0.131 | 0.505 | 0.505 | count | macro, convert |
| 128-cycle D13 count against its ideal, each chop state | after a 16-cycle D310 lead-in, N = 256 | 0.028 | 0.028 | 0.345 | count | macro, convert_d13 (scratch runs of the chopped design) |
| converter residue after chopping, referred to delta-VBE | mean of the two chop states' offsets, both supplies | 80.6 | | 249.4 | uV | macro, offset, commit 3f188ce (unmet, see below) |
| converter residue after chopping under mismatch | 5 samples at tt, both supplies | 28.9 | | 158.0 | uV | macro, offset, commit 3f188ce (unmet, see below) |
| comparator threshold under mismatch | 30 samples at tt | | | 5.25 | mV | schematic, comparator_decision |
| OTA phase margin in the switched-capacitor loop | worse of both phases | 89.1 | | | deg | schematic, loop |
| CMFB phase margin | | 72.3 | | | deg | schematic, loop |
| OTA DC gain | | 93.1 | | | dB | schematic, loop |

The temperature error and its curves over every sample are drawn below. The worst is 0.224 to 0.240 C at every corner and supply, so the corners barely differ: the HBT corners do not move the npn's emission coefficient, and the MOS corners move the unit currents but not their ratios.

![trimmed error](error_vs_temperature.png)

![wake-up](wake.png)

Both plots are generated by the scripts they name (`make plots`), from the trim bench with its 30 mismatch samples at each corner and supply and from the wake bench at tt, in runs of this state of the design outside CI. Their worst errors and the settling time equal those of the CI run above.

## Model figures

The real-number model (`model/therm_analog_model.sv`) takes its parameters from DC and wake runs of the same corner, which the convert bench makes before its transistor run (design notes, model).

| parameter | conditions | value | unit | source and bench |
|---|---|---|---|---|
| model count against the transistor count | 256-cycle D310 count at each corner | 0 | count | model and macro, convert (CI) |
| model's fit to the DC delta-VBEs | -40 to 125 C, 0 and 100 Ohm, each corner | 1.9 to 2.3 | uV | model, convert |
| reading error of full conversions after the trim procedure | -40 to 125 C every 15 C, 0 and 100 Ohm, tt parameters | 0.156 | C | model, logic (budget 0.668 C) |
| reading shift from 150 uV of converter offset | full conversions at -40 and 125 C, same trim word | 0.094 | C | model, logic (bound 0.146 C) |
| resolution of a full conversion | one count of C at 25 C | 12.5 | mC | model, logic |
| TEMP_CODE LSB | | 15.6 | mC | logic |
| ramp of 40 C over one conversion | read against the midpoint | -0.063 | C | model, logic |

The resolution of a full conversion is one count of C, 12.5 mC at 25 C, finer than TEMP_CODE's LSB. The logic testbench's error budget of 0.668 C is the sum of the quantisation of the reading (0.230 C) and of the trim conversion (0.307 C), the trim word's rounding, TEMP_CODE's truncation, and the curvature residual of the fixed correction on the model at tt (0.101 C). The model has no error of the converter itself, so this figure and its budget leave out the converter's share of the reading. On transistors the converter's charge ratio moves with temperature, and the one-point trim does not remove that. Each of the four window parts of a chopped conversion leaves its own quantisation residue, so the quantisation terms are 18 counts of C each, where an unchopped conversion had 11. A converter offset that is the same in both chop states cancels: with 150 uV of it in the model, D13 and D310 moved by at most 1 count and the reading by 0.094 C at most, within the 0.146 C that the parts' quantisation allows. The model figures are from `signoff sim` of the logic bench on the work tree of this change (2026-12-23).

## Logic

The control logic `therm_ctrl` is synthesised, placed and routed by the kit's stock OpenROAD flow on sg13g2_stdcell (`flow/`, `make flow`), and timed on the routed netlist with its extracted parasitics, one corner at a time, with a 5% derate on every cell and net delay. The figures are from the flow bench in the same CI run.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 0 ns | 0 ns |
| worst hold slack | 0.330 ns | 0.110 ns |
| clock-gate latch, time borrowed of the most it may borrow | 0.93 of 499.8 ns | 0.51 of 499.9 ns |

| figure | value |
|---|---|
| standard cells, without fill | 8125 |
| standard-cell area | 83,847 um2 |
| core area at 50% utilisation | 173,638 um2 |
| routing and DRC violations | 0 |
| LVS mismatches, Magic extraction of the GDS against the routed netlist | 0 |

The setup slack reads 0 because the clock-gate latch, open while CLK is high, takes its enable from registers of the same edge and borrows about 1 ns of its half cycle. STA reports a borrowing path with zero slack. Every other path has ample margin at 1 MHz (the worst register path, from the decision register to TEMP_CODE, has about 475 ns). The logic's area is dominated by the trim and curvature multipliers, which are combinational although a result is needed only once a conversion. A serial multiplier would make the logic several times smaller, and is later work.

## Area

The drawn sensor core is 76.05 um by 103.2 um, 7848 um2, the area figure of its own sign-off run (`signoff/sensor_core.toml`, extracted layout). The other blocks are not drawn yet, so the macro's area is an estimate. Its basis is the device area of each block (gate area W L of every MOS, plate area of every cap_cmim, body area of every rppd, the kit's npn13G2 cell), from `make area` on the netlists:

| block | device area (um2) |
|---|---|
| sensor_core | 1885 |
| bias | 1458 |
| integrator | 1752 |
| ota | 453 |
| comparator | 205 |
| phases, switch_drive, level shifters | 120 |
| therm_analog, all analogue blocks | 5451 |

The drawn core takes 4.16 times its device area. Applied to the whole analogue top that ratio gives about 22,700 um2, an upper estimate since the capacitor arrays, a third of the device area, pack more densely than the unit array. The logic adds 173,638 um2 of core as placed by the flow, or 83,847 um2 of standard cells, so with its present multipliers it sets the macro's area.

## Not met

These stand in the project's pending list and are printed by every CI run:

- The residue that the chopped converter keeps is 80.6 to 249.4 uV at the corners and up to 158.0 uV under mismatch, against the project's own rows of 30 uV. It behaves as a gain shortfall of the integrator of 0.3 to 0.6%, part of which changes with temperature and stays in the reading after the one-point trim, and its source is not found (design notes, numerics). The count rows are met with it.
- At the crossings of the corners, run once outside CI, the switch drive's stack nodes reach 0.124 V past their 0.1 V bound, and the integrator's first step after a clear is 2.2% off at ff, -40 C and 3.63 V. Of the whole-macro runs at the crossings only convert_d13 at ss, 125 C and 2.97 V reached its end (both D13 parts within 0.318 count). The OTA keeps about 82 dB over twice the integrator's swing there, after its cascode bias was raised (design notes, crossings).
- The integrator step testbench gives 0.23 to 0.52% of step error, where an earlier state of the design gave 0.045 to 0.066%, and the cause is not found.
- The comparator decision testbench's threshold measure has no test of its own.
- The whole-macro transient takes 5855 to 6556 Newton iterations a clock cycle, against the plan's 1000. It changes no figure.
- The stock flow's LVS target compares nothing on this kit as installed. Magic's extraction of the routed GDS, compared by Netgen with the routed netlist, stands in and finds no mismatch.
