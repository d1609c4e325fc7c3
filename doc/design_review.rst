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
       Not run yet: the clock bench is not built. At tt the transistor loop in CI gives 3 clkq
       rises in each reference cycle and clkq 12.85 to 15.42 taps after clk against a quarter
       period of 14.78 (runs/lock_tt.txt); no edge is checked against its target there.
   * - 2
     - A shared accumulator loads four selects from sums still settling, moving an edge by 32 taps.
     - Serious
     - Each path keeps its own target register, advanced at its own edge; the word is double-buffered.
     - Flying adder bench with the word toggled across 15.9375/16 and 31.9375/32. Across
       31.9375/32 at tt with all four paths: 5 of 64 edges one tap early, at edges 3 and 4,
       cause not found (runs/fa_dco_toggle32_both_tt.txt). The steady 300 MHz word at tt put 64
       edges of four paths on target. 15.9375/16 and slow not run.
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
       With the repaired flying adder the 180 ns two-run deck took 4623 s of CPU at tt
       (runs/lock_tt.txt); in a clean-clone CI run it took 5506 s of CPU (the bench 95 minutes of
       its 112-minute limit) and printed locked = 1.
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
     - Flying adder bench with the word toggled every period: across 31.9375/32 at tt with all
       four paths, 5 of 64 edges one tap early (runs/fa_dco_toggle32_both_tt.txt); with the link
       pair alone, 1 of 32 edges 0.6 tap early (runs/fa_dco_toggle32_link_tt.txt).
   * - 13
     - The lap selectors sampled the match before it settled, so edges landed 32 taps late.
     - Serious
     - Gate flops on taps 4 to 16 read counter 16, those on taps 20 to 0 read counter 0.
     - Flying adder bench at tt, word 30.3125: each path landed on 16 different taps with every
       edge right. The walk with all four paths at word 30.5, tt, put 64 of 64 edges on target
       on 16 taps a path (runs/fa_dco_walk_both_tt.txt); the other corners not run yet.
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
     - A large phase error clears only the locked flag; the measurement restarts only on a clamp or
       after 512 samples out of lock. In the bit-true model a 2% step stays out of lock for at most
       294 samples over N = 100 to 340 (runs/logic_timeout.txt).
     - Logic bench (runs/logic_bench.txt): the 2% step relocks without a restart after 230 cycles
       at N = 177 and 259 at N = 340. Not run on transistors.
   * - R3
     - A missed first target leaves clkq at the wrong phase for good.
     - Serious
     - The first targets are the sampled position plus N for each cycle of delay plus 64 taps.
     - The start now leads by 3 CN or 5 CN (64 to 195 taps), checked in the bit-true model over
       N = 100 to 340. Not run on transistors across N yet.
   * - R4
     - Known 2-tap periods near multiples of 3 break the period jitter limit.
     - Serious
     - A word rule keeps the word on two codes 0.02 from a multiple of 3, but not at 0.005 to
       0.01. Still open.
     - Bit-true sweep of N in steps of 0.002: 2-tap spreads in 18 of 63 cases, all 0.002 to 0.012
       below a multiple of 3 (runs/model_sweep_n.txt). RTL sweep of 40 values
       (runs/logic_word_rule.txt). Three logic-bench cases fail and stay in.
   * - R5
     - A ring that starts in a higher mode is refused but never restarted.
     - Serious
     - The power-down devices force a pattern with exactly one edge in the ring.
     - Ring bench: release from power-down with no initial conditions, one wavefront at every
       corner and crossing, and one fixed-seed mismatch sample at tt. The sequencer retries with
       the ring powered down after an unclean code: in the logic bench a first start with three
       wavefronts is refused and the loop locks at cycle 78 (runs/logic_bench.txt).

Review of the first landing
---------------------------

The first landing was read against the plan together with its recorded runs, after the whole
transistor loop at tt had failed to lock. The rows L1 to L10 come from that reading, W1 to W5 from
a reading of the plan for the remaining work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - L1
     - Gate flops clocked 12 to 15 taps ahead opened the gate while the tree output still showed
       the target tap's previous high half, so path A fired 19 taps early as a 0.21 ns runt.
     - Critical
     - Flop j is clocked on lap tap j and serves the targets 4 to 7 taps after it; the flops on
       lap taps 20 and 24 compare counter 0 with the target's own lap.
     - Open-loop bench on the real ring and taps at tt, word 30.5, 16 periods of paths B and A:
       32 of 32 edges on their taps, 4 of them 0.56 to 0.89 tap late (tap loading, see L9); the
       gate opens at least 4.96 taps after the tree output falls and 6.33 taps before it rises
       over 26 target taps (runs/fa_dco_walk_link_tt.txt). Slow with the same case: 32 of 32,
       margins 3.63 and 6.33 taps (runs/fa_dco_walk_link_slow.txt). Fast not run.
   * - L2
     - The select moved before the gate closed, and a runt clocked path A's registers but not the
       toggle flop.
     - Critical
     - Each path's word and target registers are clocked by the toggle flop's transition (path A's
       only once the first rise has armed it) and its gate flops are held from its own edge until a
       replica of the match logic has settled; the edge is masked through the enable as soon as
       the toggle switches.
     - Open-loop bench at tt with path A's tree output pulled down during one edge: the edge pulse
       was cut to 184 ps, the toggle switched once and every later edge stayed on target
       (runs/fa_dco_runt_tree_tt.txt). No runt near the flop's switching limit was aimed at, and
       slow was not run with a runt.
   * - L3
     - Too little re-select time at slow and 378 MHz from the path clock to the next gate flop.
     - Serious
     - Registering the decode was proposed; the review of the changed flying adder below shows
       that it is not enough at slow. Open.
     - Flying adder bench at slow and 378 MHz. Not run.
   * - L4
     - All four word registers took the logic's outputs without retiming, inside QB's load window
       at slow.
     - Serious
     - The logic re-registers the increments: A and QA on clk_core rising, QB on clk_core falling,
       B on rising and then falling, one output period later for every path.
     - make logic-test: the RTL against the bit-true model in 8 cases under Icarus and Verilator,
       with the offsets of all four paths checked (runs/logic_rtl.txt). Not run with the word
       toggled across carries at slow on transistors.
   * - L5
     - The ripple adder is too slow: the worst 12-bit carry of fa_1 cells exceeds one period even
       at tt.
     - Serious
     - A Kogge-Stone adder (four AND-OR carry levels) in place of the ripple.
     - Flying-adder part bench, a carry through all twelve bits: 883 ps from the path clock at tt
       and 1224 ps at slow, against 1750 ps at tt for the ripple (runs/fa_parts_tt.txt,
       runs/fa_parts_slow.txt). The word toggled across carries at slow on transistors is not
       run.
   * - L6
     - One whole deck holds 6.4 GB before it runs, and 11 GB with every vector kept.
     - Serious
     - The loop deck saves its eight probes alone, and every heavy bench takes one of three
       slots (lock files) before it runs.
     - Peak memory of the 70 ns start runs at tt: 6.06 GB (runs/loop_start_tt.txt). Tolerance
       study on the open-loop flying adder at tt (runs/tolerance_tt.txt): no setting faster by more
       than the runs' spread; the present setting is kept.
   * - L7
     - The loop bench in CI did not run the transistor deck, and the start took 95 ns.
     - Serious
     - The transistor run starts in lock, holds at least 4 reference cycles, takes a 2% reference
       frequency step and runs 8 cycles more. The start releases the ring on a falling reference
       edge and samples 5 ns later.
     - Start runs at tt: first locked reference edge 34.3 ns after the release, 6.06 GB peak
       (runs/loop_start_tt.txt). The 180 ns run with the step was cut by the 75-minute bench
       limit before its end (runs/loop_tt_partial.txt); run alone by make lock it locked
       (runs/lock_tt.txt: 3 clk rises in each of 11 cycles, correction of the right sign), and
       the loop bench in CI runs it at tt.
   * - L8
     - TDC half-tap boundaries moved by up to 0.68 tap.
     - Moderate
     - The half-tap flops compare the sums of taps k, k+1 and k+16, k+17 on an n-input StrongARM,
       which cross at mid-supply.
     - Read-rule bench on clean taps: every step within half a tap at tt (254 steps) and fast
       (128), flop boundaries within 0.20 tap at tt; at slow 24 of 256 steps off by up to 0.87
       tap, still open (runs/tdc_tt_isolated.txt, runs/tdc_fast_isolated.txt,
       runs/tdc_slow_isolated.txt).
   * - L9
     - With L1 repaired the whole loop still did not hold its phase: the TDC's reading moved
       2.2 taps peak to peak against the ring, with bubbles in the code.
     - Serious
     - The TDC reads within half a tap on clean taps, and its decode tolerates bubbles. The
       remaining cause is the trees: transmission-gate trees fed straight from the tap buffers load
       their selected taps and move them by up to 2 taps. Feeding every tree input through a gate
       is the fix, not built yet.
     - Read-rule bench with the four trees on the taps at tt: 28 of 254 steps off, largest
       position error 0.79 tap (runs/tdc_tt.txt); the old TDC in the same bench had 26 of 128 off
       and a span of 2.03 taps (runs/tdc_tt_previous_design.txt). Open.
   * - L10
     - The quadrature clock stalled after 19 periods in the same trial.
     - Serious
     - The fast adder of L5 and the retimed words of L4; the cause was not isolated in that run.
     - Open-loop bench at tt with all four paths: 32 of 32 quadrature edges on target
       (runs/fa_dco_walk_both_tt.txt). At slow the quadrature pair failed from its first edge
       (runs/fa_dco_walk_both_slow.txt), cause not found. The closed loop has not completed a run.
   * - W1
     - CI could not fit its time with the loop and clock benches at every corner.
     - Serious
     - A start of about 35 ns and heavy decks in slots. The transistor deck does not fit a CI run
       yet (about 80 minutes at tt).
     - The CI time of this landing, in the README.
   * - W2
     - The extracted ring can fall out of the window of N.
     - Serious
     - Hold the tap spacing at slow to 80 ps on the schematic with the coil's wiring estimated.
     - Not done yet.
   * - W3
     - The model's agreement could pass a loop of half the gain.
     - Serious
     - Compare the loop's own correction, the open-loop ramp less the phase error.
     - Not built yet (model bench).
   * - W4
     - Period jitter over 12 periods sees 12 of 32 taps.
     - Serious
     - At least 11 locked cycles before the step.
     - The transistor run prints the number of taps reached; it holds 4 locked cycles for now.
   * - W5
     - The crossings were misstated.
     - Moderate
     - One recorded make target with the shortest bench of each block at the crossings.
     - Not built yet.

Review of the changed flying adder
----------------------------------

Repairs L2 to L5 change the architecture, so the changed part went to reviewers who had only the
requirements and that part, and who worked cases through it with the kit's Liberty tables (slow
scaled from ss_100C_1v60 to 1.71 V) and small bit-true models, with no transistor simulation of
the design. The first round read a set-reset latch in place of the toggle flop, a registered
decode, retimed words and a carry-select adder. The second read the toggle flop with a pulse from
its transition, the retimed words and a prefix adder.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - F1
     - Gate flops held in reset until the other path's edge are still in reset at the next
       target's lap tap at slow up to CN = 19, and at tt near 378 MHz.
     - Critical
     - The gate flops are held from the path's own edge until a replica of the match logic has
       settled, not until the other path's edge.
     - Open-loop bench at tt and slow at word 30.5 (runs/fa_dco_walk_link_tt.txt,
       runs/fa_dco_walk_link_slow.txt). Not run near 378 MHz.
   * - F2
     - At slow and 378 MHz the registered decode still reaches the gate flops 1.9 ns late; the
       time available is 2 CN - 7 - L taps after the edge.
     - Critical
     - None built. Splitting each path into two sub-paths on alternate periods (4 CN - 7 - L
       taps, a 4-bit lap) closes it on paper. Open, with range_high at slow.
     - Flying adder bench at slow and 378 MHz. Not run.
   * - F3
     - At slow and 378 MHz the tree select settles after the new tap has risen.
     - Critical
     - As F2. Open.
     - As F2. Not run.
   * - F4
     - The fa_1 ripple's worst carry exceeds 5 ns at tt, and a carry-select of fa_1 cells needs
       6.5 ns at slow.
     - Critical
     - Kogge-Stone carries (repair L5). At slow and 378 MHz the adder still needs the split of F2.
     - Part bench: 883 ps at tt, 1224 ps at slow (runs/fa_parts_tt.txt, runs/fa_parts_slow.txt).
   * - F5
     - A pulse of about 0.1 ns on a set-reset latch pulls the other output low without flipping
       it, which clocks the other path.
     - Serious
     - The latch was not built; the toggle flop stays.
     - None needed.
   * - F6
     - The latch's start leaves paths A and QA unloaded, and B can fire during the load.
     - Serious
     - The toggle flop stays; every path loads on the start clock, and path A's register clock
       is armed by the first rise of clk so that run rising does not clock it.
     - Loop start run at tt (runs/loop_start_tt.txt) and the whole-deck run.
   * - F7
     - The gate flops on lap taps 4 and 20 sample their counter 20 taps after its clock, with
       0.04 ns of slack at slow.
     - Serious
     - A third lap counter on tap 12 or 20. Not built; open.
     - Flying adder bench at slow with targets walking over all taps. Not run.
   * - F8
     - Path B's word register, clocked after the toggle, has almost no hold against a word that
       changes at the same edge.
     - Moderate
     - B's increment is retimed on clk_core rising and then falling, so it changes half a period
       away from B's load.
     - make logic-test (runs/logic_rtl.txt); in the whole-deck run.
   * - G1
     - Clocking a path from the toggle flop's transition through a pulse generator puts the next
       gate flop's D 2.44 ns after the edge at tt, against the lap tap at 2.44 ns at 300 MHz.
     - Critical
     - No pulse generator: the registers take the buffered toggle output through one OR2, and
       the gate hold is timed by the replica.
     - Open-loop bench at tt (as F1). A third review of the design as built is recorded below.
   * - G2
     - A gate clear that comes after the other edge re-enables the path lets a stale gate fire
       and cuts the next edge at slow and 300 MHz.
     - Serious
     - As G1, the hold is released by the replica.
     - Open-loop bench at slow, word 30.5 (runs/fa_dco_walk_link_slow.txt).
   * - G3
     - Retime registers not clocked while run is low would hand paths B and QB stale words.
     - Critical
     - Paths B and QB take the start values until the first falling edge of clk_core, A and QA
       until the first rising edge.
     - make logic-test, offsets of all four paths (runs/logic_rtl.txt).
   * - G4
     - A start with the ring between B's and QB's first targets lets QB fire first, and B then
       waits 8 laps, which shifts the quadrature by 256 mod 2 CN taps.
     - Serious
     - Run rises 4 CN before the first B target, so all four targets lie ahead in order up to
       CN = 46 (QA at 5.5 CN < 256 taps); at fast, CN = 49 at 300 MHz, QA wraps. Open there.
     - Whole-deck run at tt. Fast not run.
   * - G5
     - An eight-stage AND-OR carry chain has 0.09 ns of slack at slow and 300 MHz.
     - Serious
     - The prefix adder (four levels).
     - As F4.
   * - G6
     - The gate opens about 10 taps after its lap tap, not 4.5, which leaves 2.4 taps before the
       tree output rises for targets 4 taps after their lap tap.
     - Moderate
     - The OR of the gate flops is NOR4 then NAND2, about 8.5 taps at tt.
     - Measured margins of L1: at least 4.96 taps before the rise at tt, 3.63 at slow.
   * - G7
     - A pulse from a delay chain has no pulse-width margin at fast.
     - Minor
     - No pulse generator is used.
     - None needed.

A third reviewer read the flying adder as built (the toggle flop's transitions clocking the
paths, a replica timing the gate hold, the retimed words and the prefix adder), again with
Liberty tables and small bit-level models and no transistor simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - H1
     - By the Liberty tables the replica releases the gate hold 0.08 to 0.25 ns after the next
       target's lap tap at tt and 300 MHz (words below about 32), inside the gate flops' recovery
       and removal window; at slow and 300 MHz the match itself settles 1.3 to 1.7 ns late.
     - Critical
     - Not fixed. The split of each path into two sub-paths (F2) gives 4 CN - 7 taps and closes
       it at tt and at slow and 300 MHz on paper. Open.
     - Open-loop bench at tt, word 30.5, all four paths: 64 of 64 edges on target
       (runs/fa_dco_walk_both_tt.txt), so the transistors have more margin than the tables at
       that word; the margin itself was not measured, and words near 29.5 and slow were not run
       with this hold.
   * - H2
     - Path A's gate flops were held from run rising until B's first edge, so A missed its first
       target at tt for words below 37.7.
     - Moderate
     - Path A's hold takes its armed clock (clkn and armed) instead of clkn.
     - Open-loop bench at tt, all four paths (runs/fa_dco_walk_both_tt.txt).
   * - H3
     - The seen flop sampled the settled copy after the other path's edge at words below 24.6 at
       tt, and the hold was then lost every period.
     - Moderate
     - The seen flop copies the replica toggle itself.
     - As H2. Not run at words below 24.6.
   * - H4
     - The gate opens about 10 taps after its lap tap, leaving 2.6 taps before the tree output rises
       for targets 4 taps after their lap tap.
     - Minor
     - None beyond the NOR4 and NAND2 gate; the measured margins stand.
     - Measured at tt: at least 3.74 taps after the tree output falls and 5.98 before it rises over
       all 32 target taps (runs/fa_dco_walk_both_tt.txt).

Review of the gated tap selection
---------------------------------

The transmission-gate trees hang their inner nodes on whichever taps they select, which moved tap
edges by up to 2 taps in the open-loop bench (row fa.tree_tap_loading of the open items). A
one-hot AND-OR selector was proposed in their place: a minimum-size NAND3 on every tap, enabled by
predecoded select lines, then NAND4, NOR2, NAND2 and NOR2 cells, so that every tap sees the same
gate load and only the selected chain switches. A reviewer who had only the requirements and the
proposal worked it through with small decks of kit cells at the three corners (tap buffers from
pulse sources, the other paths and the TDC as fixed loads). The selector is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - S1
     - The kit's NAND4, NOR2 and NAND2 cells are faster on some pins than on others, and each
       target uses its own set of pins. Tap to output ran from 293.4 ps (target 20) to 335.4 ps
       (target 11) at tt, 0.74 tap, and 0.83 and 0.89 tap at slow and fast. Targets 2 CN apart then
       give period errors of 0.92 to 1.40 taps peak to peak, against 1.5 for all deterministic
       jitter.
     - Blocking
     - Combining gates drawn as own leaf cells with split stacks, every input in both stack
       positions (46 transistors more a path).
     - Reviewer's deck at tt: spread 3.6 ps (0.06 tap), rise 251 ps. All 32 targets at slow and
       fast not run.
   * - S2
     - The proposal counted four gate delays (3.2 taps); there are five. The measured mean is 5.60
       taps at tt, 6.32 at slow and 6.02 at fast, no shorter than the present tree.
     - Minor
     - The gate flop taps stay as they are. With the measured delays the gate opens 1.70, 2.37 and
       2.04 taps beyond the 3-tap rule before the output rises, and over 6 taps after it falls.
     - Reviewer's decks. With the split-stack gates the margin at tt falls to about 0.94 tap;
       fast is to be rerun with them.
   * - S3
     - At slow and 378 MHz the predecode lines (NOR3 into four NAND3 inputs) take 0.50 ns, and
       select to settled output takes up to 1.22 ns against 0.95 ns for the present tree, which
       leaves 0.13 ns of the 2.0 ns re-select budget.
     - Major
     - Predecode with size-2 NOR gates or a NAND and inverter, and recompute the re-select budget
       with the real target register at slow.
     - Not run.
   * - S4
     - The proposal's power saving (0.38 mW) leaves the loop at 9.03 mW. Measured a path at tt,
       the present tree draws 0.276 mW (its inner nodes are 4.6 fF, not 3) and the selector
       0.117 mW, so four paths save about 0.64 mW.
     - Minor
     - Budget with the measured figures and confirm in the closed loop at tt.
     - Reviewer's deck at tt. The closed loop not run.
   * - S5
     - The four selectors take 1,392 transistors against 656, and the disabled NAND3s switch on
       every ring cycle: 17.6 CPU-s a path against 4.8 over 9.6 ns, about 5.4 CPU-s more for each
       simulated ns of the whole deck, 9 CPU-minutes a corner.
     - Major
     - Measure the whole deck's CPU at tt before landing and budget CI for it.
     - Not run.

The same decks showed the proposal holding where it was meant to: five inverting levels on tap
j + 16 give tap j, an enabled NAND3 moves its tap buffer's edge by 0.74 ps at tt (at most about
0.05 tap with all four paths), and the predecode breaks before it makes, so with no NAND enabled
the output sits high for up to 445 ps at slow, which is harmless while the gate is closed. A select
that changes other than after the path's own edge could make a false edge with the gate open, so
the selects must change only then. Slow and cold, and fast and hot at low supply, were not run.

Review of the logic, model and corners work
-------------------------------------------

The first landing of the loop logic, the model and the corner benches was read against the plan and
its recorded runs at slow, with single-flop decks and a comparison of the kit's device cards with a
shared copy. Rows M1 to M8 come from that reading and N1 to N5 from a second reading of the work
that follows it. M1, M5a, M5c, M7, N1 (the group-clocked gate flops), N3 and N5 belong to the
split of each path into two sub-paths; what was built of them is given after the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - M1
     - At slow every path makes its first edge and misses its second at 300 MHz; from a target tap
       to the settled match of the next target takes 3.03 ns against (2·CN − 7)·Δ, 2.03 ns at
       378 MHz on an 88 ps tap.
     - Critical
     - Two sub-paths a path that take its targets in turn, each with (4·CN − 7)·Δ.
     - Not built. The dco bench at slow still gives 90.42 MHz at the smallest word.
   * - M2
     - The trees hang their inner nodes on the selected taps and move them by up to 2 taps; the
       TDC read 28 of 254 steps wrong at tt.
     - Serious
     - Each tree's first level is a NAND3 of tap k + 16 (pin C, next to ground) with a row and
       a column of a predecode registered with the target.
     - Every select of the four trees stepped: every tap within 0.017 / 0.022 / 0.033 tap at
       tt / slow / fast (runs/taps_select_*.txt). TDC with the trees on the taps at tt: 0 of 256
       steps wrong (runs/tdc_tt.txt). In the whole deck at tt (clean-clone CI run) the period
       jitter fell from 2.48 to 1.29 taps and the TDC's reading against the ring from 2.12 to
       0.63 tap peak to peak. Eight trees come with M1. With eight trees the first level is
       letfa_tapnand3, a NAND3 with a 0.42 um tap NMOS and a 0.65 um tap PMOS: every tap within
       0.016 / 0.031 / 0.026 tap at tt / slow / fast (runs/taps_select_*_attempt2.txt; 0.037 /
       0.046 / 0.071 with nand3_1), TDC at tt 0 read errors (runs/tdc_tt_taps_attempt2.txt),
       open-loop walks at slow, tt and fast without a timing failure, every edge on target,
       gate at least 3.69 / 4.55 / 5.53 taps after the tree output fell, sub-paths within 0.07
       and 0.20 ps at tt and fast (runs/fa_walk_subpaths_*_taps_attempt2.txt).
   * - M3
     - At slow 24 of 256 read-rule steps were off by up to 0.87 tap, through an apparent rise and
       fall split of 0.28 tap.
     - Serious
     - The flops were right: the bench read each sample 0.82 ns after its edge, before flops near
       their boundary had settled (up to 1.34 ns at slow). The bench now reads at least 200 ps
       after the next reference edge and fails when a code still moves there.
     - Clean taps, 128 steps: 0 off at tt, slow and fast, within 0.39 tap; slow with a 13.2-tap
       step within 0.35 tap (runs/tdc_*_isolated.txt, runs/tdc_slow_isolated_step13.txt).
   * - M4
     - At slow the gate opened 2.71 taps after the tree output fell, and the replica released the
       hold 0.17 ns before the match settled.
     - Serious
     - An and2 of the gate with itself delays the opening only, by about two taps (buffers ahead
       of its second input can add more; two left 1.89 taps at fast with the gated trees, so none
       is fitted); the replica copies the deepest match input, five gates deep.
     - Walk of all 32 targets on the gated trees at slow, tt and fast, both margins and the hold
       release printed for every edge: every edge of the four paths on target, the gate open at
       least 4.85 / 5.38 / 6.26 taps after the tree output fell and 4.95 / 4.51 / 3.63 taps before
       it rose, the hold released at least 1.29 / 0.72 / 0.65 taps after the match
       (runs/fa_walk_margins_*.txt). The
       deep replica costs the top of the range at tt until M1: at most 264.33 MHz against 381.52
       with a three-gate replica (runs/dco_tt.txt, runs/dco_tt_replica3.txt).
   * - M5
     - (a) QA's first target wraps past 256 taps above CN 46.5 at fast. (b) At slow QB lost an edge
       from the start. (c) clkq's duty is 52.52% at tt.
     - Serious
     - (b) QB's edge 4 was lost, not fired early: the counter's bit 2 reached gate flop 5 on lap
       tap 20 42 ps before its clock. Each pair now registers the next lap's bit 2 on the
       counter's own clock tap. (a) and (c) come with M1.
     - (b) Walk at slow: every edge of the four paths on target, lap slack at least 225 ps
       (runs/fa_qb_probe_slow.txt, runs/fa_walk_margins_slow.txt).
   * - M6
     - Each device instance copied the kit's 48 binned cards: the whole deck held 6.88 GB.
     - Serious
     - tools/make_shared_cards.py writes the cards once at the top level at build time, with the
       sheet resistance passed through nrd and nrs. Every header loads the shared file.
     - `make cards-test` in every CI run: the leaf cells and kit cells agree within 0.05 ps and
       2 mV at tt, slow and fast, and a 64-stage chain has the same delay spread over 8 seeds
       (runs/cards_equivalence.txt). The loop deck at tt gives the same figures at 0.24 GB
       (runs/lock_tt_shared.txt).
   * - M7
     - The bandwidth of 3.71 MHz sits 5% under its upper limit, and the sub-paths add latency.
     - Serious
     - The proportional gain is set again at the latency measured after M1.
     - Not done; comes with M1.
   * - M8
     - The loop drew 9.41 mW at tt before the logic against 9 mW.
     - Serious
     - Two-stage lap buffers with unloaded dummy stages in place of dummies that carried a copy of
       the lap load; a smaller driver.
     - Ring and taps with eight NAND3 inputs a tap 3.10 mW at tt; drivers 0.543 mW each
       (runs/ring_tt.txt, runs/driver_tt.txt). The logic's own power from its synthesised netlist
       is 6.96 mW at tt (runs/logic_power_tt.txt), against a line of 0.4, so the power row stays
       open.
   * - N1
     - 32 more gate flops, 100 copy and predecode flops and eight NAND3 pins a tap would take the
       loop to about 12 mW.
     - Serious
     - Only the gate flop of the registered group is clocked in each sub-path; tap buffers and
       drivers to their lines.
     - Tap buffers measured at 1.62 mW with eight NAND3 inputs a tap against 1.2, so their line
       cannot hold. Group clocking comes with M1.
   * - N2
     - The gate flops on lap taps 4 and 20 sample their counter with 0.04 ns of slack at slow.
     - Serious
     - The registered lap bit of M5b.
     - Lap slack printed by every walk (runs/fa_walk_margins_*.txt).
   * - N3
     - Loading the second targets at the first edges breaks the start at slow.
     - Serious
     - Load all eight sub-paths before run from a fixed lead in taps.
     - Comes with M1.
   * - N4
     - The tests were built for one tree a path: a window margin above zero passed, and the tap and
       TDC checks ran with four trees.
     - Serious
     - Every walk prints both window margins and the hold release for every edge, and the tap
       bench steps every select of every tree.
     - Walks and tap bench as above; the eight-tree repeats and the clock bench per sub-path come
       with M1.
   * - N5
     - CI's CPU did not add up for three corners of the whole deck.
     - Serious
     - The shared cards, then a CPU table of every bench with the sub-paths.
     - The table comes with M1; this landing's CI time is in the README.

Review of the sub-path flying adder
-----------------------------------

Splitting each path into two sub-paths (M1) changes the architecture, so the changed flying adder
went to a reviewer who had only the requirements and a description of the block as it was being
built. The reviewer stepped a start at tt, slow and fast, a word toggled across a carry, the
smallest and largest words at slow and fast, and a missed target through small bit-level models,
with assumed flop and tree delays and no transistor run. Rows R1 to R12 are that reading, with what
was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - R1
     - Slow, CN = 15, first B target 4·CN = 60 taps after run: a start pulse made by two
       synchroniser flops on lap tap 0 may still be high when B's first edge clocks the path, so
       that edge's register update is lost. Starts are safe only for CN of 18.7 or more at slow.
     - Critical
     - The start pulse now comes from flops on lap taps 0 and 16 and ends on lap tap 24, 24 to 56
       taps after run, so at CN = 15 it ends at least 12 taps before B's first path clock. The
       sequencer's lead of 4·CN still leaves only about 6 taps for the adder after the pulse at
       CN = 15, so a fixed lead counted in laps stays to be built (item 2 of the sub-paths work).
     - The dco and walk benches start 88 taps after run; the start at the smallest word from the
       sequencer has not run.
   * - R2
     - Fast, CN = 64.5: QB's first target lies 290 taps after run and is taken 256 taps early.
     - Critical
     - The same fixed lead in laps, with the quadrature pair's first targets one period later if
       needed. Not built.
     - Open in signoff/pending (rtl.start_wrap_fast).
   * - R3
     - A missed target swaps the sub-path steering in both paths of the pair: at slow and
       CN = 15 or 19 nothing fires for 256 taps, a phase step that loses lock.
     - Serious
     - Steer the reload to the sub-path whose edge gate fired, or restart the pair through run when
       the toggle has not switched within 2·CN + 16 taps. Not built.
     - Open in signoff/pending (fa.missed_target).
   * - R4
     - With the paths' offsets set once at start, a word change moves A and the quadrature paths by
       0 or ΔW instead of ΔW/2 and ΔW/4.
     - Serious, as read
     - The loop logic already sends each path the increment that keeps A at CN and QB at h after
       B across a word change (A takes the sum of the two half-period words, QB and QA the change
       of h); the reviewer had the flying adder alone. The logic keeps this with the extra edge of
       latency.
     - The bit-true model checks at every edge of every run that A, QB and QA keep their offsets
       from B's next two targets exactly, and the RTL matches the model increment for increment
       (`make logic-test`); both ran with the extra edge of latency.
   * - R5
     - inc is captured by four path clocks 0.66 ns apart, so a word changing across a carry may be
       taken half old and half new.
     - Serious, as read
     - The logic retimes the increments so that each path loads a word that has been still for at
       least half a period (review L4); the reviewer had the flying adder alone.
     - Word toggled across 15.9375 and 16 at slow in the walk bench.
   * - R6
     - The gate window leaves 7 taps of tolerance on the lap tap to gate delay; with two taps of
       delay the last target of a group opens 1.1 taps inside the low half.
     - Serious until measured
     - Measure both margins of every edge at every corner.
     - Walk at slow, word 30.5: at least 4.68 taps after the tree output fell and 5.03 before it
       rose (runs/fa_walk_subpaths_slow.txt); with the word toggled across 16, 5.86 and 7.04; at
       tt 5.13 and 4.34, at fast 5.98 and 3.18 (runs/fa_walk_subpaths_tt.txt,
       runs/fa_walk_subpaths_fast.txt).
   * - R7
     - The restart state of the arming, begun, replica and seen flops was not given.
     - Serious, as read
     - Every one of them, the toggles, the phase flops and the start synchroniser is reset by run
       in the netlist.
     - A restart test at slow has not run.
   * - R8
     - The hold release leaves 24.1% of its 4.48 ns, under the block's 25% rule.
     - Minor
     - Measured in the walks.
     - The walk at slow gives a match loop of 3.15 ns and a tree loop of 3.49 ns against 8.18 ns
       at word 30.5, and the hold released at least 5.14 taps after the match. With the word
       toggled across 16 at slow the match loop kept 16.4 to 28.9% (runs/fa_toggle16_subpaths_slow_6periods.txt).
   * - R9
     - The fall path's steered clock falls a NOT and an AND after clkb rises, while its phase flop,
       clocked by clkb, moves one clock to output after it: a race.
     - Minor
     - Each phase flop is clocked by the inverse of its own path's register clock, so it moves
       only after that clock has fallen; both paths fire first with sub-path 0.
     - In the netlist; walks as above.
   * - R10
     - The gate flops on lap taps 0 and 16 sample their own counter on its clock edge, a hold race.
     - Minor
     - Kept: the counter's outputs change at least a flop's clock to output and a buffer later,
       and every walk prints the lap slack.
     - Lap slack at least 239 ps on lap tap 4 and 166 ps on lap tap 20 in the walk at slow.
   * - R11
     - 64 gate flops clocked every lap cost about 0.7 mW at tt and load the lap taps unevenly.
     - Minor
     - Group-clocked gate flops (N1), not built; power measured in the loop deck.
     - Supply power 10.96 mW at tt in the lock deck against 8.93 with one tree a path
       (runs/lock_tt_subpaths.txt).
   * - R12
     - One more output period of loop latency.
     - Minor
     - The logic and the model count each word one period later; the proportional gain is
       67/4096 for 3.0 MHz at 3.17 reference cycles.
     - Model bench at tt, slow and fast: 3.02 MHz and 1.09 dB at each (runs/model_*.txt).

The transistor runs of the sub-path netlist added two findings that the reading did not have. With
the word toggled across 16 at slow, every path's second sub-path is armed by a flop on the path
clock 31.7 to 35.4 taps after the first target, after the gate flop of its own first target has
been clocked, so that target is lost; clocking the arming flop from the first sub-path's gate
would arm it about 15 taps early. A sub-path's gate also closes 1.5 to 2.0 ns after its edge at
slow, because its hold starts at the steered clock, which at the smallest words can leave it open
when the other path's edge returns the enable. The arming stays open in signoff/pending
(fa.s1_arming); the late close is mended, each edge gate now closing at its sub-path's steered
clock (doc/failures.rst, runt from an open gate).

Of the earlier rows, M1 (two sub-paths a path) and M7 (the proportional gain) are built, and the
output range is met at every corner on the schematic (runs/dco_*.txt). M5a and N3 are built in
part: every sub-path is loaded before its first edge, the second from a start pulse after run, but
the sequencer's lead is still 4·CN (R1, R2). M5c (duty), the group-clocked gate flops of N1 and the
CPU bound of N5 are not met; doc/ci_time.rst gives the CPU table. N2's separate lap buffers are
built, one set for each sub-path of the two paths. N4's eight-tree tap check has run at every
corner (the taps at fast move 0.071 tap, against 0.05) and its TDC check at tt and fast.

Review of the sub-path landing
------------------------------

The sub-path landing was read with its netlists, the loop logic, the model and the recorded runs,
and a clean-clone CI run was timed. Rows P1 to P6 are that reading. Rows Q1 to Q5 came from a
reading of the work that P1 to P6 asked for, before it was started. Each row gives what was done
about it in the landing that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - P1
     - A path's two sub-paths merged in the kit's nand2_2 with one on the pin next to the output
       and one on the bottom pin, so sub-path 1's steered clock came 12 to 17 ps after sub-path
       0's and a path's periods alternated by about 0.23 tap (60.77 to 61.23 taps at word 30.5).
     - Serious
     - The merge is a hand-written cell, letfa_edge_merge (spice/letfa_merge.spice): two
       series stacks with the inputs swapped and two pull-ups in parallel. Gate 1 carries a
       dummy buffer to match the arming tap on gate 0.
     - One-cell bench (`make fa-merge`): output rise from A and from B within 0.09 ps at tt,
       slow and fast, against 11.2 ps for the kit cell at tt (runs/fa_merge_*.txt). Walks at
       word 30.5: sub-paths within 0.21 / 0.07 / 0.09 ps and every period within 0.020 / 0.032 /
       0.086 tap of 61 at tt / slow / fast (runs/fa_walk_subpaths_*_reanalysed.txt). Locked run:
       see P5.
   * - P2
     - Peaking was judged on the PI loop while the product's mode adds a drift integrator at
       3/256 of Ki (1.65 dB), and the deck ran neither the drift integrator nor the word rule.
     - Serious
     - The bit-true model carries the drift integrator, lock flag and word rule in the RTL's
       register order, and its z-domain transfer the drift term. The drift gain is 1/128 of Ki,
       which peaks at 1.34 to 1.37 dB over 2.83 to 3.33 reference cycles of latency. The model
       bench prints the rows for the product's mode and the PI figures beside them.
     - Model bench in the clean-clone CI run on commit affa0ea: 3.007 / 3.006 / 3.007 MHz,
       1.357 dB and 0.54 us at tt / slow / fast, 3.16 reference cycles of latency. RTL against
       the model in the product's mode, four cases under Icarus and Verilator
       (`make logic-test`). The logic bench's drift case fails
       at N = 177.305 (1.023 taps) and N = 294.37 (1.438 taps) and stays a listed miss. The word
       rule's window now follows the control at once and its residue moves it at 3 and -2 codes
       (attempt 3): 9 of 63 sweep cases with 2-tap periods against 24, and the model's step
       response in the product's mode equals the PI loop's (-0.181 tap, runs/model_step_tt.txt).
   * - P3
     - The logic clocks at 300 MHz registers that change once a reference cycle.
     - Serious for power
     - The word pipeline carries each word as a 4-bit offset from a reference word kept at the
       update rate, and the lock counters, drift and base share the update clock gate.
     - Revision equivalence, 10 cases in the plain and the preset start, 0 mismatches
       (the revision equivalence record of that change). Power 6.22 to 6.12 mW at tt with no
       clock tree: most of those registers were already on gated clocks, and a gated flop still
       clocks once a reference cycle. The restructure adds about 1.2 ns to the period-sum and
       retimed-increment paths at 378 MHz, which already failed before it. Power attempt 3
       decodes the TDC word once, ahead of the reference hold register, so the output domain
       samples 12 bits instead of 44: revision equivalence against 89e36b9, 20 runs with 0
       mismatches (runs/logic_revision_equivalence.txt), and 6.18 to 5.60 mW at tt with no clock
       tree, 8.18 to 7.30 mW with every flop at the output rate (runs/logic_power_tt.txt). The
       increments' slack at tt is 0.680 ns against 0.668, and the worst internal clk_core path
       goes from -33.6 to -26.6 ns.
   * - P4
     - All 64 gate flops of a path pair are clocked every lap though only one can set.
     - Serious for power
     - Gate flop j is clocked through an and2 of lap tap j and a one-hot group bit registered
       on the sub-path clock, and the gate's own and2 is taken out of the opening path. The
       start synchroniser's flops stop once the start is done.
     - Walks at tt, slow and fast: every edge on target, gate open at least 4.16 taps after the
       tree output fell and 3.90 before it rose, every group-bit clock edge inside the hold.
       The flying adder's own supply falls only 45 to 62 uW (5.300 / 3.814 / 7.503 mW), against
       the 1.45 mW that the review estimated: the clock pins' charge is drawn from the lap
       buffers, and the 64 added group flops take back part of the saving. No per-block split
       has run.
   * - P5
     - Period jitter was taken over 11 periods on 11 taps in the PI mode.
     - Serious
     - The deck runs in the product's mode in CI (Q1, ``make lock``). A window of 32 periods
       from the model's state is not built (Q4).
     - Lock deck at tt on the landed netlist, 4 locked cycles: 1.167 taps peak to peak over 11
       taps reached in the PI loop (runs/lock_tt_pi_merge.txt) and 1.174 in the product's mode
       (runs/lock_tt_product_mode_follow.txt), against 1.58 before the symmetric merge. The row still
       needs 32 periods on every tap and the extracted ring.
   * - P6
     - CI's CPU figures came from 8 to 11 simulations on 8 cores.
     - Moderate
     - The figures in doc/ci_time.rst are marked with the load they were taken under.
     - Four loop benches at tt, each with its lock and step deck, ran with eight simulations on
       eight cores: 27.7 CPU-s a simulated ns for the lock deck and 27.5 for the step deck
       (runs/lock_tt_pi_merge.txt). The corners' decks are not in CI yet.
   * - Q1
     - A deck in the product's mode would wait about 64 reference cycles for the locked flag.
     - Serious
     - A preset start (calibrate low, preset_lock high) loads the lock state: locked flag set,
       the word rule's base at the preset word, the drift integrator cleared. A status pin,
       enhanced_on, and status bit 5 show the rule and the drift integrator on.
     - Logic bench cases preset_tt, preset_fast and preset_outside; the reset tests and the
       d_cosim smoke test check enhanced_on. In the lock deck at tt the status pin stays high
       over every locked cycle and the count of clk and clkq rises is right, but 7 cycles after
       the 2% step the period had changed by only -0.030 tap against the -0.125 that lock_tt
       asks (runs/lock_tt_product_mode.txt): the word rule held the word on its base and the
       code above, and the base moved one code a reference cycle. The rule now lets its window
       follow the control at once (word-rule attempts 2 and 3, doc/logic.rst), and the deck in
       the product's mode gives locked = 1, the status pin high over every locked cycle and
       -0.153 tap after the step (runs/lock_tt_product_mode_follow.txt), against -0.152 for the
       PI loop (runs/lock_tt_pi_merge.txt). CI's deck runs the product's mode.
   * - Q2
     - One load before run cannot keep every first target within a lap at fast above CN 47.8.
     - Serious
     - The sequencer places the first B target N/2 + CN - 2k·CN after run, with the shortest of
       k = 1, 0, -1, -2 that leaves 72 taps from run and puts B's second target 125 taps after
       run. Whole output periods keep the phase, and the loop's first sample counts from the
       actual first edge. A lead of 112 taps, tried before, moved the phase and turned the step
       correction on transistors to +0.046 tap (runs/lock_tt_lead_subpaths.txt).
     - Unit tests: the first targets stay within a register turn over the clamp except at N 239
       to 258 and CN 51.5 to 57.3, where no whole period fits between 72 taps and 252 - 1.5·CN
       (strict listed miss in tests/test_model.py). RTL against the model with a k = -2 case
       (``make logic-test``); the model's step response unchanged (runs/model_step_tt.txt); the
       deck at tt in the product's mode gives -0.153 tap as before
       (runs/lock_tt_product_mode_period_lead.txt, k = 0 there). Open-loop starts and restarts
       put every first edge on target at fast (CN 49 and 64.5), at slow (the clamp's smallest
       word, 18.5, and 24) and at slow on the 88.95 ps tap (19.5)
       (runs/*_period_lead.txt). At CN 15.0625 on the 88.95 ps tap path A's S0 fires a runt
       after its first edge in the start and the restart, because its gate closes after the
       enable returns (doc/failures.rst, runt from an open gate), and the tree loop margin is
       24.7%
       (runs/fa_w15p0625_subpaths_slow_lead_load6f_4periods_period_lead.txt,
       runs/fa_w15p0625_subpaths_slow_restart_load6f_4periods_period_lead.txt). With each
       edge gate closed at its steered clock (netlist of commit b064af2) every edge of every
       path, the first two included, is on target with no runt in the starts and restarts at
       fast (CN 49 and 64.5), at slow (18.5 and 24) and at slow on the 88.95 ps tap (19.5,
       15.0625 and 14.6875) (runs/fa_*_lead_*gate_close.txt, runs/fa_*_restart_*gate_close.txt).
       The tree loop margin at the smallest words is under 25%: 22.7% at CN 18.5 at slow, 21.2%
       and 18.2% at CN 15.0625 and 14.6875 on the 88.95 ps tap (fa.tree_loop_margin,
       fa.s1_arming).
   * - Q3
     - The arming case left out CN 15.03, the word of the 4.68 ns budget.
     - Serious
     - Run at CN 15.0625 and CN 16 at slow on the 88.95 ps tap, 6 periods, after the bench's
       analysis was mended to measure the lap that the run's end cuts short.
     - At CN 16 every edge is on target with no timing failure, the second sub-path armed at
       least 17.29 taps ahead and the hold released at least 2.90 taps after the match
       (runs/fa_w16_subpaths_slow_load6f_6periods.txt). At CN 15.0625 every edge is on target,
       armed at least 11.98 taps ahead, hold at least 2.27 taps after the match, but the falling
       paths' tree loop margin is 24.61% against 25%, so that run fails, and its group-bit gate
       clocks come 0.87 tap inside the hold's edge
       (runs/fa_w15p0625_subpaths_slow_load6f_6periods_reanalysed.txt). The walk at slow with an
       88 ps tap (88.95 ps) at word 30.5 on the landed netlist: every
       edge on target, sub-paths within 0.14 ps, gate open at least 5.12 taps after the tree
       output fell (runs/fa_walk_subpaths_slow_load6f.txt). The word toggled across 16 on the
       88 ps tap ran on the netlist before the group-clocked gate flops, every edge on target
       (runs/fa_toggle16_subpaths_slow_load6f_6periods.txt). With each edge gate closed at its
       steered clock and the narrow-tap first-level gate (netlist of commit b064af2), CN 17, 16
       and 15.0625 over 6 periods and the clamp's smallest word there, 14.6875, over 4 periods
       from the whole-period lead: every edge on target, no edge gate dip without an edge, no
       runt, the second sub-path armed at least 19.07, 16.34, 11.07 and 12.68 taps ahead. CN 17
       and 16 have no timing failure; CN 15.0625 and 14.6875 fail on the tree loop margin, 21.2%
       and 18.2% against 25%, with 5 and 10 timing failures, the narrow-tap gate's tree being
       about 70 ps slower at slow (runs/fa_w17_subpaths_slow_load6f_6periods_gate_close.txt,
       runs/fa_w16_subpaths_slow_load6f_6periods_gate_close.txt,
       runs/fa_w15p0625_subpaths_slow_load6f_6periods_gate_close.txt,
       runs/fa_clamp_low_subpaths_slow_lead_load6f_4periods_gate_close.txt). The arming at those
       two words stays open (fa.s1_arming).
   * - Q4
     - A 32-period window rarely holds the worst periods of the sweep.
     - Serious
     - Not built: the lock deck still starts from the preset codes at N/6.
     - Not run.
   * - Q5
     - Six decks and five other jobs would oversubscribe 8 cores.
     - Serious for CI
     - Not built: the corners' decks are not in CI yet, and the slot ledger is still sized by
       memory.
     - Not run.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, and whether it has run
   * - D1
     - Documents called the preset start the product's mode, let locked read as on frequency,
       omitted the kit cells' missing parasitics and the driver's rise thresholds.
     - Documents
     - Stated in the loop logic guide and README.
     - None; no run.
