CI time
=======

CI builds everything from source, runs the unit tests, the logic tests and the shared-card test,
and then `signoff run signoff/letfa.toml`, which runs each bench at tt, slow and fast side by side
on as many cores as the machine has. The whole transistor deck of the loop sets CI's length. With
two sub-paths a path it takes 24 to 29 s of CPU a simulated nanosecond at tt with no more
simulations than cores, so the loop bench runs a lock deck and a step deck side by side.

Figures with no more simulations than cores
-------------------------------------------

These runs were made with at most eight simulations on the eight cores, on the landed netlist.

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Run
     - CPU (s)
     - Record
   * - Loop bench at tt, lock deck, 86 ns
     - 2383
     - runs/lock_tt_pi_merge.txt (27.7 CPU-s a simulated ns)
   * - Loop bench at tt, step deck, 114.6 ns
     - 3151
     - runs/lock_tt_pi_merge.txt (27.5 CPU-s a simulated ns)
   * - Loop bench at tt from the preset start, word rule on, lock deck / step deck
     - 2268 / 3180
     - runs/lock_tt_product_mode_period_lead.txt (26.4 and 27.7 CPU-s a simulated ns, six to
       eight simulations on eight cores)
   * - Same with each edge gate closed at its steered clock, lock deck / step deck
     - 2505 / 3300
     - runs/lock_tt_gate_close.txt (29.1 and 28.8 CPU-s a simulated ns, seven to eight
       simulations on eight cores)
   * - Open-loop walk of all 32 targets, 16 periods, tt / slow / fast
     - 2076 / 2326 / 2525
     - runs/fa_walk_subpaths_*.txt
   * - Same with each edge gate closed at its steered clock (User time of the whole bench)
     - 2148 / 2386 / 2656
     - runs/fa_walk_subpaths_*_gate_close.txt
   * - Open-loop walk at slow and cold / at slow on an 88 ps tap
     - 2221 / 2344
     - runs/fa_walk_subpaths_slow_cold.txt, runs/fa_walk_subpaths_slow_load6f.txt
   * - Model bench at tt / slow
     - 302 / 418
     - runs/model_tt.txt, runs/model_slow.txt

Clean-clone run on the landed netlist
-------------------------------------

The clean-clone CI run on commit 08cafc3 took 2920 s on 8 cores, with the sign-off's benches 2776 s
of it, and nothing else ran beside it. The loop deck ran from the preset start, word rule and drift
integrator on, on the netlist with each edge gate closed at its steered clock. The benches took, in
CPU seconds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - slow
     - fast
   * - loop (lock deck 2032 and step deck 2686 at tt, 23.6 and 23.4 CPU-s a simulated ns,
       0.47 GB each)
     - 4718 for the two decks, 64 for the idle ring and settling
     - idle ring and settling only, 63
     - idle ring and settling only, 76
   * - dco (frame and range decks)
     - 691
     - 672
     - 832
   * - model (block runs)
     - 267
     - 325
     - 245

With the build, the unit tests, the logic tests and the shared-card test this is about 141
CPU-minutes, within the 200 that lets a machine of two cores finish in 120 minutes, and the loop
bench took about 46 minutes of wall time. The run before, on commit f2173ca with the same code,
took 3562 s and about 165 CPU-minutes (lock and step decks 2391 and 3268 s), and the one before
that, on commit 2fcef4d, 3103 s and about 145 CPU-minutes, with an open-loop walk beside its first
minutes (lock and step decks 2090 and 2867 s). The corners' decks, the clock bench and the faults
that the next work adds are not in this figure.

Benches in CI
-------------

The CPU figures in this table are from the runs named, made with eight to eleven simulations on
the eight cores, so they may be up to twice as high as on a machine with a core for each
simulation. They are on the sub-path netlist unless the run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Step
     - CPU (min)
     - Wall (min)
     - Run
   * - Build, unit tests, logic tests, shared-card test
     - 8
     - 8
     - `make test` before the sign-off; the shared-card test alone about 4.5 CPU-minutes
       (runs/cards_equivalence.txt)
   * - Loop bench at tt: idle ring, behavioural settling, lock deck (86 ns) and step deck
       (114.6 ns) side by side, logic power
     - 170
     - 101
     - runs/lock_tt_subpaths.txt: lock deck 4357 s, step deck 5729 s
   * - Loop bench at slow and fast: idle ring and behavioural settling
     - 5
     - 3
     - runs/loop_slow_shared.txt (before the sub-paths)
   * - dco bench at tt, slow and fast
     - 78
     - 29
     - runs/dco_tt.txt, runs/dco_slow.txt, runs/dco_fast.txt: 1493, 1435 and 1727 s
   * - Model bench at tt, slow and fast
     - 37
     - 20
     - runs/model_tt.txt, runs/model_slow.txt, runs/model_fast.txt: 720, 921 and 562 s
   * - Logic bench and its planted fault
     - 2
     - 1
     - runs/logic_bench.txt
   * - In all
     - 300
     - about 106 on 8 cores
     -

The clean-clone CI run on commit 7dbcf16 took 5519 s on 8 cores, with the sign-off's benches
5231 s of it. There the lock and step decks took 3882 and 4977 s of CPU, less than by hand because
fewer simulations ran beside them for most of their length, and the dco bench 1324, 1288 and 1567 s
at tt, slow and fast.

The plan holds CI under 200 CPU-minutes, so that a machine of two cores finishes in 120 minutes,
with no bench over 90 minutes. Both are missed: 300 CPU-minutes, and the loop bench takes about
101 minutes of wall time by hand and about 87 in CI, because its step deck alone takes 83 to 95
minutes of CPU. On two cores the
loop bench's two decks would hold both cores for most of its length and the rest would follow,
about 150 minutes in all.

Runs still to come
------------------

These are projected on the sub-path netlist from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Run
     - CPU (min)
     - Basis
   * - Lock and step decks at slow and fast
     - 340
     - 170 at tt, taken as the same at slow and fast
   * - Clock bench, nominal and mismatch samples at three corners
     - 210
     - ten runs of 8 to 11 CPU-minutes on the earlier netlist (runs/clock_*.txt), 1.6 times as
       many flying-adder transistors
   * - Circuit faults on the dco bench and the model bench
     - 95
     - the dco bench at three corners and the model bench at slow
   * - In all, with the benches above
     - about 945
     -

The remaining work therefore needs a loop deck several times cheaper, not only a different
schedule. Nothing beyond the simulator settings of the tolerance study has been tried, and that
study found no setting faster by more than 1% (runs/tolerance_tt.txt).
