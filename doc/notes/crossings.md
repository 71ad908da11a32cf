# Crossings of the corners

The three corners of the specification keep every variable at the same end: slow MOS and npn, slow passives, cold and low supply, or the reverse. The crossings put the MOS against the temperature and the passives against the MOS, at both ends of both supplies. We ran each block's shortest bench, the loop deck and the trim bench once at these eight corners, outside CI. The whole-macro transients (convert, convert_d13, offset, powerdown and wake) are too long for this and were not run.

| corners | MOS | npn | resistors, capacitors | temperature | VDDA | VDDD |
|---|---|---|---|---|---|---|
| `ss_hot_a297_d108` to `ss_hot_a363_d132` | ss | wcs | bcs | 125 C | 2.97, 3.63 V | 1.08, 1.32 V |
| `ff_cold_a297_d108` to `ff_cold_a363_d132` | ff | bcs | wcs | -40 C | 2.97, 3.63 V | 1.08, 1.32 V |

The npn stays with the MOS, as in the locked corners. `benches/crossings.toml` adds the eight corners and the block benches to the included sign-off configuration, and `make crossings` runs them through `signoff sim`.

## Run

All figures are from the schematic, without mismatch, from one `make crossings` run on 2026-12-23 (00:44 to 01:08 UTC, two cores):

    signoff sim benches/crossings.toml bias_wake comparator_decision comparator_kick integrator_step level_shift ota_gain phases_timing switch_drive loop trim --corner <the eight corners> --samples 0 -j 2

signoff takes the netlists when the run starts. They were those of commit 6506ec0 with three changes in the work tree: the comparator with cascoded preamplifier and its new decision testbench, and the phases gap cell without the regenerative pull-up. The sensor core still had self-heating off in its dump replicas. A first pass one bench at a time on commit 6506ec0 alone gave the same figures for the other blocks. Only the loop deck moved there, because it loads the OTA with the comparator: its CMFB margin was 63.7 to 71.0 degrees with the earlier comparator and is 69.7 to 76.7 degrees now.

VDDD reaches only the level_shift bench. Every other bench gave identical figures at both VDDD levels, so their tables show VDDA alone. The trim deck sweeps its own temperature from -40 to 125 C and reads 3.3 V and the corner's VDDA, so a crossing changes only its process, passives and VDDA.

## Results

The targets are the specification's rows, the budgets of the architecture note and the bounds of the design notes. A target in parentheses is a stretch row.

### bias_wake

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| wake, 1% of final from en (us) | 4.017 | 4.870 | 5.863 | 5.484 | 20 |
| sensor current, 10 uA state (uA) | 13.16 | 13.71 | 6.897 | 7.239 |  |
| `iota` (uA) | 6.886 | 7.068 | 3.594 | 3.755 |  |
| VDDA current, bias and 10 uA state (uA) | 26.36 | 27.39 | 13.89 | 14.64 |  |
| VDDA current, power-down (nA) | 0.702 | 0.767 | 0.184 | 0.215 |  |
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
| worst step error (%) | 0.43 | 0.397 | 0.72 | 2.306 |  |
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
| DC gain, each output at vcm +-0.4 V (dB) | 53.55 | 92.61 | 91.23 | 89.46 | 80 |

### phases_timing

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| strobe after clk rise (ns) | 0.467 | 0.398 | 0.306 | 0.264 |  |
| p2 open after the strobe (ns) | 11.59 | 8.965 | 6.461 | 5.152 |  |
| gap p2 to p1 (ns) | 10.88 | 8.382 | 6.068 | 4.816 | at least 5 |
| gap p1 to p2 (ns) | 10.92 | 8.418 | 6.092 | 4.842 | at least 5 |
| gap p2d to p1d, p1d to p2d, smaller (ns) | 10.90 | 8.402 | 6.085 | 4.836 |  |
| slowest 10 to 90% edge (ns) | 0.601 | 0.53 | 0.347 | 0.296 | 2 |
| NOR stack and ramp nodes, min (V) | -0.183 | -0.191 | -0.151 | -0.151 |  |
| same, max above VDDA (V) | 0.193 | 0.206 | 0.169 | 0.181 |  |
| VDDA current, 1 MHz (uA) | 1.582 | 2.092 | 1.816 | 2.415 |  |
| VDDA current, clk held high (nA) | 0.432 | 0.514 | 0.0091 | 0.0384 |  |

### switch_drive

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| logic errors | 0 | 0 | 0 | 0 | 0 |
| slowest 10 to 90% edge (ns) | 1.716 | 1.500 | 1.046 | 0.874 | 2 |
| stack nodes, min (V) | -0.115 | -0.119 | -0.0627 | -0.0681 | -0.1 or above |
| stack nodes, max above VDDA (V) | 0.114 | 0.113 | 0.065 | 0.0663 | 0.1 or below |
| VDDA current, held in phi2 (nA) | 0.371 | 0.443 | 0.006 | 0.0253 |  |

### loop

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| OTA phase margin, worse phase (deg) | 87.53 | 88.79 | 91.39 | 91.81 | 60 |
| CMFB phase margin (deg) | 76.66 | 74.37 | 71.24 | 69.74 | 60 |
| DC loop gain (dB) | 89.17 | 93.50 | 92.69 | 92.94 | 80 |

### trim

| figure | ss 125 C 2.97 V | ss 125 C 3.63 V | ff -40 C 2.97 V | ff -40 C 3.63 V | target |
|---|---|---|---|---|---|
| temperature error after trim (C) | 0.104 | 0.105 | 0.100 | 0.101 | 1.5 (0.5) |
| shift with 100 Ohm (C) | 0 | 0 | 0.00001 | 0.00002 | 0.3 (0.1) |
| leakage into `force`, 125 C (pA) | 93.54 | 93.75 | 91.46 | 93.31 | 150 |
| trim word | 27488 | 27488 | 27490 | 27490 |  |

## Failures and narrow margins

- **Phases non-overlap, ff at -40 C and VDDA 3.63 V (mended).** With the first gap cell without feedback the gaps were 4.82 ns (p2 to p1) and 4.84 ns (p1 to p2), against at least 5 ns. The gap is the time a long PMOS takes to charge the ramp capacitor, and fast MOS at -40 C give that PMOS the most current, so this crossing is the shortest case. The earlier gap cell, with its regenerative pull-up, gave 5.06 ns here. The ramp capacitor went from 14 to 17 fF (3.3 um square). A rerun of phases_timing at this crossing then gave 5.48 and 5.51 ns, and 6.90 ns at 2.97 V, and at tt, ss_cold and ff_hot 7.79, 8.35 and 8.09 ns (signoff sim, 2026-12-23, schematic). The table above keeps the figures of the full run with the 14 fF ramp.
- **OTA gain at the edge of the swing, ss at 125 C and VDDA 2.97 V.** With each output 0.4 V from `vcm` the DC gain falls to 53.6 dB, against 80 dB in the budget and 89.3 dB at rest. `vcm` is 1.75 V there (1.59 V at ff_hot), so the output held 0.4 V above it sits at 2.19 V, only 0.13 V below the folding node at 2.32 V, and the upper PMOS cascode is in triode. At 3.63 V the same point keeps 92.6 dB. The loop deck's gain and margins, taken at rest, are met. Whether the count suffers depends on how far the integrator swings in a conversion at this corner, which needs the whole-macro run.
- **Integrator step error, ff at -40 C.** The worst step error is 2.3% at VDDA 3.63 V and 0.72% at 2.97 V, in the first cycle after the clear, and up to 0.28% in later cycles. The same bench at the three corners in the same work tree gave 0.52% (tt), 0.23% (ss_cold) and 0.26% (ff_hot), also in the first cycle, where the integrator note lists 0.045 to 0.066%. We did not find the cause. The error grows with VDDA at the fast corner, which points at switch charge rather than OTA gain (93 dB there). The figure gates no row, and the converter offset bench is the check that counts.
- **Switch drive stack nodes, ss at 125 C.** They reach -0.119 V and VDDA + 0.114 V, outside the -0.1 V to VDDA + 0.1 V bound of the clocking note, as ff_hot already does at its low end (-0.112 V). Logic and edges are met.
- **Phases stack and ramp nodes.** With the new gap cell they rise up to 0.21 V above VDDA (0.09 to 0.12 V at the crossings with the earlier cell), at the crossings and at the three corners alike. The clocking note sets no bound for them.
- **Bias current spread.** In the 10 uA state the sensor carries 6.9 to 13.7 uA across the crossings. At ss, 125 C and 3.63 V the bias with the sensor core draws 27.4 uA of VDDA and the integrator 54.3 uA, where tt gives 18.6 and 36.8 uA. The active current row holds at tt only.

Every other figure meets its target at every crossing, the redesigned comparator included.

## Not run

- The whole-macro transients and mismatch samples at the crossings.
- The extracted sensor core, with self-heating in its dump replicas, which entered the work tree and the sign-off configuration during the run. `make crossings` now takes it into the trim and bias_wake benches, and it has not been run again for them. Only phases_timing was rerun after the ramp capacitor changed, at the two fast and cold crossings with VDDD 1.08 V.
