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
| Tap spacing in the idle core (TDC and tree loads) at tt | 56.41 ps, 177.3 taps per reference | loop bench in `make test` | schematic |
| Worst tap position error, 32 taps, tt | 0.0003 tap | runs/ring_tt.txt | schematic |
| Ring release from power-down | one wavefront at every corner and crossing | runs/ring_*.txt | schematic |
| Ring and taps power at tt | 3.13 mW (1.49 ring, 1.64 taps) | runs/ring_tt.txt | schematic |
| Driver duty into 0.5 pF at 300 MHz, tt | 50.00 % | runs/driver_tt.txt | schematic |
| Driver power at tt | 0.67 mW | runs/driver_tt.txt | schematic |
| TDC read rule, quarter-tap steps over two laps, tt | no lap error; 21 of 128 steps off by 0.68 tap | runs/tdc_tt.txt | schematic |
| TDC power at tt | 0.99 mW | runs/tdc_tt.txt | schematic |
| Flying adder open loop, word 30.3125, tt | 64 of 64 edges on target, 89.9 degrees, 52.05 % core duty | runs/fa_dco_w30p3125_tt.txt | schematic, taps from sources |
| Flying adder power at tt | 2.63 mW | runs/fa_dco_w30p3125_tt.txt | schematic |
| Loop bandwidth and peaking at tt | 3.44 MHz, 0.78 dB | runs/logic_model_tt.txt | bit-true model |
| Loop logic against the bit-true model | 8 cases, 900 periods each, no mismatch | runs/logic_rtl.txt | RTL |
| Behavioural settling at the corner's measured ring, tt | locked in 9 reference cycles | loop bench in `make test` | behavioural ring, flying adder and TDC, RTL |
| Closed loop on transistors at tt | no lock: the first output period right, then path A 42 taps late and 256-tap periods | `make lock`, runs/loop_tt.txt | schematic |

The specification's rows are judged by `signoff run signoff/letfa.toml`. None of them is met
yet: each one stands in `signoff/pending` with its reason. The closed loop on transistors costs
about 100 s of CPU to load and 13.5 s of CPU per simulated nanosecond at tt, so a start and a
locked window of 16 reference cycles (280 ns) took 63 minutes of CPU and 11 GB, and it has not
locked yet. The loop bench in sign-off therefore measures the ring on the idle core at each
corner and runs the behavioural settling run at that ring's rate, and `make lock` runs the whole
transistor deck outside CI.

## Use

`make lock` runs the closed loop at the typical corner on transistors and prints its figures.
`make test` builds everything from source, runs the unit tests and runs the sign-off.

The sign-off is the tool `signoff`, which the project needs on the machine. `make test` calls
`signoff run signoff/letfa.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`, which lists every
row and part of the specification that is not met or not built yet.

| Command | What it runs |
|---|---|
| `make lock` | closed loop on transistors at tt |
| `make test` | unit tests, then the whole sign-off |
| `make behavioural` | closed loop with the behavioural ring and flying adder |
| `make ring-bench` | ring and taps at one corner (`RING_CORNER=slow`) |
| `make tdc-bench` | TDC read rule with the reference stepped by a quarter tap |
| `make fa-bench` | flying adder open loop, every edge against the bit-true reference |
| `make logic-test` | loop logic against the bit-true model, and the reset test |

The tools are ngspice 45, xschem, Icarus Verilog, Verilator, OpenVAF, Yosys and the sky130A
kit in `$PDK_ROOT`. Python packages (numpy, pytest, matplotlib) go into `.venv`, as `.ci/run`
shows.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells on nfet_01v8 and pfet_01v8 |
| `spice/` | blocks above the leaf cells; the tree, path and flying adder are written by `tools/make_flying_adder.py` |
| `rtl/` | loop logic in SystemVerilog |
| `behavioural/` | Verilog-A ring and behavioural flying adder for the behavioural loop |
| `benches/` | ngspice decks and the scripts that run them |
| `letfa/` | measurement readers, the TDC decoder, the bit-true flying adder and loop model |
| `tools/` | corner headers, the flying-adder netlist generator, the lock plot |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded results of benches run outside CI |
| `doc/` | design review table, design failures |
