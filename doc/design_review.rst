Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below is a failing case they worked through by hand.
The plan now carries every fix, and no requirement was eased. The last column names the test or
run that covers the finding in this project.

A second reading of the plan and the specification added cases C1 to C4. They were found by
reading, not by simulation. R12 to R14 came from the first cut's run time and from runs of an
inverter chain on the kit, and R15 to R19 from a reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The comparator was strobed at the rising clock edge and phi2 opened a few ns later, so 0.3 to
       2 fC of latch kick a cycle stayed on Ci. That is 1.6 to 14 counts in 256 cycles.
     - A preamplifier isolates the latch, and phi2 opens one gap (about 7.5 ns) after the strobe,
       so the kick settles with Ci in the loop. The latch is reset when phi2 closes again, early in
       phi2, never while a summing-node switch opens. The first cut held phi2 closed 65 ns after
       the strobe.
     - ``offset`` bench (charge a cycle at both supplies, 10.9 uV worst at the three corners),
       ``convert`` bench count rows
   * - R2
     - serious
     - A single-ended autozero switch put about 0.5 fC a cycle on the summing node, 2 counts in 256
       cycles and 3 C at 125 C, moving 25% with VDDA.
     - Fully differential integrator and OTA with paired switches, so the switch charge is common
       mode.
     - ``offset`` bench at 2.97 V and 3.63 V, ``convert`` bench. The first integrator drifted by
       0.3 to 0.75 fC a cycle, because Cs_p sits on the sense node and Cs_n sat on VSSA, so the
       switch charge split differently on the two sides. Cs_n now sits on a passive replica of the
       sense node.
   * - R3
     - serious
     - A beta multiplier keeps running when only its start-up is gated, so power-down drew about
       75 uA. A bench that starts with EN low lands in the zero state and passes falsely.
     - Clamps on every gate line while ``en_a`` is low. The bench wakes the macro, converts, drops
       EN mid-conversion and averages from 20 us later.
     - ``powerdown`` bench as described, ``wake`` bench from power-down
   * - R4
     - serious
     - D310 then D13 in turn reads 1.456 T13 - 0.456 T310, so a 20 C step between the windows reads
       9 C beyond the die's range.
     - Symmetric order D310/2, D13, D310/2. A linear ramp cancels.
     - Logic sequence test (order and window lengths), and the ``logic`` bench around the model
       (``ramp_reads_midpoint``): a 10 to 50 C ramp through one full conversion reads 62.5 mC from
       its 30 C midpoint. The bench also prints what a 20 C step leaves: 0.50 of the step in the
       middle of D13, 1.23 at its start.
   * - R5
     - serious
     - Unit-cell mismatch drifts with gm/I over temperature. At 0.25% a cell the worst of 30 samples
       reads about 0.9 C off after trim.
     - sigma(I)/I at most 0.08% (about 1 V overdrive, about 130 um2 a cell) with a low-impedance
       gate-line reference.
     - ``trim`` bench, 30 samples at each corner and both supplies; ``wake`` bench
   * - R6
     - serious
     - Leakage into ``force`` was priced against 10 uA. At 1 uA, 1 nA costs 0.32 C at 125 C, and the
       npn's own collector-substrate junction leaks about 85 pA.
     - At most 150 pA in all at 125 C. The ``dump`` node sits at the ``force`` voltage, so off
       switches see almost no drain-source voltage.
     - ``trim`` bench prints the leakage into ``force`` (``leak_force_pa``)
   * - R7
     - serious (CI time)
     - The fault pass reran the longest transient after the main pass, two 15-minute runs in series.
     - Whole-macro transient at most 10 minutes a corner. Planted faults aim at short DC or AC rows.
     - ``convert`` bench, CPU minutes a corner, recorded in the README. Not met: the convert
       run took 40.6 CPU minutes at tt and 38.0 at ff_hot in the clean-clone CI run of 2026-12-22.
       The whole CI took 43 minutes on 8 cores. The planted faults are not built yet.
   * - R8
     - minor
     - With outputs changing together, the count bench would run both conversions, about 545 cycles.
     - The count bench stops after the first D310 half and reads that window's count from the logic.
     - ``convert`` bench (288 cycles)
   * - R9
     - minor
     - The count row's upward room (0.246 count at ss_cold) was booked twice.
     - One split: switch charge 20 uV, kick 10 uV, OTA leak 20 uV, comparator threshold 10 mV.
     - ``offset`` bench (project row ``converter_offset``), ``loop`` bench DC gain
   * - R10
     - minor
     - At 75 dB the OTA's leak alone is about 40 uV referred to delta-VBE over a full conversion.
     - OTA DC gain at least 80 dB at every corner.
     - ``loop`` bench prints the DC gain (project row ``ota_dc_gain``)
   * - R11
     - serious
     - READY high throughout lets firmware in another clock domain read half-updated bits. 0x0FFF to
       0x1000 can read as 0x1FFF, a 64 C die read as 128 C.
     - READY low around each update, with a read rule in the datasheet.
     - Logic sequence test (READY low around the update), and the ``logic`` bench
       (``reader_never_torn``): readers in their own clock domain, with at least 16 bits of
       TEMP_CODE changing at each update, took 683 words in 823 trials and none torn. See also C4
       and R19.
   * - C1
     - serious
     - No transistor run makes the 1-to-3 uA conversion, so a ``mode`` stuck at 1 passes every row.
       D13 would then measure the 3-to-10 step, the code becomes 5 D310, and 100 Ohm in series
       shifts the reading by about 6.6 C.
     - A whole-macro run that enters D13 from a D310 lead-in and holds its count within 1 of the
       ideal from the DC dV13 at every corner, printing its stuck-mode margin (see R18).
     - ``convert_d13`` bench, project rows ``count_d13`` and ``stuck_mode_margin`` at every corner
   * - C2
     - serious
     - The trim bench found a new gain word at each supply, so a supply-dependent current ratio
       (1.6 C at 2.97 V for 0.4%) would be trimmed away and never seen.
     - One gain word per corner and sample, found at 25 C and 3.3 V, applied unchanged at 2.97 V and
       3.63 V.
     - ``trim`` bench
   * - C3
     - serious
     - With the 100 Ohm in the force lead outside the sensed path, neither delta-VBE changes, so the
       row passes whatever the weighting.
     - The emitter is its own port of the sensor, and the bench puts the resistor between it and
       VSSA, the return that both currents share. The gain word is the one found without it.
     - ``trim`` bench (``rs_shift_c``)
   * - C4
     - serious
     - READY low for only 2 us lets a slow reader (1.5 us between accesses) see READY high on both
       sides of an update and take a torn word.
     - READY is low for ``READY_GUARD`` cycles (4 by default) before and after each update. The
       read rule is revised by R19.
     - Logic sequence test (READY low for the guard on both sides), and the ``logic`` bench
       (``ready_guard``), which checks READY against the guard on every one of its 2.4 million cycles
   * - R12
     - serious (CI)
     - The first cut's 288-cycle whole-macro transient took about 1700 time points a cycle with gear
       and reltol 1e-4, about ten switching instants a cycle, half the steps in the phases block.
       About 2.4 hours a corner on a slower host, so nothing landed.
     - At most six switching instants a cycle, fast edges, any delay ending in a regenerative edge.
       At most 1000 Newton iterations a cycle, printed by the bench and held by a goal.
     - ``convert`` bench prints ``iterations_per_cycle`` and ``cpu_minutes``, bounded by a goal in
       the project's configuration. The phases block now has five bursts a cycle (``phases_timing``
       block bench). Not met: 5566 iterations a clocked cycle at tt and 5227 at
       ff_hot in that run, from 9380 in the first cut. Looser settings stopped the run (design notes,
       integration), so the goal stands in the pending list.
   * - R13
     - serious
     - Settings that survive on one host stop with "timestep too small" on another.
     - Settings chosen by comparison with gear and reltol 1e-4, recorded.
     - ``make settings-check`` (outside CI), run once and recorded in the design notes
       (integration). Every
       looser setting tried stopped in the first cycles after the clock started, so the transient
       decks use the tight settings and the comparison has nothing to choose between.
   * - R14
     - moderate
     - Stack nodes in switch_drive and the comparator's output latch swung to -0.4 V and 3.6 V while
       their stacks were off.
     - Every stack node held by a device or between devices that conduct together.
     - ``switch_drive``, ``comparator_decision``, ``comparator_kick`` and ``phases_timing`` block
       benches print their stack node extremes at the three corners (design notes, clocking). The
       worst is -0.19 V, at the phases gap ramp at ff_hot. In whole-macro scratch runs (45 us, 14
       clocked cycles) every stack and latch node of switch_drive, the comparator and the phases
       stayed within -0.19 V and VDDA + 0.27 V at ss_cold and ff_hot (design notes, integration).
   * - R15
     - serious
     - With the array select a copy of phi2, the sensor stepped down at phi2's fall, as Ci's switches
       opened. 0.1 ns of overlap costs 2.1 counts in 256 cycles.
     - The high-current select is set by phi2's rising edge and cleared by phi1's rising edge.
     - Holds in switch_drive, checked by the ``switch_drive`` block bench (the selects move only on
       those edges, also when ``mode`` changes at the clock edge). ``convert`` and ``convert_d13``
       count rows at every corner.
   * - R16
     - serious
     - 0.1 mV of kick at the OTA output leaves about 0.016 fC on Ci, 26 uV referred to delta-VBE.
     - Kick at most 0.006 fC on Ci. Settings tolerance 0.25%.
     - ``offset`` bench (charge a cycle at both supplies and three corners), ``comparator_kick``
       block bench (differential charge at the strobe 5e-5 to 9e-5 fC)
   * - R17
     - serious
     - A settings comparison at one corner and mode misses what moves at -40 C or in D13. Relaxed
       ``[spice]`` options reach the DC benches. ``selft=0`` shifts dV310 by about 110 uV at -40 C.
     - Relaxed options in the whole-macro transient decks only, the kit's models unchanged, the
       comparison at three corners in both modes with the DC dV and the ideal count.
     - ``make settings-check``. No relaxed option is used anywhere, and every bench uses the kit's
       models unchanged. The first landing set ``selft=0`` on the sensor in the whole-macro
       transients. Since the fix of V1 they run with the self-heating on (see V6).
   * - R18
     - moderate
     - A wall-clock limit fails on a small host whatever the design. The mode-low run read at the port
       needs about 295 cycles. 3 counts of stuck-mode margin fail at -40 C.
     - Gate on iterations a cycle, print CPU minutes. ``convert_d13`` reads the logic's counter after a
       short lead-in and prints a stuck-mode margin above 2 counts. The README states the cores CI
       needs.
     - ``convert`` and ``convert_d13`` benches (224 cycles with N = 128), README
   * - R19
     - moderate
     - READY low for 8 cycles with reads under 8 us apart has no margin at 1.01 MHz.
     - Reads under 6 us apart, with the clock tolerance and the reader's synchroniser stated.
     - Logic sequence test (``read_rule_6us``), the ``logic`` bench (``reader_never_torn``) with
       CLK at 1.1 MHz and each READY read through a synchroniser delay of 0 to 1 us: 43 of the 823
       trials had an update between their READY reads and all were refused. Readers that break the
       rule (9 us between the READY reads) took 22 torn words in the same run. Datasheet read rule

Review of the first landing
---------------------------

The first landing was read again as a design review: every netlist, the whole-macro decks, the
trim, wake, powerdown and offset benches, the design notes and the pending list. A clean clone's CI
was run once, and the stopped runs were taken apart with a diagnostic build of the simulator, used
for diagnosis only. V1 to V7 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The whole-macro transients stopped at ss_cold (convert, convert_d13, offset at 3.63 V) and at
       tt (convert_d13, offset at 3.63 V). Every failed Newton solve began on the gap cells'
       regenerative outputs in the phases block, nodes of almost no capacitance, and a runaway
       iterate ended the run because this ngspice retries from the failed iterate.
     - Every regenerative node and every node between switching stages carries its wire load (2 to
       5 fF inside the blocks, 10 fF on the lines between them). The gap cell lost its feedback
       device and squares its ramp with three inverters, so the phases block has no positive
       feedback loop left (design notes, integration).
     - ``convert``, ``convert_d13`` and ``offset`` at every corner and supply in CI
   * - V2
     - serious
     - The offset run at ss_cold with 3.63 V never finished. Its fatal solve was one 20 ns step
       across the clock's input edge, through the buffer, the ``aclk`` shifter and the phases NOR.
     - The clocked whole-macro decks (convert, convert_d13, settings, offset, powerdown) limit the
       step to 5 ns.
     - ``offset`` at ss_cold and 3.63 V in CI
   * - V3
     - moderate
     - The force and sense routes were the kit's rsil, with rsil's temperature coefficient.
     - Plain resistors of 28 Ohm with the temperature coefficient of aluminium, and their wire
       capacitance split between their ends, in the analog top. rsil stays only as the 100 Ohm
       test resistor of the trim bench.
     - ``therm_analog`` netlist, ``trim`` and ``convert`` benches
   * - V4
     - moderate
     - The trim bench's log showed a NaN from the sensor's thermal network, then gmin stepping.
     - Newton fails at the first three points (-40 to -30 C) of every sweep, with or without
       self-heating, and gmin stepping recovers them. The recovered points agree with the same
       sweep run from 125 C down within 12 nV and with reltol 1e-7 within 6.5 nV, and the
       self-heating shift follows the thermal rise times dVBE/dT within 4.6%. The deck is unchanged.
     - ``trim`` bench log, scratch sweeps recorded in the design notes (front end)
   * - V5
     - minor
     - The design notes had the simulator's retry behaviour wrong and listed ``maxord=2`` and
       ``itl4`` 50 as trials.
     - Notes corrected.
     - Design notes (numerics, integration)
   * - V6
     - moderate
     - The whole-macro transients and their ideal-count DC deck set ``selft=0`` on the sensor.
     - With V1's fix the runs finish with the kit's self-heating on, so every bench now uses the
       kit's npn13G2 unchanged, and the sensor core is simulated from its extraction.
     - ``convert``, ``convert_d13``, ``offset``, ``powerdown`` and ``wake`` in CI
   * - V7
     - minor
     - From a checkout whose path holds capitals, ngspice lowered the case of the d_cosim path, the
       logic never loaded and convert failed only at the end.
     - The command benches copy the compiled logic into their run folder under a lower-case name
       and name it relative to that folder. A one-second run of the bridge alone must see the
       logic's ports before the transient starts, and any d_cosim port mismatch in a log fails.
     - ``tests/cosim_path.test`` (a run folder and a project root with capitals, a damaged and a
       missing logic file)

Review of the specification built
----------------------------------

The landing that built the specification was read again as a design review: the netlists, the
layout script, the whole-macro decks, the logic, the design notes, the datasheet, the pending list
and the configurations. A clean clone's CI was run once, and scratch copies ran checks that the
project had not run. A reading of the plan's next steps by hand calculation gave W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - In chop state 1 Cr's plate moves in phi2, but the comparator's output latch changes at the
       strobe, before p2 opens, so the plate would jump after the decision with ci still closed.
       A 256-cycle count read up to 1.5 counts high.
     - The throw reads a transmission-gate latch in switch_drive that is open only in the phase
       that returns the plate (phi1 in state 1, phi2 in state 0) and holds the decision, inverted
       in state 1.
     - ``count_d13_state1`` row of ``convert_d13`` at every corner; ``switch_drive`` block
       testbench in both chop states
   * - W2
     - serious
     - A 128-cycle D13 count split into two 64-cycle parts adds two quantisation residues and
       fails its row at ss_cold (1.345 counts).
     - convert_d13 runs the logic with N = 256 and a 16-cycle first window, so each D13 part has
       128 cycles, and reads each part against its own ideal.
     - ``count_d13`` (state-0 part) and ``count_d13_state1`` rows
   * - W3
     - serious
     - With the sensor held at one current both chop states are the same circuit, so the offset
       bench's (Q0 - Q1)/2 is zero by construction.
     - The offset bench steps the currents in each state's order with the plate held, and prints
       each state's offset and their mean, with Ci/Cs and dV from the run itself.
     - ``offset`` bench, ``tests/chop_offset.test`` (a charge planted in either state)
   * - W4
     - moderate
     - The budget booked too little for the extra quantisation residues of four window parts.
     - Logic bench budget 0.668 C (18 counts of C for the reading and for the trim conversion).
     - ``logic`` bench
   * - W5
     - serious
     - A state-1 whole-macro run at every corner and the route cases in CI would push CI past
       90 minutes on 8 cores.
     - The state-1 count comes from convert_d13's second D13 part, and the route cases run once
       outside CI (``make route-cases``).
     - README cost table
   * - W6
     - serious
     - The converter's offset followed the sense route: 212 to 243 uV with the route at half or
       twice its length, where the replica matched the plan's route.
     - Chopped conversion. The route length is a parameter of the analog top, and
       ``make route-cases`` runs the offset bench at half and twice the length.
     - ``make route-cases``: each state's offset moves by about 400 uV over the lengths, the
       chopped residue by 9 uV at most (design notes, numerics)
   * - W7
     - serious
     - With the half-length route the offset run at tt and 3.63 V stopped in the supply ramp,
       naming the sensor npn.
     - While VDDD was below the shifters' threshold, ``run`` and ``run_n`` both sat near VDDA
       and the select holds snapped late in the ramp. 10 fF from each hold's set node to vdda
       brings both holds up cleared.
     - ``make route-cases``: both lengths ran to their end (design notes, numerics)
   * - W9
     - moderate
     - ``make crossings`` stopped with SIGNOFF ERROR, because the crossings configuration listed
       a bench that the sign-off configuration it includes also has.
     - The crossings configuration lists no bench of the included configuration.
     - ``make crossings``, run once and recorded in the design notes (crossings)

Rows of the model and the logic
-------------------------------

The specification's rows on the model and the logic were not review findings, but each is named
here with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Row
     - What is checked
     - Covered by
   * - ``model_agreement``
     - The model's 256-cycle count against the transistor count at each corner, with the model
       fitted to the same corner's DC and wake runs.
     - ``convert`` bench (``model_error``) at every corner
   * - ``logic_bench``, ``logic_bench_checks``
     - Full 16384-cycle conversions from -40 to 125 C with 0 and 100 Ohm, the trim procedure, the
       ramp (R4), READY and the read rule (R11, C4, R19), EN dropped mid-conversion, another trim
       word.
     - ``logic`` bench, and the planted weight fault, which it must catch
   * - ``logic_slack_slow``, ``logic_slack_fast``, ``logic_routing``
     - The logic through the stock OpenROAD flow, timed at the slow and fast corners with 5%
       derate.
     - ``flow`` bench
