# Clocking, comparator and level shifters

These blocks turn the 1.2 V control lines into the 3.3 V phases and switch gates of the integrator, and return the comparator decision to the logic. Every device on VDDA is sg13_hv, and no block draws static current except the comparator preamplifier.

## Comparator

The comparator has three stages:

- A continuous NMOS-input preamplifier with diode-connected PMOS loads (1 uA tail, gain about 4). It keeps the latch away from the OTA outputs.
- A StrongARM latch clocked by `stb`. It evaluates while `stb` is high and is reset while `stb` is low.
- A NOR set-reset latch that holds `bit` and `bit_n` through the next cycle, since both latch outputs are high during reset.

The 2 uA on `icmp` lands on a diode-connected PMOS. A half-size mirror feeds the 1 uA NMOS diode that biases the tail. When `en` is low, `icmp` is pulled to vdda and the NMOS gate line to vssa.

The latch outputs drive one small inverter each before the set-reset latch. We first tied the NAND latch inputs straight to the latch outputs. The gate load on each latch output then depended on the held state, and a 1 mV input was decided wrongly at tt. With equal inverter loads the threshold is within the 0.5 mV step of the bench in both ramp directions.

## Phases

`stb` is `clk` gated by p2 (a NAND and an inverter), so the latch decides at the rising clk edge and is reset when p2 opens. A phi1 request is the AND of `clk` and `clk` delayed by about 65 ns, so phi2 opens about 65 ns after the strobe and closes as soon as `clk` falls. A NOR pair with RC delays in its cross-coupling gives the non-overlap gap. The delayed phases come from the request delayed by about 20 ns, through a second NOR pair with its own shorter gap. Because of this second pair `p1d` and `p2d` never overlap, even when the delay cell is faster on one edge than on the other.

Each delay is an rppd resistor into a cap_cmim capacitor, read by a long-channel inverter (4 um) to keep the crowbar current small on the slow ramp. The inverter PMOS is sized for a mid-rail threshold, so rise and fall delays agree within about 2 ns.

| delay | rppd length (w = 0.5 um) | cap_cmim side |
|---|---|---|
| phi2 extension | 680 um | 11.55 um |
| phase delay | 380 um | 8.16 um |
| gap, p1 and p2 | 170 um | 5.77 um |
| gap, p1d and p2d | 100 um | 4.08 um |

Note that the rppd parasitic capacitance roughly doubled the delay we expected from the drawn R and C. The lengths above were set in simulation.

With `clk` held low, the block rests with `p2` and `p2d` high and draws only leakage.

## Switch drive

Each output is one static CMOS gate (inverter, NAND3, AOI21 or AOI211) followed by two output inverters, one for each polarity, so the pair is skewed by one small inverter delay. `bit_n` and `run_n` are made locally. The functions are those of the architecture note.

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
| switch_drive | `switch_drive vdda vssa p1 p2 p1d p2d run mode clear bit az az_n ci ci_n rv rv_n rg rg_n selb selb_n selc selc_n` |

## Results

All figures are from the schematic at the three corners, without mismatch unless stated.

| bench | figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| phases_timing | p2 open after clk rise (ns) | 66.1 | 74.1 | 59.1 | 50 to 100 |
| phases_timing | gap p2 to p1, 10% levels (ns) | 7.3 | 8.3 | 6.6 | at least 5 at ff_hot |
| phases_timing | gap p1 to p2, 10% levels (ns) | 7.3 | 8.3 | 6.7 | at least 5 at ff_hot |
| phases_timing | gap p1d and p2d (ns) | 3.6 | 3.9 | 3.4 | |
| phases_timing | p1d, p2d delay, min to max (ns) | 19.4 to 23.7 | 21.3 to 27.8 | 17.4 to 21.2 | 15 to 30 |
| phases_timing | VDDA current, 1 MHz, 150 fF load (uA) | 3.5 | 2.9 | 4.2 | |
| phases_timing | VDDA current, clk held low (nA) | 0.24 | 1.1 | 4.7 | |
| comparator_decision | decision time, 1 mV (ns) | 0.76 | 0.87 | 0.78 | 50 |
| comparator_decision | threshold, up and down ramps (mV) | +0.25, -0.25 | +0.25, -0.25 | +0.25, -0.25 | within 10 |
| comparator_decision | VDDA current with the 2 uA reference (uA) | 4.3 | 4.2 | 4.3 | |
| comparator_decision | VDDA current, en low (nA) | 0.47 | 0.38 | 2.3 | |
| comparator_kick | common-mode charge a side at the strobe (fC) | -0.030 | -0.018 | -0.041 | |
| comparator_kick | differential charge at the strobe (fC) | 6e-5 | 1e-4 | 4e-6 | |
| comparator_kick | peak input step (mV) | 0.28 | 0.21 | 0.34 | |
| switch_drive | wrong outputs over 256 input states | 0 | 0 | 0 | 0 |
| switch_drive | slowest 10 to 90% edge into 50 fF (ns) | 0.50 | 0.62 | 0.47 | 5 |
| level_shift | level_up delay, slower edge (ns) | 1.40 | 1.63 | 1.42 | 20 |
| level_shift | level_down delay, slower edge (ns) | 0.54 | 0.85 | 0.46 | |
| level_shift | VDDA current, settled (nA) | 0.002 | 0.00002 | 1.7 | |

We ran two mismatch samples of the comparator at tt. One put the threshold at +1.5 mV, and the other decided 1 through the whole ramp down to -5 mV, so its offset is beyond 5 mV. The 1 mV decision test and the 5 mV ramp only hold for the nominal device, and the offset under mismatch is still open. A larger preamplifier input pair and more preamplifier gain are the first steps.

The level_up delay at ss_cold with VDDA at 3.63 V (`--at vdd=3.63`) is 1.50 ns. The kick source is 10 kOhm and 300 fF on each input, and the threshold step of the ramp is 0.5 mV.

## Benches

| bench | deck |
|---|---|
| comparator_decision | `benches/block/comparator_decision.sp` |
| comparator_kick | `benches/block/comparator_kick.sp` |
| phases_timing | `benches/block/phases_timing.sp` |
| switch_drive | `benches/block/switch_drive.sp` |
| level_shift | `benches/block/level_shift.sp` |

The level_shift deck drives `level_up` from an sg13g2_buf_1 on VDDD. signoff drops the deck's own `.include` of the standard-cell file, but it finds the cell by name and adds it to `cells.spice`, so the deck runs unchanged. `.param` values such as `vdd_logic` are not vectors in `.control`, so the decks read the supply levels from the supply nodes. Vectors made before `linearize` stay in the old plot and must be printed first.
