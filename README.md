# LETFA

LETFA generates the 300 MHz link clock and its quadrature copy for the transmit side of a
die-to-die link on SKY130 at 1.8 V. It is a time-domain all-digital PLL whose oscillator is a
flying adder fed by a free-running ring of 16 pseudo-differential delay cells. The ring gives 32
taps spaced by one delay, and a TDC of 32 StrongARM flops samples the same taps on every 100 MHz
reference edge. The detector and the oscillator therefore count time in the same unit, the loop
gain is a pure number, and no gain calibration is needed. The ring itself is never tuned.

```
 ref 100 MHz -> [refbuf] --ref_int------------------------------------------------+
                                                                                  |
 [ring] --node[31:0]--> [taps] --tap[31:0]----+--> [tdc] --code[31:0], laps--> [ctrl] (RTL)
  16 delay cells          32 buffers,         |     32 StrongARM flops,          |   ^
  power-down from ctrl    lap buffers, dummies|     Gray lap counters            |   | clk_core
                                              |                    increments    |   |
                                              +--> [fa] <----------------------- +   |
                                                    paths A, B  --clk_core---------------+--> [driver] --> clk   0.5 pF
                                                    paths QA, QB --clkq_core-------------> [driver] --> clkq  0.5 pF
```

The output period is 2·CN taps, where CN is the applied word with four fraction bits. Paths B
and A make the rising and falling edges of the link clock, and paths QB and QA those of the
quadrature clock, each from its own target register advanced at its own edge. Each path has two
sub-paths that take its targets in turn, each with a copy of the target, a gated 32:1 tree, a lap
compare and an edge gate, so a sub-path has two output periods to select its next tap.

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads) or from
a model, as the source column says. Nothing has been drawn or extracted yet. The sky130_fd_sc_hd
cells of the flying adder (its gated trees included) and of the TDC's clock buffers and lap
counters are simulated from the kit's SPICE library, as transistors without their layout
parasitics, which the specification allows for what stays schematic. With the cells' extracted
parasitics, in runs outside the project's benches that are not recorded here, the flying adder
misses targets at tt and slow and the closed loop at tt does not run. The date of each run and its
full output are in the file named under Run.

| Figure | Value | Run | Source |
|---|---|---|---|
| Tap spacing at tt / slow / fast, eight NAND3 inputs a tap | 56.33 / 70.88 / 44.01 ps (first shared-card file at slow and fast) | `make ring-record`, runs/ring_*.txt | schematic |
| Worst tap position error, ring and taps alone, tt | 0.0013 tap with eight NAND3 inputs a tap, 0.00025 with the earlier load | runs/ring_tt.txt, runs/ring_tt_open_trees.txt | schematic |
| Tap position error with the eight gated trees of the sub-paths stepped through every select, narrow-tap first-level gate, tt / slow / fast | within 0.016 / 0.031 / 0.026 tap, against 0.05; ring and tap power 3.23 / 2.35 / 4.52 mW; tree latency on the rise 10.33 / 11.90 / 8.84 taps | `make taps-select-record TAPS_SUFFIX=_attempt2`, runs/taps_select_*_attempt2.txt | schematic |
| Open-loop walk at word 30.5 with the narrow-tap first-level gate, tt / slow / fast | every edge on target, no timing failure, gate open at least 4.55 / 3.69 / 5.53 taps after the tree output fell, sub-paths within 0.07 / 0.13 / 0.20 ps, every period within 0.022 / 0.030 / 0.082 tap of 61, clk duty 49.04 / 48.72 / 49.29%, quadrature 88.52 / 88.52 / 88.51 deg | runs/fa_walk_subpaths_*_taps_attempt2.txt | schematic |
| Same with each sub-path's edge gate closed at its steered clock (a21oi_1), tt / slow / fast | every edge on target, no timing failure, no edge gate dip under 0.9 of the supply without an edge, gate open at least 5.47 / 4.59 / 6.51 taps after the tree output fell and 4.64 / 5.38 / 3.21 before it rose, hold released at least 4.18 / 4.15 / 3.07 taps after the match, sub-paths within 0.07 / 0.18 / 0.41 ps, every period within 0.009 / 0.009 / 0.026 tap of 61, clk duty 49.04 / 48.72 / 49.29%, clkq 50.70 / 50.36 / 50.93%, 88.52 / 88.52 / 88.51 deg, flying adder 5.31 / 3.82 / 7.52 mW | `make fa-walk-margins FA_CORNER=tt FA_RECORD=fa_walk_subpaths_tt_gate_close` (slow, fast), runs/fa_walk_subpaths_*_gate_close.txt | schematic |
| Same at slow and cold (ss, 1.71 V, -40 C) / at slow on the 88.95 ps tap (6 fF on every ring node) | every edge of the four paths on target, no timing failure, no edge gate dip without an edge, gate open at least 4.26 / 5.44 taps after the tree output fell and 5.22 / 5.25 before it rose, hold released at least 2.95 / 4.10 taps after the match, sub-paths within 0.10 / 0.15 ps, every period within 0.019 / 0.007 tap of 61, clk duty 48.43 / 48.82 %, clkq 50.08 / 50.46 %, 88.52 deg, flying adder 3.56 / 3.05 mW | `make fa-walk-margins FA_CORNER=slow_cold FA_RECORD=fa_walk_subpaths_slow_cold_gate_close` (FA_CORNER=slow FA_NODE_LOAD=6), runs/fa_walk_subpaths_slow_cold_gate_close.txt, runs/fa_walk_subpaths_slow_load6f_gate_close.txt | schematic |
| Word toggled every period across 31.9375 and 32 with each edge gate closed at its steered clock, 6 periods, slow / slow and cold / fast | all 24 edges on target against the bit-true reference, no timing failure, no edge gate dip without an edge, sub-paths within 0.42 / 0.94 / 1.14 ps, clk duty 49.06 / 48.78 / 49.56 % | `make fa-walk-margins FA_CASE=toggle32 FA_PERIODS=6 FA_CORNER=slow FA_RECORD=fa_toggle32_subpaths_slow_6periods_gate_close` (slow_cold, fast), runs/fa_toggle32_subpaths_*_6periods_gate_close.txt | schematic |
| Same with the kit's nand3_1 as the first level | within 0.037 / 0.046 / 0.071 tap (four trees: 0.017 / 0.022 / 0.033; open trees: -0.94 to +2.02 taps at tt); ring and tap power 3.52 / 2.56 / 4.93 mW | runs/taps_select_*.txt | schematic |
| Ring release from power-down | one wavefront at every corner and crossing | runs/ring_*.txt | schematic |
| Ring and taps power at tt | 3.10 mW (1.485 ring, 1.619 taps with eight NAND3 inputs a tap; 1.249 taps with the earlier load) | runs/ring_tt.txt, runs/ring_tt_open_trees.txt | schematic |
| Driver duty into 0.5 pF at 300 MHz, tt / slow / fast | 50.04 / 50.08 / 50.36 %, rise 20 to 80% 250 / 291 / 214 ps | runs/driver_*.txt | schematic |
| Driver power at tt | 0.543 mW each (0.675 before) | runs/driver_tt.txt | schematic |
| TDC read rule on clean taps, 128 steps of 19.777 taps, tt / slow / fast | 0 steps off by more than half a tap, positions within 0.367 / 0.364 / 0.390 tap | `make tdc-record TDC_TAPS=isolated`, runs/tdc_*_isolated.txt | schematic |
| TDC read rule on clean taps, slow, the loop's own step (13.236 taps) | 0 steps off, positions within 0.352 tap; half-tap boundaries 0.06 to 0.16 tap after the full-tap ones | runs/tdc_slow_isolated_step13.txt | schematic |
| TDC read rule with the eight gated trees on the taps, 128 steps of about 19.777 taps, tt / slow / fast | 0 steps off, positions within 0.339 / 0.333 / 0.411 tap (four trees at tt: 0 of 256 off; open trees: 28 of 254 off); the slow run measures the deck's own spacing first (70.96 ps), tt and fast used the ring bench's | runs/tdc_tt.txt, runs/tdc_slow.txt, runs/tdc_fast.txt, runs/tdc_tt_open_trees.txt | schematic |
| TDC power at tt | 0.66 mW, of which the lap counters 0.24 | runs/tdc_lap_power_tt.txt | schematic |
| Flying adder with two sub-paths a path, symmetric edge merge and group-clocked gate flops, open loop, walk of all 32 targets, word 30.5, tt / slow / fast | every edge of the four paths on target; sub-paths of a path within 0.21 / 0.07 / 0.09 ps and every period within 0.020 / 0.032 / 0.086 tap of 61 (60.77 to 61.23 taps before the merge); gate open at least 4.65 / 4.16 / 5.47 taps after the tree output fell and 5.00 / 5.69 / 3.90 before it rose; hold released at least 4.16 / 4.17 / 4.60 taps after the match; every group-bit clock edge inside the hold; clk duty 49.03 / 48.72 / 49.29 %, clkq 50.71 / 50.37 / 50.93 %; 88.5 degrees; 5.300 / 3.814 / 7.503 mW | `make fa-walk-margins FA_CORNER=tt` (slow, fast), runs/fa_walk_subpaths_*_reanalysed.txt | schematic |
| Same at slow and cold (ss, 1.71 V, −40 °C) / at slow on an 88.95 ps tap | every edge on target; sub-paths within 0.25 / 0.14 ps, periods within 0.019 / 0.021 tap; gate open at least 3.34 / 5.12 taps after the tree output fell and 5.02 / 5.46 before it rose; clk duty 48.43 / 48.81 % | `make fa-walk-margins FA_CORNER=slow_cold`, `FA_NODE_LOAD=6`, runs/fa_walk_subpaths_slow_cold.txt, runs/fa_walk_subpaths_slow_load6f.txt | schematic |
| Edge merge alone, output rise from each input, tt / slow / fast | within 0.07 / 0.09 / 0.05 ps (kit nand2_2 at tt: 11.2 ps apart) | `make fa-merge`, runs/fa_merge_*.txt | schematic |
| Word 17 and word 16 at slow on the 88.95 ps tap, landed netlist, 6 periods | every edge on target, no timing failure, hold at least 2.69 / 2.90 taps after the match, the gate closing at most 1.89 ns after its edge with no extra edge | runs/fa_w17_subpaths_slow_load6f_6periods.txt, runs/fa_w16_subpaths_slow_load6f_6periods.txt | schematic |
| Word 15.0625 (378 MHz) at slow on the 88.95 ps tap, landed netlist, 6 periods | every edge on target, second sub-path armed at least 11.98 taps ahead, hold at least 2.27 taps after the match, but the falling paths' tree loop margin 24.61% against 25% | runs/fa_w15p0625_subpaths_slow_load6f_6periods_reanalysed.txt | schematic |
| Word toggled across 15.9375 and 16 at slow on the 71 ps tap (beyond the clamp), landed netlist | every edge on target, 14 timing failures, hold released 1.04 taps before the match on path A | runs/fa_toggle16_subpaths_slow_6periods_landed.txt | schematic |
| Word toggled across 31.9375 and 32 at tt, landed netlist, 6 periods | all 24 edges on target, no timing failure, sub-paths within 0.77 ps | runs/fa_toggle32_subpaths_tt_6periods.txt | schematic |
| Same with each edge gate closed at its steered clock, 16 periods (the 64-edge case of the netlist with one tree a path) | all 64 edges on target against the bit-true reference, no timing failure, no edge gate dip without an edge, clk duty 49.68 %, clkq 49.68 % | `make fa-walk-margins FA_CASE=toggle32 FA_CORNER=tt FA_RECORD=fa_toggle32_subpaths_tt_gate_close`, runs/fa_toggle32_subpaths_tt_gate_close.txt | schematic |
| Same, word toggled every period across 15.9375 and 16, netlist before the group-clocked gate flops, second sub-path armed from the first sub-path's gate | every edge on target at tt, fast and slow on an 88.94 ps tap; at slow on the 71 ps schematic tap (CN 16, beyond its clamp) every edge on target with 13 timing failures | runs/fa_toggle16_subpaths_tt_6periods.txt, runs/fa_toggle16_subpaths_fast_6periods.txt, runs/fa_toggle16_subpaths_slow_load6f_6periods.txt, runs/fa_toggle16_subpaths_slow_6periods.txt | schematic |
| Flying adder with one tree a path, open loop, walk of all 32 targets on the gated trees, word 30.5, slow / tt / fast | 64 of 64 edges of four paths on target at each; gate open at least 4.85 / 5.38 / 6.26 taps after the tree output fell and 4.95 / 4.51 / 3.63 before it rose; hold released at least 1.29 / 0.72 / 0.65 taps after the match; lap counter settled at least 225 ps before the gate flops on lap taps 4 and 20; 88.53 degrees | `make fa-walk-margins`, runs/fa_walk_margins_*.txt | schematic |
| Same with two opening-delay buffers | every edge on target, but the gate opened only 3.07 / 2.72 / 1.89 taps before the tree output rose | runs/fa_walk_margins_delay2_*.txt | schematic |
| Flying adder power in the walks, slow / tt / fast | 2.84 / 3.94 / 5.60 mW (3.17 at tt before the gated trees) | runs/fa_walk_margins_*.txt | schematic |
| Flying adder open loop, word toggled every period across 31.9375 and 32, all four paths, tt | 59 of 64 edges on target; 5 one tap early at edges 3 and 4, cause not found | runs/fa_dco_toggle32_both_tt.txt | schematic |
| Target adder, carry through all twelve bits, tt / slow | 883 / 1224 ps from the path clock | runs/fa_parts_tt.txt, runs/fa_parts_slow.txt | schematic |
| Loop bandwidth and peaking in the product's mode, drift integrator at 1/128 of Ki, Kp = 67/4096, tt / slow / fast | 3.007 / 3.006 / 3.007 MHz, 1.357 dB at 3.16 reference cycles of latency at each (PI terms alone 3.02 MHz, 1.09 dB) | model bench in the clean-clone CI runs on commits 08cafc3 and 2fcef4d | bit-true model on schematic block runs |
| Loop logic against the bit-true model | 8 cases, 900 periods each, no mismatch | runs/logic_rtl.txt | RTL |
| Logic clock to output, tt, unplaced | 0.47 to 0.65 ns | runs/logic_sta_tt.txt | synthesised netlist |
| Start, ring release to the first locked reference edge, tt | 34.3 ns | runs/loop_start_tt.txt | schematic |
| Behavioural settling at the corner's measured ring, tt | locked in 7 reference cycles | loop bench in `make test` | behavioural ring, flying adder and TDC, RTL |
| Closed loop on transistors at tt, started in lock, 4 locked cycles, 2% reference step, 8 cycles | locked = 1: phase within 57.7 to 59.4 taps in lock, 3 clk and 3 clkq rises in each of 11 cycles, period 0.28 tap shorter after the step | `make lock`, runs/lock_tt.txt (and the loop bench in CI) | schematic |
| Period jitter in that run, locked cycles | 2.49 taps peak to peak, of which the start's first period is 1.7 taps short; 1.19 taps after it | runs/lock_tt.txt | schematic |
| Supply power in that run, locked cycles, logic not included | 9.41 mW | runs/lock_tt.txt | schematic |
| Loop logic power at tt, data nets at 0.03 transitions a ns, gated flops at one edge a reference cycle, no clock tree | 5.73 mW with the whole-period start lead (5.60 mW before it, 6.18 before the single TDC decode, 6.22 before the per-period registers) | `make logic-power-record`, runs/logic_power_tt.txt | synthesised netlist, OpenSTA |
| Closed loop at tt on the shared device cards, before the gated trees | locked = 1, period change -0.281 tap, period jitter 2.484 taps, 12 taps reached, 9.412 mW; TDC reading against the ring 2.12 taps peak to peak over 15 edges, clean codes | runs/lock_tt_shared.txt | schematic |
| Closed loop at tt with the gated trees, two opening-delay buffers, in the clean-clone CI run on commit dbb5d71 | locked = 1, 3 clk and 3 clkq rises in every cycle (margin 7.06 taps), period change -0.40 tap, period jitter 1.29 taps over 11 taps reached, TDC reading against the ring 0.63 tap peak to peak with clean codes, supply 8.96 mW, logic 6.96 mW, power 15.91 mW; 5340 s of CPU and 0.28 GB | loop bench in CI | schematic, logic from its synthesised netlist |
| Closed loop at tt from the preset start, word rule and drift integrator on, with the narrow-tap first-level gate, lock and step decks side by side | locked = 1: status pin high over every locked cycle, counts right (margin 9.66 taps), period change -0.147 tap after the step, period jitter 1.302 taps over 11 taps reached, TDC reading 0.51 tap peak to peak with clean codes, supply 10.56 mW, logic 7.43 mW, power 17.98 mW; 2090 and 2867 s of CPU | loop bench in the clean-clone CI run on commit 2fcef4d | schematic, logic from its synthesised netlist |
| Closed loop at tt with the symmetric merge and group-clocked gate flops, PI loop, lock deck (4 locked cycles) and step deck (2% step at the first locked edge, 7 cycles after it) side by side | 3 clk and 3 clkq rises in each of 9 cycles (margin 9.61 taps), period change -0.152 tap after the step, period jitter 1.167 taps over 11 taps reached, TDC reading 0.53 tap peak to peak with clean codes, supply 10.79 mW, logic 8.03 mW, power 18.82 mW; 2383 and 3151 s of CPU with eight simulations on eight cores, 0.47 GB | runs/lock_tt_pi_merge.txt | schematic, logic from its synthesised netlist |
| Same from the preset start (word rule and drift integrator on), word rule as built | locked = 1: status pin high in every locked cycle, 3 clk and 3 clkq rises in each of 9 cycles (margin 9.62 taps), period change -0.153 tap after the step, period jitter 1.174 taps over 11 taps reached, TDC reading 0.54 tap peak to peak with clean codes, supply 10.79 mW, logic 7.30 mW (single TDC decode), power 18.09 mW; lock deck 2431 s for 86 ns (28.3 CPU-s a ns) and step deck 3318 s, eight to nine simulations on eight cores | `make lock`, runs/lock_tt_product_mode_follow.txt | schematic, logic from its synthesised netlist |
| Same with the word rule before its attempts | status pin high, counts right, period jitter 1.174 taps, but period change only -0.030 tap after the step against -0.125 | runs/lock_tt_product_mode.txt | schematic |
| Same from the preset start with the whole-period start lead (k = 0 at this N) and the single TDC decode | locked = 1, period change -0.153 tap, period jitter 1.174 taps over 11 taps reached, supply 10.79 mW, logic 7.43 mW, power 18.22 mW; lock deck 2268 s for 86 ns (26.4 CPU-s a ns), step deck 3180 s | runs/lock_tt_product_mode_period_lead.txt | schematic, logic from its synthesised netlist |
| Same with each sub-path's edge gate closed at its steered clock (a21oi_1) and the narrow-tap first-level gate | locked = 1: status pin high over every locked cycle, 3 clk and 3 clkq rises in each of 9 cycles (margin 9.64 taps), period change -0.152 tap after the step, period jitter 1.316 taps over 11 taps reached, TDC reading 0.52 tap peak to peak with clean codes, supply 10.56 mW, logic 7.43 mW, power 17.99 mW; lock deck 2505 s for 86 ns (29.1 CPU-s a ns), step deck 3300 s (28.8), seven to eight simulations on eight cores, 0.47 GB | `make lock`, runs/lock_tt_gate_close.txt | schematic, logic from its synthesised netlist |
| Open-loop start and restart with the whole-period lead: fast CN 49 and 64.5, slow 18.5 (the clamp's smallest) and 24, slow on the 88.95 ps tap 19.5 and 15.0625 | every first edge of every path on target in all but CN 15.0625, where path A's first sub-path fires a runt after its first edge in the start and the restart, its gate closing after the enable returns (tree loop margin 24.7%) | runs/*_period_lead.txt | schematic |
| Same with each sub-path's edge gate closed at its steered clock: starts from the whole-period lead and restarts at fast (CN 49, 5 periods; 64.5, 4), slow (the clamp's smallest, 18.5, 4 periods; 24, 5) and slow on the 88.95 ps tap (19.5, 5 periods; 15.0625 and the clamp's smallest there, 14.6875, 4) | every edge of every path on target in every start and restart, the first two included; no edge gate dip under 0.9 of the supply without an edge and no runt; tree loop margin at the clamp's smallest word 22.7% at slow and 18.2% on the 88.95 ps tap, and 21.2% at CN 15.0625, against 25% (fa.tree_loop_margin, fa.s1_arming); the 4-period starts at CN 64.5 and 18.5 exit 1 because they hold too few clk_core rises for the period and duty figures | `make fa-walk-margins FA_CASE=w49 FA_CORNER=fast FA_PERIODS=5 FA_START=lead FA_RECORD=fa_w49_subpaths_fast_lead_5periods_gate_close` (and the others named so), runs/fa_*_{lead,restart}_*gate_close.txt | schematic |
| Same with the first targets 112 taps after run, preset start with the word rule / PI loop on the netlist before the merge | period change +0.068 / +0.046 tap after the step | runs/lock_tt_product_mode_lead.txt, runs/lock_tt_lead_subpaths.txt | schematic |
| Closed loop at tt with one tree a path, the gated trees and no opening-delay buffer | locked = 1, margin 7.12 taps, period change -0.41 tap, period jitter 1.31 taps over 11 taps reached, TDC reading 0.64 tap peak to peak with clean codes, supply 8.93 mW, logic 6.96 mW, power 15.89 mW; 5175 s of CPU and 0.28 GB | runs/lock_tt_gated.txt | schematic, logic from its synthesised netlist |
| Shared device cards against the kit's, leaf and kit cells at tt / slow / fast; 64-stage chains under 8 mismatch seeds | crossings within 0.0003 ps, nodes within 0.0031 mV; delay spread ratio 0.98 to 1.02 | `make cards-test`, runs/cards_equivalence.txt | schematic |
| Whole loop deck at tt, kit's cards against shared, both stopped at 155 ns | 7.21 against 0.239 GB; 30.7 against 26.1 s of CPU a simulated ns on a loaded machine | runs/cards_loop_tt.txt | schematic |
| Gated tree, tap to output, tt / slow / fast | 471 / 662 / 345 ps rising, 1.39 / 1.82 / 1.40 taps more than the open tree; 772 transistors with its predecode | runs/tree_delay.txt, runs/tree_count.txt | schematic |
| Whole deck cost at tt, 180.4 ns | 4623 s of CPU, 6.88 GB on the kit's cards; 4672 s and 0.24 GB on the shared cards with the machine loaded | runs/lock_tt.txt, runs/lock_tt_shared.txt | schematic |
| Simulator tolerance study, open-loop flying adder, tt | no setting faster by more than 1%; reltol 2e-3 moves edges by at most 0.015 tap; no step limit is over five times slower | runs/tolerance_tt.txt | schematic |
| Output range with two sub-paths a path, ring, taps and link pair open loop, tt / slow / fast | f_min 225.87 / 226.18 / 225.10 MHz; f_max 381.58 / 382.40 / 380.68 MHz, every period of both words made | dco bench, runs/dco_tt.txt, runs/dco_slow.txt, runs/dco_fast.txt | schematic |
| Same with the lap-selector test bug, tt | 4 of 8 periods at the largest word, none at the smallest; the bench reads no range | runs/dco_fault_tt.txt | schematic |
| Output range with one tree a path, tt / slow / fast | f_min 225.85 / 226.15 / 225.07 MHz; f_max at most 264.33 / at most 92.45 / 380.66 MHz | runs/dco_* of commit dbb5d71 | schematic |
| Same at tt with the earlier three-gate settling replica | f_max 381.52 MHz | runs/dco_tt_replica3.txt | schematic |
| Same with the earlier clamp N/7.56 to N/4.56 | f_min 228.67 / 229.41 / 228.01 MHz; f_max at most 344.28 / at most 89.46 / 380.02 MHz | dco bench, runs/dco_*.txt | schematic |
| Tuning gain at tt, words 28.5 to 38.8125 | 7.073 ps a sixteenth of a word, 0.26% above 2Δ/16; neighbouring gains 7.8% apart | `make dco-curve`, runs/dco_curve_tt.txt | schematic |
| Lock time from cold start in the product's mode, tt / slow / fast | 0.54 us at each | model bench in the clean-clone CI runs on commits 08cafc3 and 2fcef4d | model on schematic block runs |
| Same figures with the first targets 112 taps after run, tt / slow | 2.99 / 2.91 MHz, 1.36 / 1.35 dB, 0.54 us at 3.13 / 2.96 reference cycles; rj 10.58 / 16.13 ps | runs/model_tt.txt, runs/model_slow.txt | model on schematic block runs |
| Random jitter 10 kHz to 50 MHz in the product's mode, tt / slow / fast | 10.59 / 16.72 / 9.50 ps, the TDC's wander setting the slow figure (PI loop 15.88 ps at slow; estimate from simulated sensitivities and device noise) | model bench in the clean-clone CI runs on commits 08cafc3 and 2fcef4d | model on schematic block runs |
| Periods near multiples of 3, N swept by 0.002 | 2-tap spreads in 18 of 63 cases, all 0.002 to 0.012 below the multiple | `make model-sweep`, runs/model_sweep_n.txt | bit-true model |
| Same in the product's mode, word-rule attempt 3 as built (the window follows the control at once, the residue moves it at 3 and -2 codes) | 9 of 63 cases, 1 with a 2-tap spread inside 32 consecutive periods; 24 of 168 over eight multiples of 3 from 102 to 330 | `make model-sweep`, runs/model_sweep_n_enhanced_follow_wide.txt, runs/model_sweep_n_enhanced_follow_wide_broad.txt | bit-true model |
| Same, the rule before the attempts / attempt 1 (a base that follows the integral, reverted) / attempt 2 (residue at 2 and -1 codes) | 24 / 6 / 14 of 63 cases | runs/model_sweep_n_enhanced.txt, runs/model_sweep_n_enhanced_integral_base.txt, runs/model_sweep_n_enhanced_follow.txt | bit-true model |
| Period in the reference cycles after a 2% reference step at the deck's N = 176.481, PI loop / product's mode, last 3 of 7 cycles | -0.181 / -0.181 tap | `make model-step`, runs/model_step_tt.txt | bit-true model |
| Quadrature and duty at 300 MHz, tt nominal | 85.98 deg, clk 51.70 %, clkq 52.52 % | `make clock-bench`, runs/clock_tt.txt | schematic edges on the model's locked word sequence |
| Same at fast / at slow | 86.30 deg, 52.20 %, 52.80 % / no figure: every path misses its second edge | runs/clock_fast.txt, runs/clock_slow.txt | schematic |
| Same at tt under mismatch, seeds 1 and 2 | no figure (QB's tree 0.64 tap late) / 86.21 deg, 52.92 %, 53.02 % | runs/clock_tt_mismatch.txt | schematic |
| Closed-loop logic bench, 25 cases under Icarus and Verilator | 12 failed checks: drift at N = 177.305 (1.023 taps) and 294.37 (1.438) with the drift gain at 1/128 of Ki, three codes in the four cases near multiples of 3; the cold and preset-start cases pass | logic bench, runs/logic_bench.txt | RTL with behavioural ring, TDC and flying adder |
| Reset test | no unknown output after reset | logic bench | RTL under Icarus |
| Logic as the transistor deck drives it, against the previous RTL | 1286 output changes over 330 reference cycles, 0 mismatches | `make logic-equivalence`, runs/logic_deck_equivalence.txt | RTL |
| Closed loop on transistors at tt, first cut of the whole deck in CI | cut by the 75-minute bench limit at about 157 of 180 ns | runs/loop_tt_partial.txt | schematic |
| Closed loop on transistors at tt, earlier design | no lock: path A 42 taps late, then 256-tap periods | runs/loop_tt.txt | schematic |

The specification's rows are judged by `signoff run signoff/letfa.toml`. Lock on transistors at
tt (lock_tt), the output range at both ends and every corner, the loop bandwidth, peaking, lock
time and the reset test are met; every other row stands in `signoff/pending` with its reason. The
clock bench is built but left out of CI, because its ten runs do not fit beside the loop deck
within CI's 120 minutes, and it has not run on the sub-path netlist; its figures above come from
runs by hand on the earlier netlist. The output clamp is now N/7.6 to
N/4.5 in place of N/7.56 to N/4.56, so that the quantized end words reach both ends of the range. The loop bench
measures the ring on the idle core at each corner and runs the behavioural settling run at that
ring's rate; at tt it goes on to the whole transistor deck in two runs side by side. Both start in
lock from the preset codes with the preset start, so the word rule and the drift integrator of
the product's mode act from the first update, and the bench fails if the status pin
shows them off (`make lock`, or `make lock LOCK_OPTIONS=` for the PI loop). The lock deck holds 4 reference cycles (86 ns), and the step deck steps
the reference frequency by 2% at its first locked edge and runs 7 cycles more (114.6 ns). The
bench reads every figure from the waveforms, not from the logic: the count of clk rises in each
reference cycle of both decks, the sign of the correction against the lock deck's period, period
jitter, power and the TDC's reading against the ring's position from tap 0. Its power figure adds the loop logic's power, which the
bench computes from the RTL synthesised to sky130_fd_sc_hd and OpenSTA's report at tt, to the
supply power of the transistors. It prints `locked = 1` when the settling run locked and the count
and the sign are right.

Every deck runs on shared device cards. `tools/make_shared_cards.py` writes the kit's MOS cards
once at the top level at build time, with the sheet resistance that each subcircuit set from its
instance passed through nrd and nrs, and every corner header (signoff's included) loads that file
in place of the kit's `models_fet.spice`. The results agree with the kit's cards (`make cards-test`,
which `make test` runs), and the whole loop deck holds 0.24 GB in place of 6.9 GB. Under mismatch
a seed draws other offsets on the shared cards than on the kit's, with the same spread.
`LETFA_KIT_CARDS=1` keeps the kit's cards, for comparisons only. Heavy decks still reserve memory
from a ledger (letfa/slots.py), now sized from the shared cards.

The clean-clone CI run on commit 08cafc3 (empty HOME, 8 cores, nothing else running) took 2920
s, of which the sign-off's benches took 2776 s: SIGNOFF OPEN, 7 of 20 rows met. The lock and step
decks ran from the preset start with the word rule and drift integrator on and took 2032 and 2686 s
of CPU side by side (23.6 and 23.4 CPU-s a simulated ns): locked = 1, status pin high over every
locked cycle, period change -0.152 tap after the step, period jitter 1.316 taps over 11 taps
reached, the TDC's reading within 0.515 tap peak to peak of the ring's position, supply 10.56 mW,
logic 7.43 mW, power 17.99 mW. CI took about 141 CPU-minutes, within the plan's 200, and its loop
bench about 46 minutes (doc/ci_time.rst). The run before, on commit f2173ca with the same code, gave
the same figures in 3562 s.

Commits named in the records, notes and pending rows after commit 0c0d83c (2fcef4d, 6837dc6,
2fd11a1, b064af2, d70af71, f2173ca and the others of that stretch) were made in a stop that did
not land. The repository's history was set back to 0c0d83c with their last work tree left in
place, and that work tree was committed again as one commit, so those names are not in this
history. A record that names one of them ran on the code of that stage; the last of them,
03c6ba3, changed only documents after f2173ca, so the code of the commit that carries that work
tree is f2173ca's.

## Use

`make lock` runs the closed loop at the typical corner on transistors and prints its figures
as it goes (about 170 minutes of CPU on two cores, 100 minutes of wall time and 0.4 GB each), as
the loop bench does at tt in CI.
`make test` builds everything from source, runs the unit tests and runs the sign-off.

The sign-off is the tool `signoff`, which the project needs on the machine. `make test` calls
`signoff run signoff/letfa.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`, which lists every
row and part of the specification that is not met or not built yet.

| Command | What it runs |
|---|---|
| `make lock` | idle ring, behavioural settling and the whole transistor deck at tt |
| `make test` | unit tests, then the whole sign-off |
| `make behavioural` | closed loop with the behavioural ring and flying adder |
| `make ring-bench` | ring and taps at one corner (`RING_CORNER=slow`) |
| `make tdc-bench` | TDC read rule with the reference stepped by a quarter tap |
| `make tdc-decode-test` | TDC decode in RTL against the Python decoder |
| `make fa-bench` | flying adder open loop, every edge against the bit-true reference |
| `make tolerance-study` | the flying-adder bench at five simulator settings, edges compared |
| `make logic-test` | loop logic against the bit-true model, and the reset test |
| `make logic-closed` | closed-loop logic bench and reset test, as the logic bench runs them |
| `make logic-equivalence` | the logic under the transistor deck's inputs against the previous RTL |
| `make dco-curve` | period against word on transistors (`DCO_CURVE_CORNERS`), with doc/dco_curve.png |
| `make model-bench` | block runs at one corner, then the loop model |
| `make model-plot` | phase noise by source at slow, doc/phase_noise_slow.png |
| `make model-sweep` | bit-true periods with N swept across multiples of 3 |
| `make clock-bench` | quadrature and duty at 300 MHz on transistors (`CLOCK_CORNER=slow`) |
| `make cards-test` | shared device cards against the kit's at every corner and under mismatch |
| `make taps-select-record` | tap positions with every select of the eight gated trees (`TAPS_CORNER=slow`) |
| `make tree-delay` | gated tree latency, tap to output |
| `make fa-walk-margins` | open-loop walk of all 32 targets with both gate margins, hold release, loops and lap slack per edge and sub-path (`FA_CORNER`, also `slow_cold`; `FA_CASE`, `FA_PERIODS`, `FA_NODE_LOAD`, `FA_BIND`) |
| `make logic-power-record` | loop logic synthesised and its power reported by OpenSTA at tt |
| `make tdc-lap-power-record` | TDC power with and without the reference, lap counters apart |

The tools are ngspice 45, xschem, Icarus Verilog, Verilator, OpenVAF, Yosys, OpenSTA (`sta`) and the
sky130A kit in `$PDK_ROOT`. Python packages (numpy, pytest, matplotlib) go into `.venv`, which
`make test` and `make lock` create when it is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells on nfet_01v8 and pfet_01v8 |
| `spice/` | blocks above the leaf cells; the tree, path with its adder and flying adder are written by `tools/make_flying_adder.py` |
| `rtl/` | loop logic in SystemVerilog |
| `behavioural/` | Verilog-A ring and behavioural flying adder for the behavioural loop |
| `benches/` | ngspice decks and the scripts that run them; the loop deck is `loop.sp` with `loop_core.sp` |
| `letfa/` | measurement readers, the TDC decoder, the bit-true flying adder and loop model, the noise budget, the deck memory ledger |
| `tools/` | corner headers, the flying-adder netlist generator, the lock plot |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded results of benches run outside CI |
| `doc/` | design review table, design failures, logic guide, and the plots that `make dco-curve` and `make model-plot` write |
