# Control logic and its flow

`rtl/therm_ctrl.sv` synchronises EN, waits 32 cycles, sequences the three windows of a conversion, counts the decisions, and forms the trimmed code and READY. Its self-checking testbench runs it at the product N around the real-number model (`benches/logic/therm_logic_tb.sv`, the `logic` bench), and the stock OpenROAD flow takes it to a routed layout on sg13g2_stdcell (`flow/`, the `flow` bench).

## Testbench

The logic bench trims by the datasheet's procedure at 25 C and then runs full 16384-cycle conversions from -40 to 125 C every 15 C, with 0 and 100 Ohm in series, and holds each reading to an error budget that it states and computes: the quantisation of the reading and of the trim conversion (each window within 1 count of its ideal), the trim word's rounding, TEMP_CODE's truncation, the 273.15 K offset in 1/64 K, and the curvature residual of the fixed correction on the model at tt, computed in real arithmetic from the model's own equations. The budget is 0.459 C, and the worst reading was 0.125 C off.

It also runs a 40 C ramp through one conversion, EN dropped in the middle of D13 and raised again, a trim word 1% above the one found, and readers in their own clock domain with CLK at 1.1 MHz. The readers follow the read rule with a synchroniser delay of 0 to 1 us drawn for each READY read, and read TEMP_CODE as two bytes at different times while the temperature swaps sign at every update, so that at least 16 bits change. Four readers that break the rule (9 us between READY reads) run beside them to show that a torn word is seen when it happens. READY is checked against its guard on every cycle.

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
