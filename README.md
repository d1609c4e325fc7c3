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
quadrature clock, each from its own target register advanced at its own edge.

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads) or from
a model, as the source column says. Nothing has been drawn or extracted yet. The date of each run
and its full output are in the file named under Run.

| Figure | Value | Run | Source |
|---|---|---|---|
| Tap spacing at tt / slow / fast | 56.13 / 70.66 / 43.85 ps | `make ring-record`, runs/ring_*.txt | schematic |
| Worst tap position error, ring and taps alone, tt | 0.0003 tap | runs/ring_tt.txt | schematic |
| Tap position error with the flying-adder trees on the taps, tt | -0.94 to +2.02 taps | runs/tdc_tt.txt | schematic |
| Ring release from power-down | one wavefront at every corner and crossing | runs/ring_*.txt | schematic |
| Ring and taps power at tt | 3.13 mW (1.49 ring, 1.64 taps) | runs/ring_tt.txt | schematic |
| Driver duty into 0.5 pF at 300 MHz, tt | 50.00 % | runs/driver_tt.txt | schematic |
| Driver power at tt | 0.67 mW | runs/driver_tt.txt | schematic |
| TDC read rule on clean taps, quarter-tap steps over two laps, tt | 0 of 254 steps off by more than half a tap, position within 0.38 tap | runs/tdc_tt_isolated.txt | schematic |
| TDC read rule on clean taps, slow | 24 of 256 steps off, up to 0.87 tap | runs/tdc_slow_isolated.txt | schematic |
| TDC read rule with the trees on the taps, tt | 28 of 254 steps off, position within 0.79 tap | runs/tdc_tt.txt | schematic |
| TDC power at tt | 0.66 mW | runs/tdc_tt_isolated.txt | schematic |
| Flying adder open loop on the ring and taps, word 30.5, tt | 64 of 64 edges of four paths on target, periods 60.73 to 61.22 taps, 88.4 degrees, 53.4 % core duty | runs/fa_dco_walk_both_tt.txt | schematic |
| Flying adder power at tt, same run | 3.17 mW | runs/fa_dco_walk_both_tt.txt | schematic |
| Flying adder open loop, word toggled every period across 31.9375 and 32, all four paths, tt | 59 of 64 edges on target; 5 one tap early at edges 3 and 4, cause not found | runs/fa_dco_toggle32_both_tt.txt | schematic |
| Target adder, carry through all twelve bits, tt / slow | 883 / 1224 ps from the path clock | runs/fa_parts_tt.txt, runs/fa_parts_slow.txt | schematic |
| Loop bandwidth and peaking at tt, 2.83 reference cycles of latency | 3.71 MHz, 0.80 dB | runs/logic_model_tt.txt | bit-true model |
| Loop logic against the bit-true model | 8 cases, 900 periods each, no mismatch | runs/logic_rtl.txt | RTL |
| Logic clock to output, tt, unplaced | 0.47 to 0.65 ns | runs/logic_sta_tt.txt | synthesised netlist |
| Start, ring release to the first locked reference edge, tt | 34.3 ns | runs/loop_start_tt.txt | schematic |
| Behavioural settling at the corner's measured ring, tt | locked in 7 reference cycles | loop bench in `make test` | behavioural ring, flying adder and TDC, RTL |
| Closed loop on transistors at tt, started in lock, 4 locked cycles, 2% reference step, 8 cycles | locked = 1: phase within 57.7 to 59.4 taps in lock, 3 clk and 3 clkq rises in each of 11 cycles, period 0.28 tap shorter after the step | `make lock`, runs/lock_tt.txt (and the loop bench in CI) | schematic |
| Period jitter in that run, locked cycles | 2.49 taps peak to peak, of which the start's first period is 1.7 taps short; 1.19 taps after it | runs/lock_tt.txt | schematic |
| Supply power in that run, locked cycles, logic not included | 9.41 mW | runs/lock_tt.txt | schematic |
| Whole deck cost at tt, 180.4 ns | 4623 s of CPU, 6.88 GB | runs/lock_tt.txt | schematic |
| Simulator tolerance study, open-loop flying adder, tt | no setting faster by more than 1%; reltol 2e-3 moves edges by at most 0.015 tap; no step limit is over five times slower | runs/tolerance_tt.txt | schematic |
| Closed loop on transistors at tt, first cut of the whole deck in CI | cut by the 75-minute bench limit at about 157 of 180 ns | runs/loop_tt_partial.txt | schematic |
| Closed loop on transistors at tt, earlier design | no lock: path A 42 taps late, then 256-tap periods | runs/loop_tt.txt | schematic |

The specification's rows are judged by `signoff run signoff/letfa.toml`. Lock on transistors at
tt (lock_tt) is met; every other row stands in `signoff/pending` with its reason. The loop bench
measures the ring on the idle core at each corner and runs the behavioural settling run at that
ring's rate; at tt it goes on to the whole transistor deck: it starts in lock from the preset
codes, holds 4 reference cycles, steps the reference frequency by 2% and runs 8 cycles more,
180 ns in all, and reads every figure from the waveforms, not from the logic (count of clk
rises in each reference cycle, sign of the correction, period jitter, power). It prints
`locked = 1` when the settling run locked and the count and the sign are right. The whole deck
holds about 7 GB and takes one of three slots, so no more than three such decks run at once. It
runs at 13 s of CPU a simulated ns before the ring's release and 20 to 35 s after it: 4623 s of
CPU in `make lock` and 5506 s in the clean-clone CI run, whose loop bench took 95 minutes of its
112-minute limit and whose whole run took 5811 s (97 minutes) on 8 cores.

## Use

`make lock` runs the closed loop at the typical corner on transistors and prints its figures
as it goes (about 80 minutes of CPU and 7 GB), as the loop bench does at tt in CI.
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

The tools are ngspice 45, xschem, Icarus Verilog, Verilator, OpenVAF, Yosys, OpenSTA and the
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
| `letfa/` | measurement readers, the TDC decoder, the bit-true flying adder and loop model, the deck slots |
| `tools/` | corner headers, the flying-adder netlist generator, the lock plot |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded results of benches run outside CI |
| `doc/` | design review table, design failures |
