# Control logic and its flow

`rtl/therm_ctrl.sv` synchronises EN, waits 32 cycles, sequences the four window parts of a chopped conversion (D310 and D13 in chop state 0, then D13 and D310 in state 1, N/2 cycles each), counts the decisions (inverted in state 1), and forms the trimmed code and READY. Its self-checking testbench runs it at the product N around the real-number model (`benches/logic/therm_logic_tb.sv`, the `logic` bench), and the stock OpenROAD flow takes it to a routed layout on sg13g2_stdcell (`flow/`, the `flow` bench).

## Testbench

The logic bench trims by the datasheet's procedure at 25 C and then runs full 16384-cycle conversions from -40 to 125 C every 15 C, with 0 and 100 Ohm in series, and holds each reading to an error budget that it states and computes: the quantisation of the reading and of the trim conversion (each window part within 1 count of its ideal, so 7 x 2 + 2 x 2 = 18 counts of C), the trim word's rounding, TEMP_CODE's truncation, the 273.15 K offset in 1/64 K, and the curvature residual of the fixed correction on the model at tt, computed in real arithmetic from the model's own equations.

It also runs a 40 C ramp through one conversion, EN dropped in the middle of D13 and raised again, a trim word 1% above the one found, and readers in their own clock domain with CLK at 1.1 MHz. The readers follow the read rule with a synchroniser delay of 0 to 1 us drawn for each READY read, and read TEMP_CODE as two bytes at different times while the temperature swaps sign at every update, so that at least 16 bits change. Four readers that break the rule (9 us between READY reads) run beside them to show that a torn word is seen when it happens. READY is checked against its guard on every cycle, and `mode`, `chop` and `clear` against the window schedule.

### Chopped conversion

Since the logic chops, each of the four parts leaves its own residue, and the budget's two quantisation terms grew from 11 to 18 counts of C: 0.230 C for the reading and 0.307 C for the trim conversion, a budget of 0.668 C (it was 0.459 C, and the worst reading 0.125 C off). The bench also counts each part itself from the pins (the decision sampled at the falling CLK edge, inverted while `chop` is high) and holds every part to 1 count of its ideal, D13 and D310 to 2 counts, and the logic's sums to its own part counts.

The offset check runs a second logic and model pair whose model has OFFSET_V = 150 uV, for one conversion at -40 C and one at 125 C beside the first pair. A part's count in state 0 is (L X - c) / VREF with its final state c in (X - VREF, X], and in state 1 (L Y + c') / VREF with c' in (-Y, VREF - Y], where X = 12 (dV + Vos) and Y = 12 (dV - Vos). D13 therefore lies in an open interval two counts wide that does not depend on the offset, so D13 with and without the offset differ by at most 1 count, and so does D310. The bench holds each to that, and the reading to 9 counts of C times the code's slope plus the difference of two truncations, 0.146 C. It also checks that each part moved by 12.29 counts (up in state 0, down in state 1) within 1 count, so the offset is there. Without the cancellation D13 and D310 would each move by 24.6 counts and C by 123.

Run `signoff sim signoff/angle_therm.toml logic --out build/helper_a/logic` in this state of the work tree (uncommitted, on top of 13d96d9): 69 checks (59 before), 0 failures, 64.8 s with the fault run below going beside it. The worst reading was 0.156 C off against the 0.668 C budget, D13 within 1.319 counts of its ideal, D310 within 1.161, every part within 0.659. With the offset, D13 and D310 each moved by at most 1 count, and the reading by -0.094 C at -40 C and 0.016 C at 125 C against 0.146 C.

`tests/faults/chop_stuck.patch` leaves `chop` at 0 in every part. On a patched scratch copy the same bench failed 6 of its 69 checks: at both temperatures D13 and D310 moved by 24 counts against 1 and the reading by 1.531 C and 1.453 C against 0.146 C, 4 of the 8 part moves missed their 12.29 counts, and the window schedule check saw `chop` wrong from the first state-1 part on. The readings without an offset still passed, since the model then converts in state 0 throughout. The sequence test (`make test`, N = 16) checks the chop order, the part lengths, also with a first D310 window of 3 cycles, and the inverted count.

We met these on the way:

- The first offset check read the offset pair's counts after its EN had fallen, which clears them, so D13 "moved" by its whole count (-3668 at -40 C). The counts are now read before EN falls.
- The bench's first part counter filed each part under its mode and chop state. On the chop-stuck copy it filed the state-1 parts as state-0 ones, and the part checks failed for the counter's own reason. Parts are now numbered by their order from the rise of `run`.

## Flow

The flow follows the kit's notes on this machine: both corners repaired (slow 1.08 V 125 C, fast 1.32 V -40 C), the SDC sourced again after the clock tree, leaf clusters of 8 for Liberty's fanout limit, the track pitches and the routing layer adjustment of 0.3, fill cells without decaps. A derate of 5% sits on every cell and net delay in the SDC, and the bench times the routed database with one corner loaded at a time.

We met these on the way:

- The platform reads the clock period for ABC from the SDC with a text match, and `-period $variable` read as zero, so synthesis ran for more than 20 minutes. The SDC sets `clk_period` and the period is a plain expression of it.
- Yosys's own ABC pass inside `synth` ran for over 20 minutes on the multipliers with the default adders. The configuration skips it (`SYNTH_ARGS = -noabc`) and uses Booth multipliers with the area script, which gave 8469 cells in 17 s instead of 13,075.
- The stock `make lvs` exits 0 and writes "LVS not supported on this platform", because the platform leaves `KLAYOUT_LVS_FILE` unset. Magic extracts the final GDS (without coupling capacitance, whose extraction alone took over 10 minutes) and Netgen compares it with a netlist written from the final database with its supply pins. With one NAND input moved to another net in a scratch copy, Netgen reported one unmatched net group.

## Clock gate

`aclk` is `clk | !clock_on`, so it follows the gate latch while `clk` is low. The first version opened the latch while `clk` was low, so a change of the enable in the low phase would have reached `aclk` at once. The enable changes only just after a rising edge, so no glitch was seen, but the first falling `aclk` edge after a request came about 0.5 ns late at the slow corner, through the open latch. The flow's timing report showed it. The latch now opens while `clk` is high and holds through the low phase, as an OR-type clock gate must. OpenSTA then reports the enable path as borrowing about 1 ns of the latch's half cycle, with zero slack, which is why the logic's worst setup slack reads 0 ns at both corners.

## Area

The routed logic has 8125 cells and 83,847 um2 of standard cells, ten times the drawn sensor core. Only 126 cells are flip-flops. The rest is the trim product and the curvature term, which are combinational although a result is formed only once a conversion. A serial multiplier over the 8 cycles after the last window would make the logic several times smaller, and is later work.
