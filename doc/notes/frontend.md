# Sensor front end

The front end is the bias block and the sensor core. The bias is a beta multiplier on rppd (K = 4, 0.25 uA a branch at tt) whose NMOS line also sinks `iota` and `icmp`. The unit array gate line `vgu` comes from a replica of one unit cell (unit device and cascode) carrying 1 uA, and a wide PMOS follower drives the line so that the array's gates do not load the replica. The cascode line `vcas` is a long diode-connected PMOS that puts the unit drain about 1.2 V below VDDA. `vcm` is one long NMOS diode biased near its zero-TC point.

The sensor core holds one npn13G2 and ten unit cells. Each cell is a W/L = 3u/44u PMOS (132 um2, about 1 V overdrive), a cascode and a pair of steering switches. The switches sit in the cell's own well, tied to the cell node, so the drain junction at `force` sees almost no reverse bias. Nine diode-connected npn13G2 copies on `dump` hold it at the `force` voltage of the 1 uA state.

## Ports

| block | port line |
|---|---|
| bias | `.subckt bias vdda vssa en enb iota icmp vcm vgu vcas` |
| sensor_core | `.subckt sensor_core vdda vssa force sense emit selb selb_n selc selc_n vgu vcas` |

`vgu` and `vcas` are the bias lines to the array. Both are clamped to VDDA when `en` is low, as are `vgpb` and the follower gate. `vgn`, the start-up node and `vcm` are clamped to VSSA.

## Trim and curvature

`scripts/trim.tcl` runs one ngspice deck per corner, sample and supply. It sweeps V(sense) from -40 to 125 C in the 1, 3 and 10 uA states at 3.3 V, at the corner supply, and at the corner supply with 100 Ohm of rsil in the emitter return. The gain word is found at 25 C and 3.3 V and kept for the other sweeps. The curvature constant in `rtl/curvature.svh` is fitted by `scripts/fit_curvature.tcl` at tt without mismatch (K = 1.566e-4 per kelvin, CURV_K2 = 10511).

The leakage figure is the sum of the magnitudes of the drain currents of every switch that is off and touches the force path in the 1 uA state (nine force switches and the dump switch of cell A), plus the npn's collector-substrate current through its substrate resistor, at 125 C. The trim bench finds those switches in the netlist it simulates by their connections (drain on `force` or `dump`, gate on `selb_n`, `selc_n` or `vdda`), because an extraction numbers its devices afresh, so the figure reads the same devices on the schematic and on the extracted core.

## Results

All figures are from the schematic.

| bench | corner | supply | figure | value |
|---|---|---|---|---|
| trim | tt | 2.97 / 3.63 | error_c | 0.104 / 0.104 C |
| trim | ss_cold | 2.97 / 3.63 | error_c | 0.101 / 0.101 C |
| trim | ff_hot | 2.97 / 3.63 | error_c | 0.103 / 0.103 C |
| trim | ff_hot, 2 samples | 2.97 / 3.63 | error_c, worst | 0.116 / 0.114 C |
| trim | all nominal | both | rs_shift_c | at most 0.00002 C |
| trim | ff_hot, 2 samples | 2.97 / 3.63 | rs_shift_c, worst | 0.0039 C |
| trim | every run | both | leak_force_pa | 92 to 95 pA nominal, up to 105 pA with mismatch |
| bias_wake | ss_cold / tt / ff_hot | corner | settle_us (1% of final, sensor and iota) | 5.7 / 5.8 / 5.4 us |
| bias_wake | ff_hot | 3.63 | power-down IVDDA | 1.9 nA |
| bias_wake | tt | 3.3 | IVDDA, bias and 10 uA state | 18.6 uA (array 9.25 uA, iota 4.79 uA) |

The npn's own collector-substrate current is 85 pA of the leakage at 125 C. The output resistance of a cell, seen at `force` in the 1 uA state at ff_hot, was about 14 GOhm in a scratch DC sweep. `vcm` measured 1.41 V (ss_cold), 1.45 V (tt) and 1.59 V (ff_hot) at the corner temperatures only.

## Recovered points in the trim sweeps

The trim log shows "the temperature limiting function received NaN" once, followed by gmin stepping. Newton fails at the first three points (-40, -35 and -30 C) of every `dc temp` sweep in the deck, in each state (1, 3 and 10 uA) and each run (nominal, supply and series), and ngspice recovers those points by gmin stepping. We located the points at tt. The deck needs gmin stepping 27 times at every corner, and once more for the leakage point. In the failed iterates the thermal node of the sensor's self-heating network goes to NaN. ngspice prints the notice once per process, on stderr and so at the top of the log, and it belongs to the first sweep (nominal, 1 uA, -40 C). A sweep run in a process of its own shows it at -40 C every time.

Self-heating is not the cause. With `selft=0` on the sensor the same three points fail, without the NaN. With every npn13G2 replaced by a resistor only the first point of a sweep fails, and the sensor npn alone brings back the other two. A `.nodeset` of `sense`, `force` and `dump` near the solution lets the first point converge directly, but the next two still fail. We kept the deck unchanged and checked the recovered points instead, on scratch copies of the trim deck (schematic core of commit 6506ec0 with self-heating off in the dump replicas, tt at 3.3 V, ss_cold at 2.97 V, ff_hot at 3.63 V):

| check | tt | ss_cold | ff_hot |
|---|---|---|---|
| V(sense) against the same sweeps run from 125 down to -40 C, where -40 to -30 C are reached by continuation, worst point | 3.5 nV | 7.2 nV | 12.1 nV |
| V(sense) against the same deck with reltol 1e-7, worst point | 3.5 nV | 6.5 nV | 3.9 nV |
| self-heating shift of V(sense) at -40 C, 1 / 3 / 10 uA states | -9.6 / -27.6 / -87.0 uV | -8.4 / -24.0 / -75.5 uV | -11.2 / -32.1 / -101.2 uV |
| self-heating shift of dV310 at -40 C | -59.4 uV | -51.5 uV | -69.1 uV |
| trimmed reading with self-heating less without, at -40 / 25 / 125 C | -0.007 / -0.002 / 0.008 C | -0.005 / -0.001 / 0.008 C | -0.010 / -0.004 / 0.007 C |

The shift is V(sense) less that of the same deck with `selft=0` and reltol 1e-7. The reference needs the tight setting, because with the bench's reltol of 1e-4 the `selft=0` sweeps differ by up to 31 uV between the two sweep directions, while the sweeps with self-heating agree within 12 nV. At every point the shift equals the rise of the thermal node times dVBE/dT at constant current within 4.6%, and the ratio moves smoothly from 1.04 at -40 C to 0.97 at 125 C with no step between the recovered points and the rest. The recovered points are therefore the operating points of the model. The extracted core, with self-heating in its dump replicas as well, shows the same pattern at tt (28 gmin steppings and one NaN notice), and its recovered points agree with the reverse sweep within 3.5 nV.

In the 10 uA state the array delivers 8.1 uA at -40 C at tt, the sensor warms by 73 mK and dVBE/dT is -1.13 mV/K. Self-heating then acts like -10.5 Ohm in series, about 59 uV of dV310, where the architecture note estimates 16 Ohm and 110 uV. Like a series resistance it largely cancels in the combined delta-VBE, and it moves the trimmed reading by 0.01 C at most.

## Design notes

- A first vcm of two stacked NMOS diodes at low overdrive moved from 1.50 V (ff_hot) to 1.83 V (ss_cold). A single long NMOS diode biased near its zero-TC current density holds 1.41 to 1.59 V instead.
- The first unit drain bias left the unit device at 0.8 V across it with about 1 V of overdrive, so it was in triode at tt. The cascode diode was made longer to put the drain about 1.2 V below VDDA.
- With switch wells on VDDA the force switch needed about 1.4 V of source voltage at ss_cold because of body effect. The switches now sit in the cell's own well.
- The wake took 13 us at ss_cold because the NMOS mirror line carried about 670 um2 of gate at 0.25 uA and the beta multiplier's slow mode set the tail. Halving L on the NMOS and PMOS mirror lines at the same W/L cut the gate area by four and the wake to under 6 us. L = 2u was tried first and made the core current spread by a factor of 4.8 across corners, so the mirrors stay at 4u.
- The sensor npn stalled the transient at the en edge at ff_hot ("timestep too small"). The wake deck sets gmin to 1e-13, which lets it run. Self-heating is on in the sensor and in the dump replicas, as in the kit's model, since the extracted core carries no per-device setting.

## Not run

- Mismatch beyond two samples. The crossings of the corners are in the design notes (crossings).
- sigma(I)/I of the unit cell was not measured; the size follows the kit's mismatch coefficients.
- Wake and power-down at the supply extremes other than the corner's own.
