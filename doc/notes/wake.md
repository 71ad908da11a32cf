# Wake and power-down

The whole macro (`analog/therm_analog.sp`) is started from power-down in two benches. `benches/wake.sp` ramps the supplies from zero with EN low, raises EN at 5 us and holds the logic outputs in their idle state (run low, mode high, clear and aclk high). `benches/powerdown.sp` drives the macro from the control logic in `d_cosim`, lets it convert, and drops EN at 50.2 us, mid-cycle. Both start from zero with `uic`, because the macro has no DC operating point that ngspice finds (see below).

## Figures

| figure | definition |
|---|---|
| `settle_us` | time from the EN edge until both the VDDA current and the sensor current stay within 1% of their final values (sensor current read as V(sensor) within kT/q ln 1.01) |
| `ivdda_na` | VDDA current averaged from 20 us after EN falls to the end of the run (70.2 to 92 us) |
| `ivdda_active_ua` | VDDA current averaged over 40 to 50 us while converting |
| `awake_current_ua` | VDDA current at the end of the wake run |

With the bias's start-up device removed (the planted fault `bias_no_startup`), the multiplier stays in its zero state and both currents settle onto leakage, so `settle_us` still met its limit at ff_hot and failed elsewhere only because sub-nA leakage was still drifting at 42 us. The wake bench therefore prints `awake_current_ua`, held to at least 5 uA by a row of its own: 39.5 to 76.1 uA in the CI run of 2026-12-23, 0 to 0.023 uA with the fault.

## Results

All figures are from the schematic of the first cut, with the sensor's self-heating off (`sensor_selft=0`). The README gives those of the present design, whose phases, switch drive and idle state differ.

| bench | corner | figure | value |
|---|---|---|---|
| wake | tt | settle_us (bias / sensor) | 5.34 us (3.41 / 5.34) |
| wake | ss_cold | settle_us (bias / sensor) | 5.18 us (4.00 / 5.18) |
| wake | ff_hot | settle_us (bias / sensor) | 4.85 us (2.97 / 4.85) |
| powerdown | tt | ivdda_na / ivdda_active_ua | 0.25 nA / 59.9 uA |
| powerdown | ss_cold | ivdda_na / ivdda_active_ua | 0.18 nA / 43.4 uA |
| powerdown | ff_hot | ivdda_na / ivdda_active_ua | 20.6 nA / 83.2 uA |
| bias_wake | tt / ss_cold / ff_hot | settle_us | 5.31 / 5.16 / 4.83 us |
| bias_wake | ff_hot | power-down IVDDA of bias and sensor core | 2.1 nA |

At ff_hot the power-down current is flat at about 20.5 nA from 60 us on, and it reads 22 nA before EN first rises, so it is leakage rather than a slow tail. The bias and sensor core account for 2.1 nA of it. We did not split the rest by block. At tt the current is still falling at the end of the run (0.42 nA at 70 us, 0.16 nA at 92 us).

## Design notes

- The wake transient stopped 2.4 ns after the EN edge with "timestep too small", and ngspice named the sensor npn. Removing the npn moved the blame to a dump replica, and removing every npn moved it to the bench's EN node, so the npn was only the victim. The bias and level shifters alone failed the same way, and the failure went away with the start-up pull-up removed. The pull-up was three 0.3/50 um PMOS in series, each gated by enb. The quasi-static PSP model takes a fixed share of a channel's charge from the drain at once, and the nodes between the stack devices had only a few fF of junction to supply it. In a small deck of the stack alone, the first of these nodes went to -14.5 V at a 2 ns enb edge and to -9 V at a 200 ns edge. A short switch above three long devices with their gates on vssa still took an inner node to -29 V in that deck, because the same charge is then pulled when the node above rises.
- The stack is now a short enb switch at VDDA above a single 0.3/150 um PMOS with its gate on VSSA. Its drain `kick` dips to -0.5 V at the edge, where the NMOS drain junctions clamp it. The pull-up current is unchanged (0.20 uA for both in a DC check at tt). By our estimate a real 50 um channel fills from its source in the order of 100 ns, so the old stack would have worked in silicon, but long devices must not be stacked with floating nodes between them while the simulator uses the quasi-static model.
- At ss_cold the wake then stopped at 0.62 us, during the supply ramp, with "the temperature limiting function received NaN" from the sensor npn's self-heating network at zero current. It ran with the sensor removed or with `selft=0`. The benches set `sensor_selft=0`. The sensor's thermal time constant is about 5 ns and its heating at 10 uA is below 0.1 K, so the settling figure does not depend on it.
- At ff_hot the power-down bench stopped at 39.254 us, at the first aclk edge, which comes together with the fall of clear ("trouble with node xmacro.xup_clear.hold_n"). No analog node had moved yet. With the bridge ramps at 0.5 ns instead of 0.2 ns it runs through. The kit buffers behind the bridges set the edges that reach the macro. We did not isolate the cause further.

## DC operating point

The whole macro still has no DC operating point without help. What we found at tt:

- The bias, sensor core, level shifters, phases and switch drive together converge directly with EN high (11.9 uA).
- Adding the integrator (with the comparator replaced by a tie on `bit_h`) breaks it, and the failed solve leaves NaN on nearly every node. In phi2 (aclk low) the summing nodes have no DC path at all, only gates, capacitors and reverse junctions. In phi1 with clear high every node has a path, and the solve still fails.
- Within the integrator, the OTA closed through the autozero switches converges with Cs, Ci, or Cr and its switches added alone, and it fails with Cr and its switches plus either Cs or Ci. Convergence turns on small changes like this, so we read it as a Newton robustness problem in which a model returns NaN at some iterate, rather than one faulty loop.
- With `rshunt=1e12` the whole macro converges by source stepping, but the comparator's output latch sits at its metastable point (both sides at 1.56 V), which draws 316 uA, and the summing nodes are pulled to 0.03 V. `rshunt` would also add leakage to every node in the power-down figure.
- With self-heating on, the sensor npn gives NaN in the DC solve as well.

So the decks keep `uic` and the 1 us supply ramp.
