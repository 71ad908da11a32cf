# Converter offset and whole-macro transients

## Sense replica on the n side

The offset bench holds the sensor at 3 uA and keeps Cr on vssa, so the differential integrator state should not move. It moved by 0.45 fC a cycle at tt. We traced the charge on both Ci islands through one cycle (tt, 3.63 V, 12.2 to 13.3 us):

| event | change of the differential Ci charge |
|---|---|
| ci opens, 65 ns after the rising clk edge | -0.137 fC |
| autozero (p1) | none |
| az opens and the summing-node charge moves onto Ci in phi2 | -0.318 fC |

With the plate of Cs_p on vssa (integrator input on vssa instead of `sensor`) the state stayed at 20 nV after 10 us, and a 9.6 pF capacitor from `sensor` to vssa cut the drift to -7 aC a cycle. The cause is the sense node itself. It has about 200 fF to ground and 8.6 kohm through the npn at 3 uA, so sp sees Cs_p in series with that small capacitance, while sn sees Cs_n straight to vssa. When az and ci open, their channel charge splits between the summing node and the other side according to these impedances, and the split differs between the two sides.

The fix puts Cs_n's bottom plates on a passive copy of the sense node (`replica`, 200 fF of cap_cmim and about 8.6 kohm of rppd to vssa). No DC current flows in it, and the architecture note's step (Cs dV - b Cr VREF)/Ci is unchanged. The capacitor must be set again from the extracted sense node capacitance once the sensor and its route are drawn, because the residue changes by about 35 aC a cycle for every 25 fF of mismatch at tt.

Measured with scratch copies of the offset deck over four cycles (10.23 to 14.23 us), gear, reltol 1e-4, gmin 1e-12, trtol 1, sine clock (see below):

| n-side plate | tt, 3.63 V (aC / uV) | ss_cold (aC / uV) | ff_hot (aC / uV) |
|---|---|---|---|
| vssa (before) | -453 / 756 | -291 / 484 | -743 / 1238 |
| replica 150 fF, 8.6 kohm | +76 / 126 | | |
| replica 175 fF, 8.6 kohm | +33 / 55 | | |
| replica 175 fF, 26 kohm | +42 / 70 | | |
| replica 200 fF, 8.6 kohm (chosen) | -3.2 / 5.3 | -4.4 / 7.3 | -4.5 / 7.5 |

Through `signoff sim` (offset bench, 30 cycles, replica in place, sine clock, options method=gear reltol=1e-4 gmin=1e-12 trtol=1) and one scratch run at 2.97 V:

| corner | VDDA (V) | charge (aC a cycle) | offset (uV) |
|---|---|---|---|
| tt | 3.3 | -4.55 | 7.6 |
| ss_cold | 2.97 | -4.22 | 7.0 |
| ff_hot | 3.63 | -4.10 | 6.8 |
| tt (scratch deck) | 2.97 | -5.62 | 9.4 |

Other things we tried:

- A 1 pF capacitor on `sense` alone gave -142 aC, and 1 pF on `sense` with a matching 1.175 pF replica gave -26 aC. We left it out, because by our estimate it raises the settling time constant of the sensor at 1 uA and 125 C to about 60 ns.
- Resetting the comparator at p1d instead of at the opening of p2 changed nothing (-451.5 aC against -453.5 aC), so phases.sp keeps the p2 gating.
- Tying the comparator inputs to vcm lowered the drift by about 48 aC, so roughly a tenth of the original offset came with the comparator. The replica result above contains it.

The loop testbench was run again with the replica in place. Its `sense` pin is on an ideal source, so there only the n side sees the sense impedance.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin phi1 / phi2 (deg) | 92.4 / 92.7 | 93.2 / 93.2 | 91.2 / 91.8 |
| CMFB phase margin (deg) | 66.8 | 68.6 | 65.6 |
| DC gain (dB) | 93.5 | 93.1 | 93.4 |

## Sense replica from the extraction

With the drawn core, the sense node carries 218 fF besides the npn: the 200 fF of the two routes in the analog top, and 18.4 fF of extracted core wiring on `force` (17.15 fF) and `sense` (1.29 fF). Scratch copies of the project ran the offset bench at tt with 3.63 V (signoff sim, extracted core, 2026-12-23). With the replica left at 200 fF the offset was 41.4 uV, against the 30 uV row. With it at 218 fF (cap_cmim 12.05 um square) it was 1.5 uV, so the replica now follows the extraction.

## Offset under mismatch

The same two runs carried five fixed-seed mismatch samples each. With the replica at 218 fF the offset of the samples was 65 to 148 uV at 3.63 V, and the charge a cycle had a sigma of about 66 aC, where the nominal run gave -0.9 aC. So the offset under mismatch is set by mismatch in the switches or the OTA, not by the sense impedance, and it misses the 30 uV of the project row. In the count it is about 0.4 count at most over 256 cycles. We have not yet found which devices set it. The row stands in the pending list.

## Chopped conversion

The converter now chops (design notes, clocking), so the offset charge Qos of a cycle enters the counts once with each sign. What reaches the counts is the part of Qos that depends on the order of the currents. The offset bench therefore steps the currents as the converter does, in each state's order, with the reference plate held on vssa. The switch drive's decision input follows `chop` through the bench's own `level_up`, so the latched decision that throws the plate is 0 in both states, while the comparator still strobes. The bench runs four parts of five cycles, each started by a clear: D310 in state 0 and 1, then D13 in state 0 and 1. From cycles 2 to 5 of each part the post script takes the differential output step a cycle, 20 ns before each strobe, and the delta-VBE from the sense node at the ends of the two phases. Each state's offset is what a conversion in that state alone reads above its delta-VBE,

    offset0 = s step0 Ci/Cs - dV0,   offset1 = -s step1 Ci/Cs - dV1,   residue = (offset0 + offset1) / 2

with s the sign that makes the signal positive, and the residue is (Q0 - Q1)/2 of the plan referred to the delta-VBE. It is 1e-3 of the signal at the 30 uV row, so both factors come from the run itself. Ci/Cs is the ratio of the Ci_p and Cs_p unit capacitances that ngspice reports for the run's own corner and mismatch draw, and dV is read from the run's sense node, since a separate DC deck would draw other mismatch. `tests/chop_offset.test` plants 60 uV in one state and then in the other and checks the residue's size and sign, a common charge that cancels, an output that steps the other way, and missing or garbled input.

The first runs (offset bench through `signoff sim`, tt at 3.3 V, nominal and the five fixed-seed samples, 2026-12-23, on the work tree of this change):

| run | D310 state 0 (uV) | D310 state 1 (uV) | D310 residue (uV) | D13 residue (uV) |
|---|---|---|---|---|
| nominal | -122.5 | -82.9 | -102.7 | -80.6 |
| five samples | -212.8 to -27.0 | -116.7 to 57.7 | -97.6 to -41.6 | -76.4 to -25.3 |

The state offsets differ by 40 uV, and their mean, the residue, is about -0.32% of dV310 and -0.28% of dV13 in the nominal run, so it behaves as a gain error of the integrator rather than an offset. The output step falls short of Cs dV / Ci by 0.19% in the first cycle after the clear and by 0.45% in the later ones. We ran scratch copies of the nominal deck to find its source:

- With reltol 1e-5 the residue was -102.3 uV, and with abstol 1e-15 and chgtol 1e-17 it was -102.3 uV. It is not a tolerance of the solver.
- With the replica shorted to vssa the state offsets became +545 and -735 uV, but the residue stayed at -95.2 uV. It is not the replica.
- The summing nodes sit 9 to 13 mV higher in common mode at the end of phi2 than in autozero, because half of the single-ended signal charge is common mode. The deficit of about 89 aC a cycle equals that step on 7 fF of difference between the two sides' summing-node capacitance, but the netlists of the two sides are the same, and we have not found the difference.

The same shortfall is likely what the integrator step testbench reads as its unexplained step error. A gain error that does not change with temperature is removed by the one-point trim, and the count rows are met with it, but the offset rows bound the residue as the plan defines it, so they stand unmet in the pending list.

## Sense route at half and twice its length

`make route-cases` runs the offset bench at tt and 3.3 V with the route at half (14 Ohm, 25 fF at each end) and twice (56 Ohm, 100 fF) the plan's length, outside CI (`signoff sim`, commit of this change with the select holds' power-up capacitors, 2026-12-23). Both runs reached their end.

| route | D310 state 0 (uV) | D310 state 1 (uV) | D310 residue (uV) | D13 residue (uV) |
|---|---|---|---|---|
| half | +90.2 | -312.4 | -111.1 | -79.2 |
| plan's (nominal run above) | -122.5 | -82.9 | -102.7 | -80.6 |
| twice | -319.8 | +116.1 | -101.8 | -87.8 |

Each state's offset moves by about 400 uV over the three lengths, as the unchopped offset did (212 to 243 uV against the plan's route in the review's runs), but the residue moves by 9 uV at most, so the chopped reading no longer follows the route. What is left is the gain shortfall above.

The half-length run first stopped in the supply ramp, at 0.257 us with the design of commit 13d96d9 (tt, 3.63 V), with "timestep too small" naming the sensor npn. While VDDD is below the input threshold of the level shifters, `run` and `run_n` both sit near VDDA, so each select hold in switch_drive is half set and half cleared until its keepers gain enough to snap. At about 0.94 V of VDDA that took about 5 ns, and the transient stepped 3 ns across it. The diagnostic build showed the first failed solve at 260.4 ns, moving `hold_b_n`, `hold_b`, `set_low` and `set_mode` for 30 iterations, then `hold_c` ran away to -6689 V, the thermal node of a dump-replica npn followed, and every later retry started from NaN, so the sensor npn was only the last device to limit. A 10 fF cap_cmim from `hold_b_n` and from `hold_c_n` to vdda now lifts those nodes with the supply, so both holds come up cleared, as a low run leaves them. On scratch copies of 13d96d9 with this change the half-length run reached its end, the twice-length runs gave the same offsets as before within 0.03 uV, and the plan's route gave 1.55 uV against 1.47 uV before (offset bench of that commit, tt, 3.63 V). In 82 truncated runs to 0.5 us with the route scaled from 0.40 to 0.60, the holds had failed solves in 3 runs before the change and none after, while the comparator's output latch still had single failed solves that recovered, in 2 of the 82. The capacitors set the holds only because the bench's supply ramps in 1 us, which is harmless, since p1 and a low run clear the holds in any case.

## Timestep failures

Two kinds of failure were found in the whole-macro transients. After a failed Newton solve this ngspice, built with the predictor, retries from the failed iterate rather than from the accepted point, for the built-in npn13G2 as well as for the OSDI devices. Most retries recover. A run ends only when an iterate has run away (hundreds of volts on a node) and every retry down to the minimum step (2e-19 s here) starts from it.

- At a clock breakpoint. The offset deck with abstol 1e-10 stopped exactly at 2.25 us, the start of a pulse edge, before any node of the macro had moved (aclk at 8e-10 V). It still stopped there with itl4 = 100, with maxord = 1, and with the kit buffer replaced by 1 ohm, where ngspice then named `clk` itself. Earlier stops at 31.25 us and 39.25 us fall on the same breakpoints.
- At a switching event, named on the sensor npn. These come within 70 ns of a clock edge, where the switches change state and `sense` is kicked through Cs_p, or during the supply ramp.

The bench changes are these:

- The offset bench drives the clock from a sine source, which the kit buffer squares. It has no breakpoints, so the first kind of failure cannot occur.
- gmin = 1e-12 and trtol = 1 (instead of 1e-13 and 7) in the simulator options. The tighter truncation limit keeps the steps through the switching events short. Every run we made with both settings passed, but with trtol = 1 and gmin = 1e-13 the ss_cold run still stopped, so these settings lower the failure rate and do not remove the cause.

| deck | options (all gear, reltol 1e-4) | result |
|---|---|---|
| offset, comparator on vcm, tt 3.63 V, pulse clock | gmin 1e-12, trtol 1 | stops at 31.25 us |
| same, sine clock | gmin 1e-12, trtol 1 | passes, -405.3 aC |
| same, abstol 1e-10, pulse / sine clock | gmin 1e-12, trtol 1 | stops at 2.25 us / passes, -405.1 aC |
| offset with replica, 14.3 us, tt, pulse clock | gmin 1e-12, trtol 1 | stops at 11.25 us |
| same, sine clock, tt / ss_cold / ff_hot | gmin 1e-12, trtol 1 | passes at all three |
| signoff offset, sine clock, tt / ss_cold / ff_hot | gmin 1e-13 | stops at 9.32 / 3.74 / 21.73 us (npn) |
| signoff offset, sine clock, tt | gmin 1e-12 | stops at 0.78 us (npn) |
| signoff offset, sine clock, tt / ss_cold / ff_hot | gmin 1e-12, trtol 1 | passes at all three |
| signoff offset, sine clock, tt / ss_cold / ff_hot | gmin 1e-13, trtol 1 | passes / stops at 1.73 us (npn) / passes |

The figures do not depend on these settings. With the comparator inputs on vcm the charge was -405.3 aC with the sine clock and -405.5 aC with the pulse clock (vntol 1e-5, the one pulse run that passed). The signoff offset gave -4.551 and -4.556 aC at tt and -4.100 and -4.100 aC at ff_hot with gmin 1e-12 and 1e-13.

We did not find which device evaluation makes the first Newton solve fail in the second kind. Setting ikp of the npn13G2 card to 1e-4 (the npn13G2l and npn13G2v value) in a local copy moved the tt failure from 9.32 us to 4.24 us, so that typo is not the cause. The later runs of the whole macro, and why one failed solve ends a run, are in the design notes (integration).

These tables are from the first cut's phases block, sensor with `selft=0` and an integrator that rested in phi2. The offset figures of the present design are in the README.
