Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the
plan, and later by a second reading of the plan. Each row below is a failing case that they showed, the
fix that the plan or the design took, and the test or run that covers it. The last column says whether
that test has run on the design as it stands, and where it stands if not.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - 1
     - One quadrature tree cannot re-select in time at slow: at 300 MHz and 88 ps taps the select has
       0.62 to 0.70 ns for a 1.6 ns path, so clkq toggles 4 to 11 taps early.
     - Serious
     - Two interlocked quadrature trees (QA and QB), each with a whole period to re-select.
     - Clock bench at slow and at slow and cold, words for 300 and 378 MHz, all start fractions.
       Not run yet: the clock bench is not built, and the transistor loop does not run in CI.
   * - 2
     - A shared accumulator loads four selects from sums still settling, moving an edge by 32 taps.
     - Serious
     - Each path keeps its own target register, advanced at its own edge; the word is double-buffered.
     - Flying adder bench with the word toggled across 15.9375/16 and 31.9375/32. Not run yet;
       only the steady 300 MHz word has run at tt (64 edges of four paths, none wrong).
   * - 3
     - Lap counters read while they change put R off by 32 taps every 14 to 32 cycles.
     - Serious
     - Gray counters and a read rule by distance from the counter's change.
     - TDC bench at tt, reference stepped by a quarter tap over two laps: no difference off by a
       whole tap or more, so the read rule held, but 21 of 128 were off by 0.68 tap (half-tap
       boundaries, still open). Other corners not run yet.
   * - 4
     - The loop latency was counted one cycle short, so the bandwidth came out at 3.9 to 4.7 MHz.
     - Serious
     - Kp = 5/256 and Ki = 1/4096; the model takes the latency measured on the transistor deck.
     - The bit-true model alone gives 3.44 MHz and 0.78 dB at tt with 2.5 cycles of latency.
       The model bench at each corner is not built yet.
   * - 5
     - A 4-bit word makes the locked loop limit-cycle, with three codes near multiples of 3.
     - Serious
     - The filter keeps 12 fraction bits and a first-order sigma-delta applies the 4-bit word; the TDC
       resolves half taps.
     - Bit-true sweep of the fraction of N at each corner. Not run yet.
   * - 6
     - The quadrature budget left out the standing fraction pattern (10.6 degrees at slow).
     - Serious
     - The sigma-delta keeps the fraction moving; the standing case is budgeted as static skew.
     - Clock bench at slow at words near n and n + 1/2. Not run yet.
   * - 7
     - Lap logic loaded four taps, so periods ending on tap 0 were long.
     - Serious
     - The lap logic has its own buffers, and every other node carries an equal dummy.
     - Ring bench at tt, slow and fast: all 32 tap positions within 0.0003 tap of a uniform ring
       (schematic). The lap-logic taps lead their taps by 0.22 to 0.34 tap.
   * - 8
     - The loop bench's CPU time was about ten times too low.
     - Serious
     - Time 2 ns of the whole deck first, and use the two-run scheme where 40 cycles take over 30 minutes.
     - Timed: about 100 s of CPU to load the whole deck and 13.5 s per simulated ns at tt, 63
       minutes for a 280 ns run, so even the two-run fallback exceeds a CI run (runs/loop_tt.txt).
   * - 9
     - The start-up checks could not fail, and failure never ended.
     - Serious
     - Per-cycle differences summed in 13 bits, N between 100 and 340, a clean code in every sample,
       and a failed state after a third loss of lock.
     - Logic bench cases not built yet (the sequencer comes later). The ring's release from
       power-down with no initial conditions starts the fundamental mode at every corner and
       crossing (ring bench).
   * - 10
     - A 128-tap position aliases the longest steps at fast.
     - Serious
     - Target registers of 8 integer bits and a 3-bit lap compare.
     - Flying adder bench f_min at fast with the word on its clamp. Not run yet.
   * - 11
     - The select window of paths A and B had no margin at slow.
     - Serious
     - Gates open on one of taps 0, 4, ..., 28, 4 to 7 taps before the target.
     - Flying adder bench f_max at slow and at slow and cold. Not run yet. The gate flops now
       fire 12 to 15 taps before the target, which shortens this window; see the pending list.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - 12
     - One double-buffered word cannot feed four adders loaded a quarter period apart.
     - Serious
     - Each path has its own word register, loaded at its own edge, and words come two periods ahead.
     - Flying adder bench with the word toggled every period. Not run yet.
   * - 13
     - The lap selectors sampled the match before it settled, so edges landed 32 taps late.
     - Serious
     - Gate flops on taps 4 to 16 read counter 16, those on taps 20 to 0 read counter 0.
     - Flying adder bench at tt, word 30.3125: each path landed on 16 different taps with every
       edge right. The walk over all 32 taps and the other corners not run yet.
   * - 14
     - The standing-fraction quadrature error reaches three quarters of a tap.
     - Serious
     - While 2 CN is whole, the quadrature targets take path B's fraction and a whole-tap offset.
     - Clock bench at slow with words 19.5 and 19.0 over all start fractions. Not run yet. The
       three-code case near multiples of 3 stays open.
   * - 15
     - The start-up sum overflowed once R counted half taps.
     - Serious
     - A 13-bit sum.
     - Logic bench with N = 100, 294 and 340. Not built yet; the present RTL bench runs N = 100,
       117, 182, 294 and 340 against the bit-true model.
   * - 16
     - The half-tap pairs loaded the taps unequally.
     - Minor in size, over the period budget
     - Dummy inputs so that every tap carries three StrongARM inputs.
     - The TDC carries dummy inputs so that every tap has three. The ring bench with the TDC
       attached is not run yet.
   * - Minor
     - From the worst start phase at fast, lock takes 146 cycles against 200; power grows to 7.1 mW.
     - Minor
     - None needed; both stay inside their limits.
     - Model lock time and the loop's power at tt.

Third reading
-------------

These cases came from a further reading of the plan, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - R1
     - The output domain can load the TDC word at the next reference edge, while it changes.
     - Serious
     - The TDC word is copied on the falling reference edge, and the output domain takes the copy.
     - RTL bench against the bit-true model (make logic-test). Not run on transistors yet.
   * - R2
     - A 2% frequency step trips loss of lock and restarts the clock.
     - Serious
     - A large phase error clears only the locked flag; restart only on a clamp or after a long time.
     - Not built yet: this version has no loss-of-lock restart at all.
   * - R3
     - A missed first target leaves clkq at the wrong phase for good.
     - Serious
     - The first targets are the sampled position plus N for each cycle of delay plus 64 taps.
     - The start now leads by 3 CN or 5 CN (64 to 195 taps), checked in the bit-true model over
       N = 100 to 340. Not run on transistors across N yet.
   * - R4
     - Known 2-tap periods near multiples of 3 break the period jitter limit.
     - Serious
     - Still open.
     - Bit-true sweep of N across multiples of 3. Not run yet.
   * - R5
     - A ring that starts in a higher mode is refused but never restarted.
     - Serious
     - The power-down devices force a pattern with exactly one edge in the ring.
     - Ring bench: release from power-down with no initial conditions, one wavefront at every
       corner and crossing, and one fixed-seed mismatch sample at tt. The retry after an unclean
       code is not built yet.
