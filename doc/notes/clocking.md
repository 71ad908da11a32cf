# Clocking, comparator and level shifters

These blocks turn the 1.2 V control lines into the 3.3 V phases and switch gates of the integrator, and return the comparator decision to the logic. Every device on VDDA is sg13_hv, and no block draws static current except the comparator preamplifier.

## Comparator

The comparator has three stages:

- A continuous NMOS-input preamplifier with cascodes and diode-connected PMOS loads (1 uA tail, gain about 7). It keeps the latch away from the OTA outputs.
- A StrongARM latch clocked by `stb`. It evaluates while `stb` is high and is reset while `stb` is low.
- An output hold that keeps `bit` and `bit_n` through the next cycle, since both latch outputs are high during reset.

The 2 uA on `icmp` lands on a diode-connected PMOS. A half-size mirror feeds the 1 uA NMOS diode that biases the tail. When `en` is low, `icmp` is pulled to vdda and the NMOS gate line to vssa.

The threshold under mismatch is set in the preamplifier. The kit gives the sg13_hv NMOS a threshold mismatch of 7 mV um and the PMOS 4.5 mV um. The input pair is 20/4 um in weak inversion, which leaves it about 1.1 mV of offset (one sigma), and the 1/10 um loads give a gain of about 7, which divides the offset of the latch down. NMOS cascodes (4/0.45 um) sit between the pair and the loads, with their gates on `icmp`, about 1 V below VDDA. They keep the latch kick on `pre_p` and `pre_n` off the drains of the wide pair, whose gate-drain capacitance would carry it into the OTA outputs. In power-down `icmp` is at vdda, so the cascodes stay on and hold the nodes between them and the pair. At ss_cold, the tightest corner, the pair has 0.35 V across it and the cascodes 0.66 V (0.72 V and 0.59 V at tt).

The latch outputs drive one small inverter each (`set` and `reset`) before the hold. We first tied the NAND latch inputs straight to the latch outputs. The gate load on each latch output then depended on the held state, and a 1 mV input was decided wrongly at tt. With equal inverter loads the threshold is within one step of the testbench ramp in both directions.

The hold is a cross-coupled inverter pair with 0.4 um PMOS. `set` and `reset` each pull one side low through a single 1 um NMOS, which overpowers the PMOS and flips the pair. It replaces a NOR set-reset latch whose series PMOS nodes floated while their stacks were off. The new hold has no series stack, and it saves two MOS.

The strobe rises at the rising clk edge and stays high through phi1, until p2 rises. The StrongARM must therefore hold its decision while the OTA outputs jump at autozero. A regenerated StrongARM does this without current, and its input pair stays on because the preamplifier outputs stay near 2 V. The decision testbench checks it with a 0.8 V differential jump on the inputs 10 ns after every strobe edge, with the sign alternating from cycle to cycle, and reads `bit` again 15 ns and 3 ns before the strobe falls.

We met three failures on the way to the present preamplifier:

- The first preamplifier had a 4/1 um pair and 1/4 um loads (gain 4.4). In a scratch DC sweep of the preamplifier with the kit's mismatch models (seeds 1 to 30, tt) the pair and loads alone gave 5.4 mV of offset (one sigma) and up to 9.7 mV, and the latch offset came on top. In scratch runs of the present decision testbench with the same seeds, 3 of 30 samples failed, with a worst reading of 12.5 mV and a standard deviation of 5.2 mV. The pair and the loads were enlarged as described above.
- The 20/4 um pair without cascodes met the threshold (worst 5.25 mV of 30 samples at tt, in scratch runs of the same testbench with the kit's mismatch models and seeds 1 to 30), but it raised the differential charge at the strobe from 8e-5 fC to 4.1e-3 fC at tt and 4.8e-3 fC at ff_hot, and the differential charge at the reset to 7.1e-3 fC at ff_hot, above the kick budget of 0.006 fC a cycle. The latch kick reached the inputs through the gate-drain capacitance of the pair, and it grew with the pair's width: 10/8 and 12/6 um pairs gave 5e-4 and 8e-4 fC at tt, with less gain. The cascodes bring it to 2.6e-4 fC with the full pair.
- With the earlier comparator and a 0.1 ns step cap, the decision testbench stopped at ff_hot at 46 us with a step too small, where a ramp corner met a strobe edge. The ramp corners now sit in the reset half of a cycle, and the step cap is 0.5 ns. With the earlier comparator the 0.5 ns cap gave the same figures as the 0.1 ns cap (decision time 0.926 ns at tt, 1.078 ns at ss_cold, 0.935 against 0.934 ns at ff_hot, and equal thresholds, hold errors and active currents), and a run takes about 40 s instead of 170 s.

## Phases

Every edge of a cycle falls in one of five bursts. At the rising clk edge the strobe rises. One gap later p2 and p2d open, and one gap after that p1 and p1d close. The falling clk edge opens p1 and p1d, and one gap later p2 and p2d close and the strobe falls. The block has no other switching instant, so the whole-macro transient follows five bursts a cycle instead of the ten of the first cut.

- A gap cell delays the opening of p2 after the strobe. The latch kick reaches the OTA outputs through the preamplifier while Ci is still in the loop, and settles before ci opens.
- A NOR pair gives the non-overlap. Each NOR reads the other phase through a gap cell, which delays only the falling phase.
- In a gap cell a long PMOS (0.3/6 um) charges 14 fF of cap_cmim, so the ramp is close to linear and costs the simulator few steps. An inverter reads the ramp, and a small PMOS on its output pulls the ramp to the rail once it flips, so the edge that leaves the cell is regenerative. The rising input resets the ramp at once through a wide NMOS.
- p1d and p2d are p1 and p2 through four more inverters, about 0.5 ns later on both edges, so the summing-node switches open before the plate switches. They keep the gap of the pair.
- `stb` is `clk` or not p2. It rises at the rising clk edge while p2 is still closed, and falls only when p2 closes again. The latch reset kick therefore lands in the closed loop early in phi2, never while a summing-node switch opens.
- Each NOR has a small NMOS that holds its PMOS stack node low while the outer input is high, so no node floats.

With `clk` held high, as the idle logic holds it, the block rests with p1 and p1d high and draws only leakage.

We replaced the first cut's phases, which set a 65 ns phi2 extension, a 20 ns delayed pair and two gaps by rppd and cap_cmim delays read by long inverters. Its slow ramps and separate instants took about half of the whole macro's time steps (design notes, integration). Two failures on the way:

- A Schmitt trigger in the gap cell pushed its internal node to -0.28 V when it flipped, so the cell now uses the inverter with the feedback PMOS.
- With p2 opening only 0.7 ns after the strobe, as in a first version with four bursts, the offset bench gave 6.5 aC a cycle at ss_cold and 2.97 V, 10.5 and 13.8 aC at tt and 15.5 aC at ff_hot and 3.63 V (up to 25.9 uV against the 30 uV row), where the first cut had about 4 aC. A scratch copy of the same deck with the p2 opening one gap after the strobe gave 1.9 aC a cycle at ff_hot and 3.63 V. The gap costs one more burst a cycle.

## Switch drive

Every output is one static gate sized for its load. Where a switch needs both polarities, the second comes from one inverter on the gate output, or, for `selc`, from equal inverters on both nodes of its hold. The phases, `run`, `chop` and `bit` arrive with their complements, so the block makes none of its own. It has 93 MOS (65 before the chopped conversion).

The chop state swaps the roles of the two delayed phases for the sensor selects and the reference plate. Four transmission-gate muxes form `ret` (p2d in state 0, p1d in state 1), the phase that sets the high-current select and returns the plate, and `thr` (p1d in state 0, p2d in state 1), the phase that clears the select and throws the plate, each with its complement. `chop` changes only at a window boundary, one gap before p2 opens, so the muxes never switch while a phase moves and add no switching instant.

| output | function | load in the testbench |
|---|---|---|
| `az`, `az_n` | p1 | 50 fF |
| `ci`, `ci_n` | p2 or (p1 and clear) | 50 fF |
| `rv`, `rv_n` | run and throw_bit and thr | 50 fF |
| `rg` | ret or not run or (thr and not throw_bit) | 50 fF |
| `selb`, `selb_n` | mode or hold_b | 100 fF |
| `selc`, `selc_n` | hold_c | 100 fF |

`throw_bit` comes from a transmission-gate latch that is open while `ret` is high and holds `bit` in state 0 and `bit_n` in state 1. In state 1 the plate is thrown in phi2, but the comparator decides again at the strobe, before p2 opens, so the throw must read a decision held from phi1. The plate then adds charge when the latched bit is 1, and the logic counts the decision inverted. In state 0 the latch is open in phi2, passes the new decision well before the throw in phi1, and the plate moves as before.

`hold_b` is set while `ret` and run are high, and `hold_c` while `ret`, run and mode are high. Both are cleared while `thr` is high or run is low. The high-current select therefore rises only at the rising edge of `ret` and falls only at the rising edge of `thr`, or as soon as run falls. In state 0 that is the rising edge of p2d and of p1d, about 0.5 ns after p2 and p1, and in state 1 the other way round. A change of mode at the rising clk edge does not move `selc` before `thr` or `ret` rises. `rg_n` was dropped, since `rg` drives NMOS only.

Each hold is a cross-coupled pair with weak PMOS, set through an NMOS stack and cleared by single NMOS. run, mode and chop arrive through their level shifters 1.1 to 2.7 ns after the rising clk edge, while p2d is still high, so in that overlap a hold or the latch can move: run rising in state 0 sets `hold_b`, and a change of chop swaps `ret` and `thr` under a high p2d. The testbench shows each of these. They are harmless because the logic changes run, mode and chop only together with clear, so the charge they move lands on a Ci that the next phi1 empties. The comparator has taken the part's last decision at the strobe about 1 ns earlier, and the disturbance reaches it only through the sense node, the OTA and the preamplifier.

The testbench sweeps the 256 states of the other eight inputs with chop low, then runs twenty clk cycles. chop rises with the tenth cycle and falls with the twentieth. bit changes at each clk edge, and run, mode, clear and chop change 1 ns later with the fall of p2, so the new levels overlap p2d for 1 ns. A model of the holds and the latch in the control block checks every output four times a cycle. Where the overlap would change a hold or the latch, the model treats the state as a race and leaves it unchecked until its next set, clear or opening. Each select must stay flat outside the edges that set and clear it, unless the model moves it at the clk edge, and `rv`, `rv_n` and `rg` must stay flat while bit changes before p2d falls. The stack extremes include the mux outputs and the latch's storage node, which sit between pass gates.

Every node inside a series stack has a small device to its stack's rail, gated by the complement of the device between the node and the output. The set stack nodes of the holds are held high instead, so that `ret` rising shares no charge onto the hold nodes.

The array's steering switches are PMOS, so a falling select turns one on. The select drivers fall fast (about 0.4 ns) and rise slowly (1.5 ns at ss_cold), so each unit cell's pair of switches makes before it breaks. With equal edges the cell node could float for a moment with its cascode current source pushing into it. The change did not remove the stops of the full-length whole-macro transients (design notes, integration).

We met two failures on the way:

- The first version held the nodes of the NMOS stacks high, through PMOS gated by the device below. In the three-device stacks the upper node then reached its hold only through an NMOS, which cannot pass a high level. `rv_low1` and `rg_low1` floated and were pushed to 4.1 V at tt by gate coupling. These nodes are now held low by NMOS.
- With 0.3 um holds, the gate edges of the wide stack devices still pushed their nodes up to 0.25 V past VDDA. The holds are now 1.2 um (NMOS) and 2 um (PMOS).

## Level shifters

`level_up` is a cross-coupled pair of long sg13_hv PMOS keepers (0.5/1.5 um) with 4 um sg13_hv NMOS pull-downs, driven by `in` and by its complement from a thin-oxide inverter on VDDD. Two sg13_hv inverters drive `out` and `out_n`.

`level_down` is an sg13_hv inverter supplied from VDDD, followed by a thin-oxide inverter. Only the sg13_hv gates see VDDA. The `vdda` pin is not used inside.

## Ports

| block | port line |
|---|---|
| comparator | `comparator vdda vssa inp inn stb icmp en enb bit bit_n` |
| level_up | `level_up in out out_n vddd vdda vss` |
| level_down | `level_down in out vddd vdda vss` |
| phases | `phases vdda vssa clk p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n stb` |
| switch_drive | `switch_drive vdda vssa p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n run run_n mode chop chop_n clear bit bit_n az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n` |

## Results

All figures are from the schematic at the three corners, without mismatch unless stated.

| bench | figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| phases_timing | strobe after clk rise (ns) | 0.30 | 0.34 | 0.28 | |
| phases_timing | p2 open after the strobe (ns) | 7.5 | 7.9 | 7.9 | |
| phases_timing | gap p2 to p1, 10% levels (ns) | 7.0 | 7.4 | 7.4 | at least 5 at ff_hot |
| phases_timing | gap p1 to p2, 10% levels (ns) | 7.0 | 7.4 | 7.4 | at least 5 at ff_hot |
| phases_timing | gap p2d to p1d and p1d to p2d (ns) | 7.0, 7.1 | 7.4, 7.4 | 7.4, 7.4 | |
| phases_timing | p1d, p2d after p1, p2, both edges (ns) | 0.45 to 0.46 | 0.52 to 0.54 | 0.43 | |
| phases_timing | slowest 10 to 90% edge, 15 and 30 fF loads (ns) | 0.39 | 0.47 | 0.37 | 2 |
| phases_timing | NOR stack and ramp nodes, min (V) and max above VDDA (V) | -0.18, 0.13 | -0.16, 0.13 | -0.20, 0.11 | |
| phases_timing | VDDA current, 1 MHz (uA) | 1.73 | 1.45 | 2.06 | |
| phases_timing | VDDA current, clk held high (nA) | 0.005 | 0.0001 | 5.2 | |
| comparator_decision | decision time, 1 mV (ns) | 0.91 | 1.07 | 0.91 | 50 |
| comparator_decision | threshold, up and down ramps (mV) | +0.25, -0.25 | +0.25, -0.25 | +0.25, -0.25 | within 10 |
| comparator_decision | threshold under mismatch, worst of 30 samples and both ramps (mV) | 5.25 | | | 10 |
| comparator_decision | bit moved by a 0.8 V jump with the strobe high (cycles) | 0 | 0 | 0 | 0 |
| comparator_decision | hold nodes, `set` and `reset`, min to max (V) | -0.060 to 3.31 | -0.052 to 2.99 | -0.066 to 3.64 | |
| comparator_decision | VDDA current with the 2 uA reference (uA) | 4.31 | 4.26 | 4.36 | |
| comparator_decision | VDDA current, 0.8 to 1.8 us after en falls (nA) | 5.3 | 5.1 | 7.1 | |
| comparator_kick | common-mode charge a side at the strobe (fC) | -0.015 | -0.0097 | -0.022 | |
| comparator_kick | differential charge at the strobe (fC) | -2.6e-4 | -1.7e-4 | -3.7e-4 | |
| comparator_kick | differential charge at the reset (fC) | 3.7e-4 | 2.2e-4 | 5.3e-4 | |
| comparator_kick | peak input step (mV) | 0.12 | 0.089 | 0.145 | |
| comparator_kick | hold nodes, `set` and `reset`, min to max (V) | -0.060 to 3.32 | -0.051 to 2.99 | -0.066 to 3.64 | |
| switch_drive | logic errors (256 states, nine clocked cycles) | 0 | 0 | 0 | 0 |
| switch_drive | slowest 10 to 90% edge, 50 fF and 100 fF loads (ns) | 1.17 | 1.52 | 1.01 | 2 |
| switch_drive | stack nodes, min to max (V) | -0.086 to 3.39 | -0.069 to 3.06 | -0.112 to 3.73 | -0.1 to VDDA + 0.1 |
| switch_drive | VDDA current, held in phi2 (nA) | 0.005 | 0.00006 | 5.1 | |
| level_shift | level_up delay, slower edge (ns) | 1.40 | 1.63 | 1.42 | 20 |
| level_shift | level_down delay, slower edge (ns) | 0.54 | 0.85 | 0.46 | |
| level_shift | VDDA current, settled (nA) | 0.002 | 0.00002 | 1.7 | |

The comparator rows come from `signoff sim` of the two comparator testbenches at the three corners, on the present schematic with its wire loads. The threshold under mismatch comes from the decision testbench in `signoff sim` with `--samples 30` at tt (seeds 1 to 30, schematic). The worst reading of either ramp is 5.25 mV (sample 13) against the 10 mV that the architecture note (Budgets) gives the comparator threshold. The midpoint of the two ramps lies between -4.5 and +2.5 mV, with a mean of -0.48 mV and a standard deviation of 1.63 mV, and no sample moved `bit` in the hold test. The ramps step 1 mV a cycle within 10 mV of zero and 2 mV out to 18 mV, so each reading lies up to one step beyond the threshold. A threshold beyond the ramp reads as 1000 mV with its sign. In copies of the testbench with the inputs offset by 5 mV the threshold read 5.0 mV (5.25 and 4.75 mV on the two ramps), and with 25 mV of either sign it read 1000 and -1000 mV.

The 1 mV decision test is only meaningful for a device whose threshold lies within 1 mV, so its time is given for the nominal device. Under mismatch it reads a later crossing, up to 18 us.

The VDDA current with en low is read 0.8 to 1.8 us after en falls, while the larger preamplifier is still discharging. In a longer copy of the testbench at ss_cold it fell from 5.1 nA there to 0.19 nA 6 us later.

The level_up delay at ss_cold with VDDA at 3.63 V (`--at vdd=3.63`) is 1.50 ns. The kick source is 10 kOhm and 300 fF on each input.

## Benches

| bench | deck |
|---|---|
| comparator_decision | `benches/block/comparator_decision.sp` |
| comparator_kick | `benches/block/comparator_kick.sp` |
| phases_timing | `benches/block/phases_timing.sp` |
| switch_drive | `benches/block/switch_drive.sp` |
| level_shift | `benches/block/level_shift.sp` |

The level_shift deck drives `level_up` from an sg13g2_buf_1 on VDDD. signoff drops the deck's own `.include` of the standard-cell file, but it finds the cell by name and adds it to `cells.spice`, so the deck runs unchanged. `.param` values such as `vdd_logic` are not vectors in `.control`, so the decks read the supply levels from the supply nodes. Vectors made before `linearize` stay in the old plot and must be printed first.
