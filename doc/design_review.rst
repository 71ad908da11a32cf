Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below is a failing case they worked through by hand.
The plan now carries every fix, and no requirement was eased. The last column names the test or
run that covers the finding in this project, or the part that will cover it where that part is not
built yet.

A second reading of the plan and the specification added cases C1 to C4. They were found by
reading, not by simulation.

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
     - A preamplifier isolates the latch. phi2 stays closed at least 50 ns after the strobe, so the
       kick settles while the loop is closed. The latch is reset when phi2 opens, not at the falling
       clock edge where the autozero switches open.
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
     - Logic sequence test (order and window lengths). The ramp through the model is not built yet
       and will be run by the logic bench around the model.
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
     - ``convert`` bench run time, recorded in the README. Not met: 1344 to 1422 s a corner on one
       thread for the 292 us run on the machine of 2026-12-21, and about 2.4 hours a corner on the
       machine of 2026-12-22, which is over CI's 2 hours. Looser simulator settings and trapezoidal
       integration stopped the run (design notes, integration). With the analog blocks clocked only
       in the last 4 cycles of the wait the runs still had not finished after 115 minutes at any
       corner, so that change is not taken; the fit needs fewer separate switching instants a
       cycle, not built yet.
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
     - Logic sequence test (READY low around the update). See also C4.
   * - C1
     - serious
     - No transistor run makes the 1-to-3 uA conversion, so a ``mode`` stuck at 1 passes every row.
       D13 would then measure the 3-to-10 step, the code becomes 5 D310, and 100 Ohm in series
       shifts the reading by about 6.6 C.
     - A whole-macro run of 256 cycles with ``mode`` low, entered through a D310-to-D13 change, at
       every corner, held within 1 count of the ideal from the DC dV13.
     - Not built yet as a bench (listed in the open items). One scratch run outside CI (tt, logic
       with N = 64 and the analog clock started 4 cycles before the conversion, 64-cycle D13 window
       entered from a 32-cycle D310 half): count 19 against an
       ideal 18.53 from the DC dV13 of 28.95 mV; a ``mode`` stuck at 1 would give about 20.4.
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
     - READY is low for ``READY_GUARD`` cycles (4 by default) before and after each update. A word
       is whole when both READY reads are high and no more than 2 ``READY_GUARD`` cycles apart.
     - Logic sequence test (READY low for the guard on both sides)
