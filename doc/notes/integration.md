# Integration of the whole macro

The analog top `therm_analog` joins the blocks, and the benches run it with the logic in ngspice's d_cosim (Icarus). The logic's outputs leave through kit buffers (sg13g2_buf_2) on VDDD, as the synthesised logic's output cells would drive the macro, and CLK, EN and VREF arrive through source impedances with 2 ns edges.

## Design failures met

- The first benches wired the kit buffers with their input first. The kit's cells put the output first (`X A VDD VSS`), so every logic line was driven backwards and VDDD drew 0.6 mA. The instances now follow the kit's order.
- The DC operating point of the whole macro does not converge (gmin and source stepping fail), with or without the npn13G2 devices. Every whole-macro bench therefore starts from zero with `uic`, ramps the supplies in 1 us and lets the macro settle before EN or the conversion starts.
- The comparator was reset at the falling clk edge, the same instant as the autozero switches open. Its reset kick then stayed on the summing nodes. The strobe is now clk gated by p2, so the latch decides at the rising clk edge and is reset when p2 opens, while neither summing node is joined to an output. The offset bench moved from 783 to 684 uV at 2.97 V and from 887 to 755 uV at 3.63 V (tt, standalone runs), so this was one part of the offset and not the main one.
- Force and sense were first one net. The sense route now meets the force route only at the npn (about 28 Ohm each, drawn as the kit's rsil), which is what the layout will have and keeps the force route's drop out of the sampled voltage.

- The reset test in Icarus found `aclk` unknown while EN was low and CLK was unknown, because nothing cleared the clock-gate latch. EN now clears the latch, so `aclk` stays low in power-down whatever CLK does.

## Simulator settings

- Whole-macro transients stopped with "timestep too small" at random points, every 10 to 90 us of simulated time. Two causes were separated (numerics notes). A pulse clock source left Newton failing at the first step after an edge breakpoint, so the benches now drive CLK with a sine that the kit buffer or the logic's input bridge squares. The other stops, near clock edges and naming the sensor npn13G2, became rare with `trtol=1` and the default gmin of 1e-12, which the configuration now sets for every bench. Their cause was not found.
- With XSPICE devices in the circuit ngspice lowers trtol to 1 by itself, which the convert bench keeps.
- The kit's npn13G2 card sets `ikp` to `.00E-04`, which is zero, where the npn13G2l and npn13G2v cards have 1.00E-04. A local copy with the value restored moved a stop but did not remove it, so it is not the cause, and the kit is used as installed.

## Run time of the whole-macro transient (design failure, open)

The architecture note plans at most 10 minutes a corner for the whole-macro transient (design review R7). On the machine of 2026-12-21 the 292 us convert run took 1344 to 1422 s on one thread. On the machine of 2026-12-22, the same commit advanced only 28 to 38 s of CPU a simulated microsecond, so at that rate the run needs about 2.4 hours a corner (a full tt run was started and stopped after 71 minutes to free the cores). CI's run of that commit, on the earlier machine, had already stopped the convert bench at its 40-minute limit. CI runs on the machine of the session that submits, and CI as a whole has 2 hours. The figures below are from scratch copies of the convert deck (tt, 3.3 V, runs of 6 to 10 us unless stated) made on 2026-12-22.

Where the time goes:

- A `perf` profile of a running convert put 44% of the time in the PSP103 evaluation of the kit's OSDI model, about 65% with its pow, log and exp calls. Every MOS is evaluated at every Newton iteration, active or not, and the macro has 388 of them.
- A cycle takes about 1700 accepted steps (6 us run: 7463 accepted and 3226 rejected points, 36939 iterations). Attributing each step to the node that moved most in it, over two cycles, gave phases about half of all steps (its six RC delay cells about 30%), the aclk level shifter 7%, and the switch drivers, the comparator and the integrator the rest.
- A chain of ten sg13_hv inverters takes about 13 steps a transition with the configuration's options; a cycle of the macro switches about 130 nodes, grouped in about ten separate instants (below).
- With the phases block replaced by ideal pulse sources (a diagnostic deck only), a cycle took 15 s instead of about 30 s.

Looser simulator settings, tried on the same deck:

| options added to method=gear reltol=1e-4 gmin=1e-12 trtol=1 | time a cycle | result |
|---|---|---|
| none (the configuration) | 28 to 38 s | passes; the full run passed at all three corners on 2026-12-21 |
| trtol=7 | the same | ngspice lowers trtol to 1 itself when XSPICE devices are present |
| KLU solver | 8% less | not run to the end |
| method=trap | 26% less (35 against 47 s on a loaded machine) | the full tt run stopped at 90.3 us |
| method=trap with KLU and chgtol=2e-14 | 37% less | stopped at 7.3 us |
| reltol=3e-4 | 23 s | not run to the end |
| chgtol=1e-13 | 15 s | full runs stopped at 12.3 us (tt), 4.3 us (ss_cold) and 16.3 us (ff_hot); powerdown at ff_hot at 7.3 us |
| chgtol=3e-13, chgtol=1e-12, reltol=1e-3 | 13 to 21 s | stopped within 8 us |
| chgtol=1e-12 with tmax 2 ns or 5 ns, itl4 4 to 50, rshunt 1e11 or 1e12, gmin 1e-10 | | stopped within 5 us |

Each stop is a step too small, 60 to 85 ns after a rising clock edge (where the phi2 extension fires) or just after a falling one. ngspice names the sensor npn13G2, but the stops stayed with the npn replaced by a plain diode, by a resistor ("cause unrecorded"), with the integrator's input taken off the sense node, with ideal resistors for the two routes and for every rppd, with the B-cell steering held still, and with 1 MOhm on every series-stack node (diagnostic decks only). The npn is named only because it is the first device whose convergence test is read. So the configuration's tolerances stay, and the run time is a design failure of the clocking scheme: too many separate switching instants a cycle (below).

One change was tried and is not taken yet: the logic clocking the analog blocks only from four cycles before the first conversion cycle, instead of through the whole 32-cycle wait, where nothing is converted and whose 28 other cycles cost as much to simulate as converting ones (about 10% of the run). A scratch run at tt with it and the logic's N = 64 (32-cycle D310 half, then a 64-cycle D13 window) gave counts 10 and 19 against ideals of 10.21 and 18.53, but its full convert runs at the three corners (gear, `signoff sim`, side by side with up to two other runs) had not finished when signoff's 115-minute limit stopped them, so the change does not make the run fit and the logic keeps `aclk` running through the wait.

The trapezoidal method took about a quarter fewer steps at the same tolerances (over two clocked cycles before the conversion at tt, 2357 against 3230), but its full run stopped, so the benches keep gear. Of those 2357 steps the phases block took 56%, its six RC delay cells 31%. With the phases block alone over 6 us (7597 accepted points as drawn), an ideal resistor in each delay cell gave 7269, a short inverter in place of the long one 6998, a Schmitt trigger 7534 (at three times the block's supply current), and a bypass transistor that makes the edge whose delay nothing needs fast (fall of the phi2 extension, rise of the four gap cells) 7488, with the block's timing unchanged; plain buffers in place of the delay cells gave 2822. So the steps follow the number of separate switching instants a cycle, about ten clusters of gate transitions at 100 to 200 steps each, which the delays of the non-overlap, the phi2 extension and the delayed pair set apart; neither the ramp nor the detector matters much.

A faster whole-macro run therefore needs fewer separate switching instants a cycle, which is a change of the clocking scheme, not of a cell; it is not built yet. CI runs the three corners of the convert bench side by side with the other benches, so on a machine of two cores, which a later session may have, the run would take about half as long again.

Runs of 2026-12-22 on scratch copies of the tt convert deck (38 us, four runs side by side, analysis time): the present phases block 317 s, a phases block with one RC delay and slow-inverter gaps of 1.3 to 6 ns 239 to 305 s, the same with its delayed pair as buffers of p1 and p2 194 s (gap 2.6 ns) and 226 s (gap 7.6 ns). The first 29 us, with the analog clock gated, cost about 30 s of each. KLU and itl4 = 20 or 50 changed nothing. A perf profile put 54% of the time in the PSP103 model and 17% in libm. The one-RC block with 14 um gap inverters stopped at ff_hot 99 ns into the first clocked cycle ("timestep too small", npn13G2), where the 5 um and buffered variants ran on. None of these was run to the end, so the present block stays.
