# Integration of the whole macro

The analog top `therm_analog` joins the blocks, and the benches run it with the logic in ngspice's d_cosim (Icarus). The logic's outputs leave through kit buffers (sg13g2_buf_2) on VDDD, as the synthesised logic's output cells would drive the macro, and CLK, EN and VREF arrive through source impedances with 2 ns edges.

## Design failures met

- The first benches wired the kit buffers with their input first. The kit's cells put the output first (`X A VDD VSS`), so every logic line was driven backwards and VDDD drew 0.6 mA. The instances now follow the kit's order.
- The DC operating point of the whole macro does not converge (gmin and source stepping fail), with or without the npn13G2 devices. Every whole-macro bench therefore starts from zero with `uic`, ramps the supplies in 1 us and lets the macro settle before EN or the conversion starts.
- The comparator was reset at the falling clk edge, the same instant as the autozero switches open. Its reset kick then stayed on the summing nodes. The latch is now reset when p2 closes, early in phi2 with the loop closed (design notes, clocking). The first fix, a reset when p2 opened, moved the offset bench from 783 to 684 uV at 2.97 V and from 887 to 755 uV at 3.63 V (tt, standalone runs), so this was one part of the offset and not the main one.
- Force and sense were first one net. The sense route now meets the force route only at the npn (about 28 Ohm each, drawn as the kit's rsil), which is what the layout will have and keeps the force route's drop out of the sampled voltage.

- The reset test in Icarus found `aclk` unknown while EN was low and CLK was unknown, because nothing cleared the clock-gate latch. EN now clears the latch, so `aclk` holds its idle level in power-down whatever CLK does.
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

After a rejected time point this ngspice retries Newton from the failed iterate, not from the accepted solution. It does so for the built-in npn13G2 (VBIC) as well as for the OSDI devices (every MOS and the rsil and rppd resistors), so an earlier version of this note that spared the built-in devices was wrong. Most failed solves recover. In the third round of the design review a diagnostic build of the simulator, used for diagnosis only, counted 20 recovered failed solves and one fatal one in a convert run at ss_cold, every one starting on the gap cells' outputs in `phases`. The fatal one is an iterate that has run away (136 V on `phase2_late`, then the npn collectors at +-1000 V), and every retry starts from it, down to a step of 2e-20 s. "Trouble with" in the log names the last device that limited, not where the failure began. Looser settings take longer steps into the switching bursts, so solves fail more often.

We also tried these, none of which reached the conversion: `itl4` 200 (stops earlier), `vntol=1e-5 abstol=1e-11`, the sensor with `selft=0`, and a scratch npn card without quasi-saturation (rci and qco at zero). `maxord=2` is already the default, and an `itl4` below 100 is raised to 100, so the trials of `maxord=2` and `itl4` 50 listed here before ran the default settings. Tight settings too stopped in 4 of 6 runs at tt within 17 us while the logic still clocked the whole wait, where nothing balances the integrator. With the idle fix, the tight runs of 40 to 80 us that we made at the three corners ran through. The full-length runs that still stopped are in the next section.

`make settings-check` was run once, on the five-burst design before the select drivers were made to break after they make. Since the chosen settings are the tight ones, it runs each transient once and compares it with itself, and records the figures. At ff_hot it passed in both modes (66 and 98 decisions, integrator state -129.5 mV and -40.7 mV at the last strobe, DC dV13 39.295 mV and dV310 43.275 mV). At tt the D310 run passed (state 11.5 mV) and the D13 run stopped at 75.3 us, and at ss_cold the D310 run stopped at 64.8 us, so the check failed there.

The tight settings cost the iterations that the plan's goal of 1000 a cycle does not allow, so that goal stands open in the pending list with its measured figure.

The kit's npn13G2 card sets `ikp` to `.00E-04`, which is zero, where the npn13G2l and npn13G2v cards have 1.00E-04. A local copy with the value restored moved a stop but did not remove it, so the kit is used as installed.

## Full-length whole-macro runs (design failure, open)

Runs of 40 to 80 us ran through at every corner, but the full-length runs still stop with "timestep too small" on the sensor npn. Each stop falls one gap after a clock edge, where p1 or p2 closes, Ci or the autozero switch closes and the sensor current steps:

| design | run (tight settings) | result |
|---|---|---|
| four bursts, sensor `selft=1` | convert at tt, ss_cold, ff_hot | stopped at 278.3 us and 46.8 us, ran at ff_hot |
| four bursts, `selft=0` | scratch convert at ss_cold | stopped at 240.8 us |
| five bursts, `selft=0` | convert at tt, ss_cold | stopped at 107.8 us and 64.8 us |
| five bursts, `selft=0` | settings check, D13 at tt and D310 at ss_cold | stopped at 75.3 us and 64.8 us |
| five bursts, make-before-break selects | convert_d13 at tt, convert and convert_d13 at ss_cold | stopped at 122.8 us, 43.8 us and 43.8 us |
| five bursts, make-before-break selects | convert at tt and ff_hot, convert_d13 at ff_hot | ran: counts 82, 111 and 50 against ideals 81.656, 110.785 and 50.297 |
| five bursts, make-before-break selects | offset at tt and ss_cold, 3.63 V | stopped at 35.8 us and 31.2 us |

Each stop is one failed Newton solve that ngspice cannot recover from (simulator settings, above). We have not found which device evaluation diverges first. The make-before-break selects were one guess, since a unit cell whose steering pair is off for a moment pushes its current into a floating node. They did not remove the stops. The rows whose runs stop stand in the pending list with this reason.

## Sensor self-heating in the whole-macro transients

The plan keeps the kit's models unchanged, the sensor's self-heating included. With it, the whole-macro transient stopped at two of three corners, each time with "the temperature limiting function received NaN" from the sensor's thermal network, then "timestep too small" on the sensor:

| run (signoff sim, tight settings, sensor `selft=1`) | result |
|---|---|
| convert, tt | stopped at 278.3 us, 13 cycles before the end |
| convert, ss_cold | stopped at 46.8 us, the 13th converting cycle |
| convert, ff_hot | ran: count 111, ideal 110.58 from the DC dV310 of 43.195 mV, 4815 iterations a cycle |
| convert_d13, tt | ran: count 37, ideal 37.028 from the DC dV13 of 28.928 mV, margin 3.72 |
| convert_d13, ss_cold | stopped at 46.8 us, as convert |
| convert_d13, ff_hot | ran: count 50, ideal 50.268 from the DC dV13 of 39.272 mV, margin 5.02 |

Three scratch runs at ss_cold with the sensor's self-heating on also stopped, at 71.3 us with a 18 ns step limit, at 31.8 us with 10 fF on every unit cell's cascode node, and at 55.8 us with the select drivers five times weaker. With `selft=0` on the sensor a scratch run at ss_cold ran 80 us. The kit's thermal node is a temperature, and at -40 C an iterate need only swing it by 233 K to reach 0 K, which is where we expect the NaN to come from. We did not confirm that.

So the whole-macro transient decks (convert, convert_d13, settings, offset, powerdown and wake) set `selft=0` on the sensor, and the DC deck that gives their ideal counts does the same, so that the count and its ideal come from one model. The trim bench keeps the self-heating, so the reading and the series-resistance rows see it.  The comparison the plan asks for before such a model choice could be made at ff_hot only, where runs with self-heating ran through: with it the four-burst design counted 111 against an ideal of 110.58 and convert_d13 50 against 50.268. Without it the landed design counted 111 against 110.785 and 50 against 50.297. The counts agree, and the ideals differ by 0.2 and 0.03 counts. The nine dump replicas set `selft=0` in every bench. They carry no current in the 10 uA state, where the kit's thermal network stalls, and their voltage is never sampled.
