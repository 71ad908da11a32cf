# Integration of the whole macro

The analog top `therm_analog` joins the blocks, and the benches run it with the logic in ngspice's d_cosim (Icarus). The logic's outputs leave through kit buffers (sg13g2_buf_2) on VDDD, as the synthesised logic's output cells would drive the macro, and CLK, EN and VREF arrive through source impedances with 2 ns edges.

## Design failures met

- The first benches wired the kit buffers with their input first. The kit's cells put the output first (`X A VDD VSS`), so every logic line was driven backwards and VDDD drew 0.6 mA. The instances now follow the kit's order.
- The DC operating point of the whole macro does not converge (gmin and source stepping fail), with or without the npn13G2 devices. Every whole-macro bench therefore starts from zero with `uic`, ramps the supplies in 1 us and lets the macro settle before EN or the conversion starts.
- The comparator was reset at the falling clk edge, the same instant as the autozero switches open. Its reset kick then stayed on the summing nodes. The latch is now reset when p2 closes, early in phi2 with the loop closed (design notes, clocking). The first fix, a reset when p2 opened, moved the offset bench from 783 to 684 uV at 2.97 V and from 887 to 755 uV at 3.63 V (tt, standalone runs), so this was one part of the offset and not the main one.
- Force and sense were first one net. The sense route now meets the force route only at the npn (about 28 Ohm each, drawn as the kit's rsil), which is what the layout will have and keeps the force route's drop out of the sampled voltage.

- The reset test in Icarus found `aclk` unknown while EN was low and CLK was unknown, because nothing cleared the clock-gate latch. EN now clears the latch, so `aclk` holds its idle level in power-down whatever CLK does.
- From a checkout whose path holds capitals, ngspice lowered the case of the compiled logic's path in `sim_args`, d_cosim loaded nothing and the transient ran an hour without logic. The command benches now copy the logic into their run folder under a lower-case name, name it relative to that folder, and run the bridge alone for a second first, so a logic that did not load stops the bench at once.
- With the analog clock stopped, the phases rested in phi2 with Ci in the loop. The sensor's start-up step (0 to 0.7 V on Cs) then drove the integrator to its rails, and when the clock started the summing nodes sat 0.7 V from `vcm` and the Ci plates 0.5 V from them. The first closing of ci kicked the sense node, and looser simulator settings stopped there. The idle logic now holds `aclk` and `clear` high, so the integrator rests in autozero with Ci shorted.

## Cost of the whole-macro transient

The first cut's whole-macro transient took about 2.4 hours a corner on the machine of 2026-12-22 (design failure). We measured it again here on a copy of its convert deck at tt, gear with reltol 1e-4, one thread:

| run | iterations | accepted points | rejected points | analysis time |
|---|---|---|---|---|
| 0 to 28 us, 25 clocked wait cycles | 85140 | 17162 | 7447 | 147 s |
| 0 to 36 us | 282343 | 56797 | 24737 | 507 s |
| 0 to 52 us | 432433 | 86778 | | 782 s |

Over the 16 converting cycles from 36 to 52 us that is 9380 iterations, 1874 accepted points and 17.2 s a cycle. The flattened macro had 379 MOS (359 in the analog top, 20 in the five kit buffers) and 10 npn13G2. A profile of the first cut put about half of the time steps in the phases block, where six rppd delays and a second non-overlap pair gave about ten separate switching instants a cycle.

The fixes are design changes:

- The phases block has five bursts a cycle and no slow delay except the three gap ramps (design notes, clocking). The 65 ns phi2 extension became one gap of about 7.5 ns between the strobe and the opening of p2.
- The logic clocks the analog blocks only in the last three cycles of the 32-cycle wait. The first cut clocked all of them, and they cost as much as converting cycles.
- The sensor's high-current select is set and cleared in switch_drive by holds on the rising edges of p2 and p1, so the sensor step shares a burst with the switches that start the phase.
- switch_drive and the comparator lost 9 MOS, and every stack node is held. The macro now has 355 MOS.

A scratch run at tt of the four-burst phases, before the strobe gap was added (45 us, tight settings), took 1068 accepted points a cycle over its last nine cycles: 490 within 30 ns of the rising clock crossing, 510 within 30 ns of the falling one, and about 70 in the rest of the cycle. The steps are in the bursts, about 250 accepted points each. The bridge reads the clock sine at the first time point past its threshold, so each burst starts up to one step of 20 ns late.

The clean-clone `.ci/run` of 2026-12-22 (five bursts, make-before-break selects, tight settings, eight runs side by side) gave 5566 iterations and 1150 accepted points a clocked cycle for convert at tt (40.6 CPU minutes), 5227 and 1125 at ff_hot (38.0 minutes), and 5234 iterations for convert_d13 at ff_hot (28.4 minutes). That is 1.7 times fewer iterations a converting cycle than the first cut, and the unclocked wait saves about 30 cycles a run, but it is five times the plan's goal of 1000.

## Node extremes

Scratch copies of the convert deck (45 us, the last 14 cycles clocked, tight settings) saved every stack node of switch_drive, the comparator's latch and hold nodes and the phases' NOR stack and ramp nodes (with the four-burst phases, before the strobe gap was added), and printed their extremes from 30 us on:

| corner | lowest node | highest node above VDDA |
|---|---|---|
| ss_cold, 2.97 V | -0.16 V (gap ramp) | 0.25 V (comparator `out_p`, `out_n` at the latch reset) |
| ff_hot, 3.63 V | -0.19 V (gap ramp) | 0.27 V (comparator `out_p`, `out_n` at the latch reset) |

Every switch_drive stack node stayed within -0.13 V and VDDA + 0.23 V (`rg_high`). The first cut's nodes went to -0.4 V and 3.6 V at 3.3 V.

## Simulator settings

The whole-macro transient decks use gear integration with reltol 1e-4, gmin 1e-12 and trtol 1, the same as every other bench. No looser setting reached the conversion. Each stopped with "timestep too small", in the first cycles after the analog clock started, and most named the sensor npn13G2 (scratch copies of the convert deck, 70 us, the design as landed):

| settings | tt | ss_cold | ff_hot |
|---|---|---|---|
| trap, reltol 1e-3 | stopped at 37.8 us | stopped at 0.26 us | stopped at 30.3 us |
| gear, reltol 1e-3 | stopped at 34.8 us | stopped at 35.8 us | stopped at 35.3 us |
| gear, reltol 2e-4, trtol 1 | ended by us before the end | stopped at 34.8 us | ended by us before the end |
| trap, reltol 1e-4 (before the idle fix) | stopped at 33.8 us | | |
| gear, reltol 1e-4, trtol 1 | ran to 70 us | ran to 70 us | ran to 70 us |

With the wire loads and the 5 ns step (gap cell still with its feedback device), the looser settings still stopped at ss_cold, on scratch copies of the convert deck run to 100 us: trapezoidal with reltol 1e-3 at 41.8 us and gear with reltol 1e-3 at 58.8 us (119561 iterations, 7437 rejected points). The gear run spent about 4400 iterations a clocked cycle, no fewer than the tight settings, because they went into failed solves and their retries. With the new gap cell the gear run with reltol 1e-3 still had 44 failed solves in 58 us (section below), most on the sensor npn, so no looser setting was taken up.

After a rejected time point this ngspice retries Newton from the failed iterate, not from the accepted solution. It does so for the built-in npn13G2 (VBIC) as well as for the OSDI devices (every MOS and the rsil and rppd resistors), so an earlier version of this note that spared the built-in devices was wrong. Most failed solves recover. In the third round of the design review a diagnostic build of the simulator, used for diagnosis only, counted 20 recovered failed solves and one fatal one in a convert run at ss_cold, every one starting on the gap cells' outputs in `phases`. The fatal one is an iterate that has run away (136 V on `phase2_late`, then the npn collectors at +-1000 V), and every retry starts from it, down to a step of 2e-20 s. "Trouble with" in the log names the last device that limited, not where the failure began. Looser settings take longer steps into the switching bursts, so solves fail more often.

We also tried these, none of which reached the conversion: `itl4` 200 (stops earlier), `vntol=1e-5 abstol=1e-11`, the sensor with `selft=0`, and a scratch npn card without quasi-saturation (rci and qco at zero). `maxord=2` is already the default, and an `itl4` below 100 is raised to 100, so the trials of `maxord=2` and `itl4` 50 listed here before ran the default settings. Tight settings too stopped in 4 of 6 runs at tt within 17 us while the logic still clocked the whole wait, where nothing balances the integrator. With the idle fix, the tight runs of 40 to 80 us that we made at the three corners ran through. The full-length runs that still stopped are in the next section.

`make settings-check` was run once, on the five-burst design before the select drivers were made to break after they make. Since the chosen settings are the tight ones, it runs each transient once and compares it with itself, and records the figures. At ff_hot it passed in both modes (66 and 98 decisions, integrator state -129.5 mV and -40.7 mV at the last strobe, DC dV13 39.295 mV and dV310 43.275 mV). At tt the D310 run passed (state 11.5 mV) and the D13 run stopped at 75.3 us, and at ss_cold the D310 run stopped at 64.8 us, so the check failed there.

After the wire loads and the new gap cell, `make settings-check` was run once more (its command with `-j 3`, commit 7c7508c, 2026-12-23), with the chosen settings still the tight ones, since the scratch runs above show the looser settings still failing solves at ss_cold. Every transient ran to its end at the three corners in both modes, where the first landing's check had stopped at tt (D13) and ss_cold (D310). A first start of the same check, beside the scratch runs, had been stopped before any transient ended to free cores for the CI run.

| corner | D310 decisions, state at the last strobe | D13 decisions, state | DC dV13, dV310 (mV) | result |
|---|---|---|---|---|
| tt | 66, 4.25 mV | 98, -109.12 mV | 28.928, 31.834 | passed |
| ss_cold | 66, -213.10 mV | 98, -152.11 mV | 22.387, 24.661 | passed |
| ff_hot | 66, -154.30 mV | 98, -40.40 mV | 39.272, 43.195 | passed |

With identical settings each side of the comparison is the same run, so the check shows only that these decks finish.

The tight settings cost the iterations that the plan's goal of 1000 a cycle does not allow, so that goal stands open in the pending list with its measured figure.

The kit's npn13G2 card sets `ikp` to `.00E-04`, which is zero, where the npn13G2l and npn13G2v cards have 1.00E-04. A local copy with the value restored moved a stop but did not remove it, so the kit is used as installed.

## Full-length whole-macro runs (design failure)

On the first landing, runs of 40 to 80 us ran through at every corner, but the full-length runs stopped with "timestep too small" on the sensor npn, each one gap after a clock edge:

| design | run (tight settings) | result |
|---|---|---|
| four bursts, sensor `selft=1` | convert at tt, ss_cold, ff_hot | stopped at 278.3 us and 46.8 us, ran at ff_hot |
| four bursts, `selft=0` | scratch convert at ss_cold | stopped at 240.8 us |
| five bursts, `selft=0` | convert at tt, ss_cold | stopped at 107.8 us and 64.8 us |
| five bursts, `selft=0` | settings check, D13 at tt and D310 at ss_cold | stopped at 75.3 us and 64.8 us |
| five bursts, make-before-break selects | convert_d13 at tt, convert and convert_d13 at ss_cold | stopped at 122.8 us, 43.8 us and 43.8 us |
| five bursts, make-before-break selects | convert at tt and ff_hot, convert_d13 at ff_hot | ran: counts 82, 111 and 50 against ideals 81.656, 110.785 and 50.297 |
| five bursts, make-before-break selects | offset at tt and ss_cold, 3.63 V | stopped at 35.8 us and 31.2 us |

The make-before-break selects were a guess that did not remove the stops. The cause, found in the third round of the design review with a diagnostic build of the simulator that logs every failed Newton solve, was elsewhere. Every failed solve began on the gap cells' regenerative outputs (`phase1_late`, `phase2_late`), which carried almost no capacitance, and a fatal one ran away to over 100 V and took the npn collectors with it. A second kind was one 20 ns step, the decks' maximum, across the clock's input edge, in which the clock buffer, the `aclk` shifter and the phases NOR all switched.

The fixes, in the order they were made:

- Every regenerative node and every node between switching stages carries the wire load of its layout: 2 to 3 fF on the nodes inside a block, 5 fF on the gap outputs and 10 fF on each control line between blocks (`cparasitic`, in the netlists' WIRE LOADS and ROUTE LOADS sections). Every edge stays well inside 2 ns at ss_cold: 0.48 ns for the phases and 1.53 ns for the slowest switch_drive output in the block testbenches.
- The clocked whole-macro decks (convert, convert_d13, settings, offset and powerdown) limit the step to 5 ns, so no step spans the clock's input edge.
- With both, the runs that had stopped ran to their end (the four-burst gap cell with feedback, schematic core, sensor `selft=0`): offset with 3.63 V gave 21.7 uV at tt and 13.8 uV at ss_cold, convert_d13 counted 37 against 37.052 at tt and 29 against 28.674 at ss_cold, and convert counted 63 against 63.26 at ss_cold (6059 iterations a cycle, 56.9 CPU minutes).
- The diagnostic build, on a scratch copy of the convert deck at ss_cold with gear and reltol 1e-3, still logged 56 failed solves between 30 us and the stop at 58.8 us, 35 of them starting on the phases' gap nodes. The gap cell's feedback device formed a loop whose gain exceeds one within a time step, and Newton swung between about 2.0 and 2.3 V on `phase2_late` for 100 iterations. The gap cell now has no feedback: three inverters square the ramp. The capacitor went from 14 to 17 fF, because without the feedback the gap was 4.8 ns at the crossing of fast MOS, -40 C and 3.63 V (design notes, crossings).
- With the new gap cell and the tight settings, the diagnostic build logged no failed solve in a 60 us convert run at ss_cold (217089 iterations, 52773 accepted and 18052 rejected points, every rejection a truncation-error one). With gear and reltol 1e-3 it logged 44 in the first 58 us, 24 of them starting on the sensor npn's internal collector a few ns after the selects switch, and 13 on the first inverter after a ramp. We stopped that run there.

The runs of the present design are in the README, from the clean-clone CI run.

## Sensor self-heating in the whole-macro transients

On the first landing the whole-macro transients stopped at two of three corners with the sensor's self-heating on, each time with "the temperature limiting function received NaN" from the sensor's thermal network, so their decks set `selft=0` on the sensor and on the DC deck of their ideal counts.

With the wire loads and the 5 ns step, scratch copies of the convert deck with the extracted core, whose npn devices carry no `selft` and so have the kit's self-heating on, ran 120 us (85 clocked cycles) at ss_cold and tt. Through signoff the wake and powerdown benches ran at ss_cold with the extracted core (5.21 us and 0.24 nA). So every bench now uses the kit's npn13G2 unchanged, the dump replicas included, and the sensor core is simulated from its extraction. The count and its ideal still come from one model.
