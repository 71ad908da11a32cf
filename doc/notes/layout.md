# Sensor core layout

The drawn sensor core is placed by `layout/sensor_core.py` from the kit's own cells: the sg13_hv PMOS from the KLayout PCells of SG13_dev, and the npn13G2 from the fixed cell in `sg13g2_pr.gds`, because the generated npn fails the DRC deck. `make layout` writes `build/layout/sensor_core.gds`. The picture `doc/sensor_core_layout.png` is written from that GDS by `layout/picture.py` (`make doc/sensor_core_layout.png`).

![sensor core](../sensor_core_layout.png)

## Arrangement

The unit cells are stacked as twelve rows, from the bottom D C C C B C A C B C C D, where D is a dummy row. Each row holds one unit device (3u/44u, gate running along the row), its cascode and its steering pair. Every row has the same neighbours along x, so only a gradient along y can unbalance the states.

- A single A cell can't sit on the centre of ten rows. A sits half a pitch above it, and the B pair two rows either side of A, so the 1 and 3 uA states share one centroid and only the 10 uA state lies half a pitch away. A linear gradient of g per pitch then moves the 10:3 ratio by about g/2 and leaves the 3:1 ratio alone.
- A ratio error that does not change with temperature adds a PTAT term to both delta-VBEs, which the one-point gain trim removes.
- The dummy rows repeat a whole unit row with every node on VDDA. signoff's LVS drops them as shorted devices, so the schematic has no dummies.
- The sensor npn and its nine dump replicas form a column left of the array. The sensor is at the top, about 66 um from the nearest select line, with replicas as its neighbours below.

The core is 76.05 um by 103.2 um (7848 um2).

## Wells and wires

All unit devices and cascodes sit in one NWell on VDDA. It is tied at the left end of every row and by a tie strip between rows, because the kit's latch-up rule (LU.a) allows no P+ more than 20 um from a tie and the unit device is 44 um long. Each steering pair has its own NWell tied to its cell node, at least 1.8 um from the VDDA well (NW.b1).

Vertical Metal2 lines cross every row, and each row reaches them by straight horizontal Metal1 lines with one via at the line it belongs to. Gates are contacted on a poly tab below (or, for the dump switch, above) the device.

| line | x (um) | joins |
|---|---|---|
| vdda | -2.4 | unit sources, well ties, dummy gates |
| vgu | 22.3 | unit gates, at the middle of the 44 um gate |
| vcas | 46.74 | cascode gates |
| force | 55.0 | force switch drains |
| dump | 56.2 | dump switch drains, and along the bottom edge to the replicas' collectors and bases |
| selb_n, selb, selc_n, selc | 57.4 to 61.0 | steering gates of B and C |
| vssa | 62.2 | A's force switch gate, substrate tie along the bottom edge, replica emitters |
| vdda (second) | 63.4 | A's dump switch gate, dummy switches, joined to the first by rails in the dummy rows |

Every port is labelled at the top edge, on Metal2, except `sense` on Metal1. `sense` and `emit` leave the sensor npn directly upwards and touch no other line.

## Results

Every figure below is from the extracted layout, from `signoff run signoff/sensor_core.toml -j 2` on the GDS that `make layout` wrote. In this configuration the bias block is the testbench's source of `vgu` and `vcas`. It has no layout, so it is included as a schematic and only the core is judged.

| check | result |
|---|---|
| DRC, the kit's KLayout deck (density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 50 devices and 11 ports match, the 8 dummy devices dropped as shorted |
| extraction, capacitance only | 343 fF of wiring in all |
| temp_error, 30 samples at tt, ss_cold and ff_hot, 2.97 and 3.63 V | 0.240 C worst (ss_cold, 3.63 V), 0.085 to 0.240 C over the 180 runs, against 1.5 C |
| planted fault `c_cell_on_b_select` | caught by LVS |

The trim bench also printed a leakage into `force` at 125 C of 77.1 to 107.6 pA over the same runs, against 150 pA (design review R6).

Wiring capacitance of the nets that the converter sees, summed over every capacitor that touches the net in that run's extracted netlist:

| net | wiring capacitance (fF) |
|---|---|
| sense | 1.29 |
| force | 17.15 |
| dump | 45.88 |

Of the 17.15 fF on `force`, 8.0 fF is to `dump`, which sits near the force voltage, and 2.3 fF is to the four select lines. These are wiring only. The npn's junctions and the switches' drain junctions are in the device models, on top of these figures. Wire resistance was not extracted (parasitics "c").

## Design failures

- The first DRC run found pSD.b (0.31 um) between each unit device and its cascode (0.24 um apart) and between the npn cells (0.29 um apart). The cascode was moved 0.12 um further out and the npn pitch raised to 7.5 um.
- The same run found LU.a at the far end of the 44 um unit devices, which were tied only at the left end of each row. Tie strips between the rows bring every point within 20 um of a tie.
- The trim bench's leakage probes named the schematic's switches (`xcore.xb1.xsf`), which the extracted netlist numbers afresh, so every extracted run stopped with an invalid vector. The bench now finds the off switches in the netlist it simulates by their connections (drain on `force` or `dump`, gate on `selb_n`, `selc_n` or `vdda`) and probes the same devices in schematic and layout.
- With the bias block listed with an empty layout, the temp_error row failed with "bias has no layout yet; met on the schematic". The bias is now a schematic include of this configuration.

## Caveats

- The extracted netlist carries no `selft`, so the extracted `sensor_core` takes no `selft` parameter. The schematic now leaves `selft` at the kit's default on every npn as well, and the whole-macro benches run the extracted core with self-heating on (design notes, integration).
- Not run: wire resistance, antenna and density rules.
