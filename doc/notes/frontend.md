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

The leakage figure is the sum of the magnitudes of the drain currents of every switch that is off and touches the force path in the 1 uA state (nine force switches and the dump switch of cell A), plus the npn's collector-substrate current through its substrate resistor, at 125 C. It reads the devices by their schematic names, so it must be revisited once the core is extracted.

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

## Design notes

- A first vcm of two stacked NMOS diodes at low overdrive moved from 1.50 V (ff_hot) to 1.83 V (ss_cold). A single long NMOS diode biased near its zero-TC current density holds 1.41 to 1.59 V instead.
- The first unit drain bias left the unit device at 0.8 V across it with about 1 V of overdrive, so it was in triode at tt. The cascode diode was made longer to put the drain about 1.2 V below VDDA.
- With switch wells on VDDA the force switch needed about 1.4 V of source voltage at ss_cold because of body effect. The switches now sit in the cell's own well.
- The wake took 13 us at ss_cold because the NMOS mirror line carried about 670 um2 of gate at 0.25 uA and the beta multiplier's slow mode set the tail. Halving L on the NMOS and PMOS mirror lines at the same W/L cut the gate area by four and the wake to under 6 us. L = 2u was tried first and made the core current spread by a factor of 4.8 across corners, so the mirrors stay at 4u.
- The sensor npn stalled the transient at the en edge at ff_hot ("timestep too small"). The wake deck sets gmin to 1e-13, which lets it run. Self-heating is left on in the sensor and turned off in the dump replicas, which carry no current in the 10 uA state.

## Not run

- Mismatch beyond two samples, and the crossings of the corners.
- sigma(I)/I of the unit cell was not measured; the size follows the kit's mismatch coefficients.
- Wake and power-down at the supply extremes other than the corner's own.
