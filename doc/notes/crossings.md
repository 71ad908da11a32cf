# Crossings of the corners

The three corners of the specification keep every variable at the same end: slow MOS and npn, slow passives, cold and low supply, or the reverse. The crossings put the MOS against the temperature and the passives against the MOS, at both ends of both supplies. We ran each block's shortest bench, the loop deck and the trim bench once at these eight corners, outside CI. The whole-macro transients (convert, convert_d13, offset, powerdown and wake) are too long for this and were not run.

| corners | MOS | npn | resistors, capacitors | temperature | VDDA | VDDD |
|---|---|---|---|---|---|---|
| `ss_hot_a297_d108` to `ss_hot_a363_d132` | ss | wcs | bcs | 125 C | 2.97, 3.63 V | 1.08, 1.32 V |
| `ff_cold_a297_d108` to `ff_cold_a363_d132` | ff | bcs | wcs | -40 C | 2.97, 3.63 V | 1.08, 1.32 V |

The npn stays with the MOS, as in the locked corners. `benches/crossings.toml` adds the eight corners and the block benches to the included sign-off configuration, and `make crossings` runs them through `signoff sim`.

## Run

All figures are from the schematic blocks and the extracted sensor core, without mismatch, from one `make crossings` run on 2026-12-23 (15:58 to 16:26 UTC, two cores):

    signoff sim benches/crossings.toml bias_wake comparator_decision comparator_kick integrator_step level_shift ota_gain phases_timing switch_drive loop trim --corner <the eight corners> --samples 0 -j 2

signoff takes the netlists when the run starts. They were those of the work tree of commit 13d96d9 with the chopped switch drive (inputs `chop` and `chop_n`, the muxes that form `ret` and `thr`, and the decision latch) and three bench changes. `benches/crossings.toml` no longer lists comparator_decision, which it takes from the included configuration, the switch_drive testbench drives the new ports and has a clocked part with chop high, and ota_gain reads the gain with each output 0.2 V from `vcm`, with both signs, instead of 0.4 V. The switch_drive table comes from a rerun of that bench alone after its edge measure was mended (`signoff sim benches/crossings.toml switch_drive`, the eight crossings and the three corners, 16:48 to 17:01 UTC, three cores). It repeats the first run's figures except one false edge time (see below).

Against the previous run (00:44 UTC, commit 6506ec0 with the comparator and gap cell changes) these figures moved:

- phases_timing now has the 17 fF ramp capacitor. The gaps are 5.48 to 12.36 ns (4.82 to 10.92 ns before), the VDDA current at 1 MHz rose by 4 to 5%, and the NOR stack and ramp nodes stay 0.01 to 0.025 V closer to the rails.
- integrator_step lost 4 to 6% of its worst step error (0.41, 0.38, 0.69 and 2.21%) after the sense replica capacitor grew to 218 fF (commit 5f4da26).
- bias_wake settles up to 0.11 us later, its power-down current is 0.01 to 0.02 nA lower, and the trim bench's leakage into `force` is 0.06 to 2.0 pA lower. The extracted core, which now has the kit's self-heating in its dump replicas, is the only change in their netlists.
- The loop deck's OTA margin fell by 0.04 to 0.06 degrees.
- switch_drive has a new testbench, so its figures are not comparable with the last run's. Its stack extremes now include the mux outputs and the latch's storage node, which set them at every corner. Its idle current rose by about 40% at ss and 125 C and nearly doubled at ff and -40 C.

comparator_decision, comparator_kick and level_shift repeated their figures. VDDD reaches only the level_shift bench. Every other bench gave identical figures at both VDDD levels, so their tables show VDDA alone. The trim deck sweeps its own temperature from -40 to 125 C and reads 3.3 V and the corner's VDDA, so a crossing changes only its process, passives and VDDA.

## Results

The targets are the specification's rows, the budgets of the architecture note and the bounds of the design notes. A target in parentheses is a stretch row.

### bias_wake

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| wake, 1% of final from en (us) | 4.035 | 4.951 | 5.969 | 5.564 | 20 |
| sensor current, 10 uA state (uA) | 13.16 | 13.71 | 6.897 | 7.239 |  |
| `iota` (uA) | 6.886 | 7.068 | 3.594 | 3.755 |  |
| VDDA current, bias and 10 uA state (uA) | 26.36 | 27.39 | 13.89 | 14.64 |  |
| VDDA current, power-down (nA) | 0.692 | 0.749 | 0.174 | 0.195 |  |
| `vcm` (V) | 1.752 | 1.763 | 1.278 | 1.287 |  |

### comparator_decision

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| decision time, 1 mV (ns) | 1.578 | 1.200 | 0.751 | 0.59 | 50 |
| threshold, up ramp (mV) | 0.252 | 0.252 | 0.252 | 0.252 | within 10 |
| threshold, down ramp (mV) | -0.252 | -0.252 | -0.252 | -0.252 | within 10 |
| bit moved by a 0.8 V jump (cycles) | 0 | 0 | 0 | 0 | 0 |
| hold nodes, min (V) | -0.0602 | -0.0656 | -0.0532 | -0.0571 |  |
| hold nodes, max (V) | 2.990 | 3.646 | 2.983 | 3.642 |  |
| VDDA current (uA) | 4.192 | 4.269 | 4.344 | 4.483 |  |
| VDDA current, en low (nA) | 5.947 | 5.722 | 5.043 | 4.786 |  |

### comparator_kick

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| common-mode charge a side (fC) | -0.0123 | -0.0179 | -0.0128 | -0.018 |  |
| differential charge, decision 1 (fC) | -0.00020 | -0.0003 | -0.00022 | -0.00032 |  |
| differential charge, decision 0 (fC) | 0.00020 | 0.0003 | 0.00022 | 0.00032 |  |
| peak input step (mV) | 0.077 | 0.117 | 0.116 | 0.171 |  |
| hold nodes, min (V) | -0.0588 | -0.0651 | -0.0532 | -0.0574 |  |
| hold nodes, max (V) | 2.990 | 3.646 | 2.983 | 3.641 |  |

### integrator_step

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| worst step error (%) | 0.407 | 0.380 | 0.686 | 2.207 |  |
| residual after p2 (% of step) | 0.0034 | 0.00017 | 0.003 | 0.0034 | 0.01 |
| residual after p1 (% of output) | 0.00086 | 0.0013 | 0.0034 | 0.0029 | 0.01 |
| integrator VDDA current (uA) | 52.78 | 54.32 | 27.61 | 28.97 |  |

### level_shift

| figure | ss 125 C 2.97 / 1.08 V | ss 125 C 2.97 / 1.32 V | ss 125 C 3.63 / 1.08 V | ss 125 C 3.63 / 1.32 V | ff -40 C 2.97 / 1.08 V | ff -40 C 2.97 / 1.32 V | ff -40 C 3.63 / 1.08 V | ff -40 C 3.63 / 1.32 V | target |
|---|---|---|---|---|---|---|---|---|---|
| level_up delay, slower edge (ns) | 2.711 | 2.408 | 2.408 | 2.008 | 1.413 | 1.294 | 1.247 | 1.099 | 20 |
| level_down delay, slower edge (ns) | 0.976 | 0.709 | 0.948 | 0.681 | 0.646 | 0.446 | 0.631 | 0.432 |  |
| VDDA current, settled (nA) | 0.122 | 0.122 | 0.146 | 0.146 | 0.002 | 0.002 | 0.0084 | 0.0084 |  |
| VDDD current, settled (nA) | 1.376 | 1.674 | 1.376 | 1.675 | 0.165 | 0.341 | 0.165 | 0.342 |  |

### ota_gain

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| DC gain at rest (dB) | 89.29 | 93.68 | 92.79 | 93.04 | 80 |
| DC gain, each output 0.2 V from `vcm`, worse sign (dB) | 82.81 | 93.49 | 92.67 | 92.83 | 80 |

### phases_timing

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| strobe after clk rise (ns) | 0.467 | 0.398 | 0.306 | 0.264 |  |
| p2 open after the strobe (ns) | 13.06 | 10.10 | 7.307 | 5.829 |  |
| gap p2 to p1 (ns) | 12.33 | 9.496 | 6.904 | 5.484 | at least 5 |
| gap p1 to p2 (ns) | 12.36 | 9.528 | 6.928 | 5.507 | at least 5 |
| gap p2d to p1d, p1d to p2d, smaller (ns) | 12.34 | 9.517 | 6.921 | 5.504 |  |
| slowest 10 to 90% edge (ns) | 0.601 | 0.53 | 0.347 | 0.296 | 2 |
| NOR stack and ramp nodes, min (V) | -0.169 | -0.178 | -0.139 | -0.141 |  |
| same, max above VDDA (V) | 0.170 | 0.181 | 0.148 | 0.158 |  |
| VDDA current, 1 MHz (uA) | 1.645 | 2.184 | 1.893 | 2.528 |  |
| VDDA current, clk held high (nA) | 0.432 | 0.514 | 0.0091 | 0.0384 |  |

### switch_drive

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| logic errors, both chop states | 0 | 0 | 0 | 0 | 0 |
| slowest 10 to 90% edge (ns) | 1.718 | 1.501 | 1.046 | 0.875 | 2 |
| stack nodes with mux outputs and latch node, min (V) | -0.104 | -0.140 | -0.119 | -0.156 | -0.1 or above |
| same, max above VDDA (V) | 0.157 | 0.206 | 0.174 | 0.224 | 0.1 or below |
| VDDA current, held in phi2 (nA) | 0.510 | 0.611 | 0.0109 | 0.0462 |  |

The same rerun gave 0 logic errors at tt, ss_cold and ff_hot, with edges of 1.185, 1.526 and 1.030 ns and stack nodes from -0.130 to VDDA + 0.189 V, -0.097 to VDDA + 0.168 V and -0.163 to VDDA + 0.207 V.

### loop

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| OTA phase margin, worse phase (deg) | 87.49 | 88.74 | 91.33 | 91.75 | 60 |
| CMFB phase margin (deg) | 76.66 | 74.37 | 71.24 | 69.74 | 60 |
| DC loop gain (dB) | 89.17 | 93.50 | 92.69 | 92.94 | 80 |

### trim

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| temperature error after trim (C) | 0.104 | 0.105 | 0.100 | 0.101 | 1.5 (0.5) |
| shift with 100 Ohm (C) | 0 | 0 | 0.00001 | 0.00001 | 0.3 (0.1) |
| leakage into `force`, 125 C (pA) | 93.48 | 93.62 | 90.68 | 91.32 | 150 |
| trim word | 27488 | 27488 | 27490 | 27490 |  |

## Failures and narrow margins

- **OTA gain over the integrator's swing, ss at 125 C and VDDA 2.97 V.** The OTA must keep 80 dB over twice the largest integrator swing seen so far, about 0.1 V a side, so ota_gain reads it with each output 0.2 V from `vcm` (deck parameter `swing_side`). This crossing gives 82.8 dB, against 89.3 dB at rest, and every other crossing keeps at least 92.7 dB, so the OTA was not changed. The margin goes quickly beyond 0.2 V, as the table below shows (`signoff sim benches/crossings.toml ota_gain --at swing_side=0.2,0.3,0.4`, the eight crossings and the three corners, 2026-12-23 15:27 UTC, same work tree, schematic). Both output signs read the same to the printed digits. `vcm` is 1.75 V here, and in an operating-point print of the same deck at 0.2 V the upper PMOS cascode on the high side has 0.34 V across it against a saturation voltage of 0.24 V, with six times the output conductance of its twin. The folding source above it has 0.68 V against 0.31 V. If the whole-macro swing turns out larger than 0.1 V a side, the cascode gate line `pc` is where headroom can be found.

  The chopped whole-macro runs then measured a larger swing: convert_d13 printed 171.8 mV a side at tt and 167.4 mV at ff_hot (`signoff sim`, work tree of this change before the OTA change below, 2026-12-23), so twice the swing is about 0.35 V a side, where this crossing lies between its 69.1 dB at 0.3 V and 53.6 dB at 0.4 V. The diode that sets `pc` (XMPPC) was widened from 1 to 2 um, which raises `pc` and the folding nodes to about 0.4 V below VDDA. In scratch copies with that change (`signoff sim benches/crossings.toml ota_gain`, schematic, the diode's drain area still that of the 1 um device), ss at 125 C and 2.97 V gave 83.5 dB at 0.35 V a side and 74.8 dB at 0.45 V, ss_cold 90.5 dB, ff at -40 C and 3.63 V 88.8 dB and tt 90.8 dB at 0.35 V. Read at 0.2, 0.3 and 0.4 V a side at the first crossing it gave 87.5, 85.5 and 80.2 dB. The gain at rest fell by 0.7 to 2.5 dB, to 88.6 to 91.1 dB over the corners and crossings, and the loop deck at tt, ss_cold and ff_hot gave OTA margins of 90.3, 91.1 and 89.2 degrees, CMFB margins of 73.0, 73.8 and 72.8 degrees and DC gains of 91.1, 90.7 and 90.9 dB. The other tables of this note were taken before the change, and `make crossings` was not rerun with it. The swings at every corner are printed by convert and convert_d13 in CI.

| DC gain (dB) | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| at rest | 89.29 | 93.68 | 92.79 | 93.04 | 93.60 | 93.24 | 93.61 |
| 0.2 V a side | 82.81 | 93.49 | 92.67 | 92.83 | 93.49 | 93.14 | 93.46 |
| 0.3 V a side | 69.15 | 93.19 | 92.46 | 92.30 | 93.33 | 93.00 | 93.25 |
| 0.4 V a side | 53.55 | 92.61 | 91.23 | 89.47 | 93.06 | 92.69 | 92.90 |

- **Switch drive edge time, ff at -40 C and VDDA 3.63 V (testbench, mended).** The make crossings run printed a slowest edge of 43.7 ns there. When `thr` rises with run low and `throw_bit` high, the stack of the rv NAND shares its charge with `rv_n` and dips it by 0.37 V (0.31 V at tt), while `rv` stays below 2 mV. At this crossing the dip passed the 90% level without reaching 10%, and the measure, which counted crossings of each level, paired it with the next full edge 43.7 ns later. The deck now times each edge back from its far level, and the rerun gives 0.875 ns, as in the previous run.
- **Switch drive stack nodes.** The mux outputs that form `ret` and `thr` are reached only through transmission gates, and the gates they drive push them up to 0.22 V above VDDA (`ret` as run falls) and down to -0.16 V (`thr_n`). They set the extremes at every crossing and at the three corners, outside the -0.1 V to VDDA + 0.1 V bound of the clocking note. The nodes of the gate stacks stayed within -0.07 V and VDDA + 0.09 V in scratch runs at tt and ss_cold. Logic and edges are met.
- **Integrator step error, ff at -40 C.** The worst step error is 2.2% at VDDA 3.63 V and 0.69% at 2.97 V, in the first cycle after the clear. In the previous run the three corners gave 0.52% (tt), 0.23% (ss_cold) and 0.26% (ff_hot), also in the first cycle, where the integrator note lists 0.045 to 0.066%. We did not find the cause. The error grows with VDDA at the fast corner, which points at switch charge rather than OTA gain (93 dB there). The figure gates no row, and the converter offset bench is the check that counts.
- **Phases stack and ramp nodes.** With the present gap cell they rise up to 0.18 V above VDDA at the crossings (0.09 to 0.12 V with the earlier cell). The clocking note sets no bound for them.
- **Phases non-overlap, ff at -40 C and VDDA 3.63 V (mended).** With the first gap cell without feedback the gaps were 4.82 and 4.84 ns, against at least 5 ns, because fast MOS at -40 C give the ramp's PMOS the most current. The ramp capacitor went from 14 to 17 fF, and this run gives 5.48 and 5.51 ns there.
- **Bias current spread.** In the 10 uA state the sensor carries 6.9 to 13.7 uA across the crossings. At ss, 125 C and 3.63 V the bias with the sensor core draws 27.4 uA of VDDA and the integrator 54.3 uA, where tt gives 18.6 and 36.8 uA. The active current row holds at tt only.

Every other figure meets its target at every crossing.

## Not run

- The whole-macro transients (convert, convert_d13, offset, powerdown and wake) and mismatch samples at the crossings.
- The switch drive inside the whole macro, where run, mode and chop reach it several nanoseconds before p2d falls, not 1 ns as in its testbench.

## Whole macro at two crossings

convert_d13 ran once at ss, 125 C, 2.97 V (VDDD 1.08 V) and at ff, -40 C, 3.63 V (VDDD 1.32 V), through `signoff sim benches/crossings.toml convert_d13`, on the work tree of this change with the OTA's widened `pc` diode but before the select holds' power-up capacitors, 2026-12-23, beside the clean-clone CI run on the same 8 cores.

| crossing | dV13 (mV) | ideal | state-0 part | state-1 part | stuck-mode margin | swing a side (mV) | iterations a cycle |
|---|---|---|---|---|---|---|---|
| ss, 125 C, 2.97 V | 39.311 | 50.318 | 50 | 50 | 5.136 | 181.0 | 6343 |
| ff, -40 C, 3.63 V | 22.362 | 28.623 | 29 | not reached | | | |

At ss and 125 C both parts are within 0.318 count of their ideal. Twice its swing is 0.36 V a side, where the changed OTA keeps about 82 dB at this crossing (between its 83.5 dB at 0.35 V and 80.2 dB at 0.4 V). The run at ff and -40 C was stopped by the bench's 110-minute time-out after the state-0 part (0.377 count from its ideal), with 84 CPU minutes used on the loaded machine, so its state-1 part was not read. convert was not run at either crossing.
