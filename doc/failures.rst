Design failures
===============

Each note gives a failure met while designing a block, its cause and its fix. Notes whose
failure is still open say so.

Ring, tap buffer and driver failures
------------------------------------

Each entry gives a failure met on the ring, tap buffer, reference buffer or driver schematics, its
cause and the fix. The figures come from schematic simulations with junction areas and estimated
wire loads.

First ring six times too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first delay cell had 0.5 um n and 1 um p inverters at L = 0.3 um, and the ring with its tap
buffers, tap loads and wire ran with a tap spacing of 339 ps at tt against 55 ps. Every node carries
the next cell's inverter, a tap buffer, a second buffer, the keepers and about 3 fF of wire, which
small long devices cannot drive. The inverters are now 2.3 um n and 4.6 um p. Longer devices were
tried for their lower flicker noise, but the same ring gave 82 ps at L = 0.2 um and 66 ps at
L = 0.18 um, so the ring inverters stay at the minimum length.

Drain and source swapped on p devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first netlists of the leaf cells had every p device's drain on the supply. The symbol
``pfet_01v8.sym`` has its drain pin at the bottom (20, 30) and its source at the top, the opposite
of ``nfet_01v8.sym``. The labels of the p devices now sit on the drain at (20, 30). The device
lines in ``build/xschem/*.spice`` were checked against the schematics after the change.

Fast corner aborted without the kit's spinit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs went without the kit's ngspice settings (``libs.tech/ngspice/spinit``, which sets
``ngbehavior=hsa``). At fast (ff, 1.89 V, -40 C) ngspice then stopped during BSIM4 parameter
checking with "u0 at current temperature is not positive" for the footer, an n device of W = 6 um
in two fingers, and the reference buffer's output p device of 3.6 um in two fingers gave a rise of
186 ps into 50 fF at fast against 140 ps at tt. Without that setting, ngspice reads W of a device
with fingers differently and picks another model bin. Once a ``.spiceinit`` with the setting was in
place, the same n devices ran at fast, and the driver's duty cycle at tt moved from 50.03% to
50.19%. The bench script now runs ngspice with the kit's spinit copied in as its only
``.spiceinit``, and the driver's third n stage was trimmed again (4.4 um, 50.00% at tt). The footer
and the driver's third n stage stay single fingers, and the reference buffer's output p device is
5 um in one finger (98 ps at tt, 82 ps at fast, 118 ps at slow). A deck run by hand depends on the
``.spiceinit`` that ngspice finds.

Offset between the two halves of the ring in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring bench showed taps 16 to 31 lagging taps 0 to 15 by 0.05 tap at tt and 0.07 tap
at fast, with the spacing inside each half within 0.001 tap. The offset decayed very slowly (0.050
tap at 30 ns and 0.046 tap at 87 ns in a 100 ns run at tt), and it came back within two laps when
the first lap was made to start with the opposite offset, so the start-up was not its cause. A ring
of delay cells without power-down devices, started from initial conditions, showed no offset.
The cause was in the bench. The far sides of the off tree inputs and the StrongARM gate loads on
each tap were floating nodes, and their operating point was solved with the taps held by
power-down (taps 0 to 15 low, taps 16 to 31 high). After release they charged through leakage for
hundreds of nanoseconds, and their junctions loaded the two halves differently. The bench now ties
those far sides to ground, and the largest spacing error at tt fell to 0.0001 tap. The tree's own
internal nodes can float in the same way when a branch is not selected.

Tap buffer power over its line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap buffers, the lap-logic buffers and the dummies take 1.64 mW at tt (ring bench), against the
1.2 mW in the power budget. Most of it is the charge of the tap loads (four tree inputs, three
StrongARM inputs and 5 fF of wire on each of 32 taps) and of the 32 second buffers' loads. The ring
itself takes 1.49 mW against 1.5 mW. This is not fixed.

TDC failures
------------

Each entry gives a failure met on the StrongARM flop or the TDC, its cause and the fix. The figures
come from schematic simulations at tt with junction areas and estimated wire loads, run with
``benches/tdc_bench.py`` or with small decks around one flop.

NAND latch gave the flop a memory
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flop drove a NAND set-reset latch straight from the two latch nodes of the StrongARM. The
NAND inputs load those nodes differently with the latch state, because the series n device of the
NAND sees its source node held low or left floating. With both inputs near the supply, as at the
crossing of tap k and tap k+17, a single-flop deck needed about 100 mV of input difference against
the previous decision before the flop changed state. In the TDC bench the half-tap flops therefore
kept their previous code for up to half a tap. The latch nodes now drive two equal inverters, and
the inverters drive a NOR set-reset latch, so the load on the latch nodes no longer depends on the
stored state. The same deck then gave no memory down to 0.3 mV.

No decision with both inputs low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A half-tap flop sees two crossings a lap. At position k + 1/2 tap k has risen and tap k+17 has not
yet fallen, so both are high. At position k + 16 1/2 tap k has fallen and tap k+17 has not yet
risen, so both are low. An n-input StrongARM cannot decide with both inputs below the threshold
voltage, and in the TDC bench it decided late or not at all there. A p input pair now injects into
the latch nodes from a p tail, and two clocked sinks pull the common mode down. The p tail is cut
by the set signals once the flop has decided, which removes the static current that an injection
into the latched low node would draw. At 0, 0.3, 0.9, 1.5 and 1.8 V of common mode the flop
decided 10 mV with either previous state, and 3 mV everywhere except at 0 V.

Half-tap boundaries move with the tap edge rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full-tap flops decide at the mid-supply crossing of two opposite edges, and the half-tap flops
decide with both inputs near one rail. The StrongARM's effective sampling instant depends on the
common mode, so the two kinds of flop sample at slightly different times. With tap sources of 35 ps
(10 to 90%) the half-tap boundaries moved by about 0.3 to 0.5 tap against the full-tap ones, and
consecutive differences of R were off by 0.75 tap in 3 of 10 samples. With 100 ps edges and the
first tree (clkbuf_4 root, clkbuf_8 branches) the half-tap codes fell where expected, while the
same edges with the present faster tree (clkbuf_8 root, clkbuf_16 branches) and 3 um NOR p devices
moved them again by about half a tap. The tap buffers give 120 to 140 ps edges at tt, so the read-rule bench runs on the ring and
tap buffers. This is not fixed in the flop. A sampling switch ahead of the StrongARM, or a trim of
the half-tap flops' clock, would be needed to hold the half-tap boundaries within a tenth of a tap
at every corner.

Flying adder design failures
----------------------------

Tree edge too slow
~~~~~~~~~~~~~~~~~~

The first 32:1 tree had five transmission-gate levels in series and one
output buffer. In the tree deck at tt the buffer input rose in 0.67 ns
(10 to 90%), which is longer than a tap spacing by a factor of twelve, so the
edge gate would have seen a ramp instead of an edge. The tree is now split
after the third level by four inverters and ends in an inverter, which gives
a 30 ps output rise and about 310 ps from tap to output (tree deck, schematic,
tt).

Gate flop opened after its target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A gate flop clocked on the lap tap 4 to 7 taps before its target cannot open
the gate in time. The kit flop's clock to output and the eight-input OR take
about eight taps at tt, so the gate would open after the target tap has risen
and the edge would follow the gate instead of the tap. Flop j is therefore
clocked on the lap tap 12 to 15 taps before its targets (targets on taps
4j + 12 to 4j + 15), so the gate itself opens 4 to 7 taps before the target as
planned. Every flop then needs the target lap one above the lap that it reads
(counter 16 on taps 4 to 16, counter 0 on taps 20 to 0), so the +1 is made once
for each counter and shared by the four paths. The cost is that the next
target's flop is clocked 12 to 15 taps before that target instead of 4 to 7,
which leaves 2*CN - 15 taps from an edge to the next flop clock.

Full deck stalled at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first open-loop deck (four paths, about 6,700 transistors) had not left
the operating point after eleven minutes with the default sparse solver. The
bench now ramps its supplies from zero with `uic`, so no operating point is
solved, and uses KLU, which cut the time of a 0.5 ns run from 59 s to 10 s.

Lap comparison too slow
~~~~~~~~~~~~~~~~~~~~~~~

The first lap selector converted each Gray counter to binary, added one and
compared the sum with the target lap, eight gates from the counter to a gate
flop. In the open-loop bench at tt (word 30.3125, schematic) every path's first
edge was on its target, but the later ones came 32 taps late and then 256 taps
late, 55 edge errors in all. The paths whose edges came late were read by flops
20 taps after their counter's clock, where the comparison was still moving.
Each path now derives from its own target the Gray bits 0 and 1 and the binary
bit 2 that the counter shows one lap earlier, and the shared logic only forms
binary bit 2 of each counter, so a counter reaches a gate flop through four
gates (bits 0 and 1) or five (bit 2).

Loop logic failures
-------------------

Model one edge ahead of the RTL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparison of the RTL with the bit-true model (case tt, N = 181.71) differed from
period 6 on. The model filtered the sample taken at the same clk_core edge and fed the new
control value to the sigma-delta at that edge, while the RTL's registers still hold the old
values there. The model now updates the filter from the previous sample before it takes a new
one, and the sigma-delta reads the control value from before the edge. All six cases of the
logic bench then matched over 900 periods.

No reset under a two-state simulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under Verilator the output domain never reset, and every increment read 0 through d_cosim,
while Icarus gave the right start targets. The output domain is reset asynchronously by run,
which starts low. Icarus sees an edge when run goes from unknown to 0, but a two-state
simulator starts run at 0 and sees no edge, so the flag that selects the start values kept its
initial 0. Every register now resets to zero (pd is the inverse of a ring-on flag, and the
first-edge flag is the inverse of a started flag), so a register left at its initial value is
already in its reset state.

Wide ports in d_cosim
~~~~~~~~~~~~~~~~~~~~~

A wrapper with one 68-bit input and one 51-bit output does not build with vlnggen: the shim
passes five arguments to its VL_DATA macro for a wide port, and it shifts an int by the bit
index, which is wrong for ports above 32 bits. The wrapper has 17-bit ports instead. Verilator
orders ports by storage size first, so all ports have the same width to keep their declared
order. vlnggen also names the library after a source ending in .v, and with .sv sources it
writes .so, which the make target renames.

Slow settling after a frequency error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Kp = 5*2^-8 and Ki = 2^-12 the closed loop has a real pole near 0.014 per reference
cycle, a time constant of about 70 cycles. In the bit-true model a 2% step of the ring at
N = 182 peaks at 27.3 taps of phase error against the wrap at CN = 30.9, and takes 215 cycles
to stay within 2 taps. A preset word 2% low (case tt_word_low) locks at cycle 230 of the run.
A phase error alone settles fast (lock at cycle 21 from a 27-tap start error), so the cold
start from a measured N is not affected. This is not fixed, because the gains come from the
bandwidth row, and it is listed for the loop bench's 2% step run.

Start far from the lock point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first B target led the reference edge that raises run by a fixed 64 taps. The phase
reference (the previous position 5*CN behind the first target) puts lock where ref_int rises
half an output period before a B edge, so the loop started up to a whole CN away from lock.
In the bit-true model at N = 182 the first phase error was 26.9 taps and lock came at cycle 21,
which is 15 reference cycles of settling that a transistor run would have to simulate.

The lead is now an odd multiple of CN, which places that reference edge at the lock point. It
is 3*CN, or 5*CN where 3*CN is under 64 taps (a preset below 21.375 taps). Over CN = 15 to 65
the lead lies between 64 and 195 taps, so the first edge comes at least 61 taps after the
reference edge that raises run, which leaves about 11 taps for the delay of run itself, and the
target never wraps modulo 256 taps. The previous position stays 5*CN behind the first target.
The first sample then reads N - 6*CN, the rounding of the preset word, or exactly one period
off when the reference is still high at the first B edge, which the wrap removes.

The table gives the bit-true model (start position 1000.3 taps, preset round(16*N/6)) before
and after the change. Lock is the cycle that opens 32 samples within 2 taps, counted in
reference cycles from the start sample, and the first sample is cycle 5 or 6.

======  ===  =======  ===================  ============  ==================  ===========
Corner  N    CN       First phase, before  Lock, before  First phase, after  Lock, after
======  ===  =======  ===================  ============  ==================  ===========
tt      182  30.3125  +26.94 taps          21            +0.125 taps         6
tt      179  29.8125  +25.44 taps          21            +0.125 taps         6
slow    117  19.5     -5.50 taps           14            0                   6
fast    294  49.0     -15.00 taps          18            0                   6
======  ===  =======  ===================  ============  ==================  ===========

Note that cfg_n is a whole number of taps, so a fractional N adds 5*(N - cfg_n) to the first
phase error, up to 2.5 taps. Over 541 values of N from 100 to 340, each from two start
positions, the first error stays within 2.75 taps and lock comes by cycle 16. The logic bench
cases lock from cycle 6 to 15, except case tt_word_low, 2% off in frequency, at cycle 219.

Behavioural loop failures
-------------------------

Each entry gives the failure met on the behavioural closed loop (``make behavioural``), its cause
and the fix.

Reset and start never reached the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck passed the taps, the reference, the preset word, reset and start to the Icarus
logic as one 47-bit input port. The taps and the reference arrived, but reset and start never
changed inside the logic, so the ring stayed in power-down and no clock came out. The Icarus shim
of d_cosim keeps each port's value in one 32-bit word, and bits above 31 are lost. The top module
``letfa_behavioural`` now has one port for each bus, none wider than 32 bits.

A second logic instance would not start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the flying adder and the loop logic in two d_cosim instances, both on Icarus, ngspice
stopped with "This VVP simulation has already run and can not be reused". The shim loads one
libvvp per process. The flying adder, the TDC and ``letfa_ctrl`` now run under one top module in
one instance, connected by name, so the deck does not depend on the packing of the cosim wrapper.

Bits arrived in reverse order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

d_cosim maps the nodes of each port most significant bit first. The deck writer lists every bus
from its top bit down.

Outputs one nanosecond late
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first open-loop deck every logic output came 1 ns after the logic changed it, 18 taps at
tt. d_cosim delays its outputs by its ``delay`` parameter, 1 ns by default. The deck sets
``delay=1p``, and the adc bridges set 1 ps rise and fall delays.

Ring model gave NaN at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-down input was compared with a fraction of V(vdd, vss), which is zero in the first
Newton iteration, so every tap became NaN and the operating point failed. The comparison now
subtracts half the supply instead of dividing by it.

Time reversal in the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~

Once or twice a run ngspice rejects a time step that the logic has already passed, and the shim
prints a time reversal, for example from 615.0459 ns to 615.0446 ns. The logic event is then late
by at most that amount (1.3 ps here, under a tenth of a tap). The bench counts these reports,
prints the count, and fails the run when one exceeds the maximum time step.

Slow tail after a 2% ring step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is a property of the loop and not of the behavioural blocks. After the ring rate steps from
182 to 185.64 taps per reference, the clock phase moves by 31 taps within 17 reference cycles and
then returns, halving about every 75 cycles, which is the scale of the filter's zero at
Kp/Ki = 5·2^-8 / 2^-12 = 80 cycles. The lock criterion holds again only 140 cycles after the
step, and 7.1 taps of the excursion remain after 200 cycles. The peak lies close to one half
output period (CN = 30.3 taps), which is the range of the phase detector's wrap, so a faster or
larger step can slip a cycle. No change was made here, because the gains belong to the loop logic
and the model.

Closed loop failures
--------------------

Minutes to load the deck
~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-loop deck stayed in ngspice's parser for over five minutes and grew to 5 GB
before it simulated anything, and one flying-adder path alone took 47 s to load. The kit's
transistor models sit inside subcircuits whose model cards depend on instance parameters, and
without ``ng_nomodcheck`` ngspice checks every copy. Every deck now runs in a folder whose
``.spiceinit`` holds the kit's two settings (``set ngbehavior=hsa`` and ``set ng_nomodcheck``),
which brings the path down to 3 s. The loop bench writes that file itself, because CI runs
with an empty home folder.

Ring dead in the first loop deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first idle-core run the ring never started and every node sat near 0 V. The listing of
the expanded circuit showed the delay cells' sources on a node named ``{vdd}``, not on the
supply. ngspice 45 mangles a subcircuit definition of 100 ports or more: ports near its end
become parameters, and the body's ``vdd`` turns into the global parameter, which then names a
floating node. The analog core wrapper had 170 ports, and the flying adder 106. The loop deck
now instantiates the blocks at the top level, every subcircuit stays under 99 ports, and the
flying adder is built from two identical interlocked pairs.

Transistor loop too slow for CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor deck (ring, taps, TDC, both flying-adder pairs and drivers, about 10,000
transistors) needs about 100 s of CPU to load and 13.5 s of CPU per simulated ns at tt, and
11 GB of memory. The start sequence (about 9 reference cycles) and a locked window of 16 cycles,
280 ns in all, took 63 minutes of CPU. That is beyond a CI run, and so is the specification's
fallback of ten reference cycles on transistors after the start. Three whole decks at once
would not fit in memory either. The sign-off bench therefore measures the ring on the idle core
(the flying adder replaced by its tap loads) and runs the behavioural settling run at that
corner, and ``make lock`` runs the whole deck outside CI.

The deck now saves its eight probes alone (about 7 GB peak), starts in lock about 35 ns after
the ring's release instead of 95 ns, and runs 4 locked reference cycles, a 2% reference step and
8 cycles more, 180 ns in all. With the repaired flying adder the deck runs at 20 to 33 s of CPU a
simulated ns at tt, slower after the step, so the 180 ns take about 80 minutes. Its first run,
in a clean-clone CI run, was cut by the bench's 75-minute limit at about 157 of 180 ns
(runs/loop_tt_partial.txt), so CI again runs the idle ring and the behavioural settling run
alone, and ``make lock`` runs the whole deck.

A study of the simulator's tolerances on the open-loop flying-adder bench (runs/tolerance_tt.txt)
found no faster setting: reltol of 2e-3 and 5e-3 and trtol of 15 left the CPU a simulated ns
within 10% of the present setting, and dropping the 16 ps step limit made the run over five times
slower.
``make lock`` ran the whole deck to its end in 4623 s of CPU (runs/lock_tt.txt), so the loop bench
in CI now runs it at tt under a 112-minute limit; in a clean-clone CI run the deck took 5506 s
of CPU and the whole CI run 5811 s.

First transistor loop did not lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first whole-deck run at tt the start sequence worked and the first output period was
right (59.1 taps), but the second falling edge from path A came 42 taps late. Path B's next
target then passed while the interlock held it, so B waited a whole 256-tap target cycle, and
every later period was about 256 taps long. The loop never locked. The open-loop flying-adder
bench, with taps from sources, its own lap counter and increments that never change, had every
edge on target, so the fault lies where the closed loop differs: the TDC's lap counters, the
real ring and taps, or the increments that the logic drives. A diagnostic run with the path
registers probed (runs/loop_tt_diagnosis.txt) showed the increments, word registers, target
registers and lap counters right at every path clock, and path A's second edge 19 taps before
its target, 0.14 ns after its gate opened with the probed tree node already high.

The cause was the gate window. Gate flops clocked 12 to 15 taps before their targets opened the
gate while the tree output, which lags its tap by the tree's latency, still showed the target
tap's previous high half, so the path fired at once as a runt. That runt clocked path A's
registers but not the toggle flop. Each gate flop is now clocked on the lap tap 4 to 7 taps before
its targets, and each path's registers and gate holds take the toggle flop's transitions instead
of the edge pulse. In the open-loop bench on the real ring and taps at tt (runs/fa_dco_walk_link_tt.txt)
all 32 edges of paths B and A landed on their target taps, and with the tree output of path A
pulled down during an edge (runs/fa_dco_runt_tree_tt.txt) the cut edge switched the toggle once and
every later edge stayed on target.

Lock run read as short
~~~~~~~~~~~~~~~~~~~~~~

The first whole-deck run to reach its stop time stopped in its own analysis: the table ended at
180.4310 ns against a stop time of 180.4314 ns, and the check for a run cut short allowed only a
millionth of the stop time. ngspice ends its last step a fraction of a picosecond early; the check
now allows 2 ps, far below a tap.

Clk rises counted across the reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run, read again, counted 3 3 3 3 2 3 ... clk rises in its reference cycles. In lock a
clk rise sits about one tap before each reference rise, and windows that started at the
reference rise put that rise on a boundary: the phase lag after the 2% step (2 to 5 taps a
cycle) carried it into the next window. The output had lost no edge. Each clock's windows now
start half an output period after its own locked phase, and the bench prints the nearest rise's
distance to a boundary (7.98 taps in runs/lock_tt.txt). By the model the lag after a 2% step
peaks near 30 taps, half an output period, so a run much longer after the step would need the
windows to follow the phase.

Taps bunch under the trees
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench alone spaces the 32 taps within 0.0003 tap, but in the loop deck the taps moved by
up to 2.95 taps from an even spacing, neighbouring taps crossed, and the lap period varied from
1748 to 1884 ps (runs/fa_ring_in_deck_tt.txt). Turning bypass off or cutting the time step to 4 ps
gave the same pattern. With the four flying-adder trees set to tap 0 and the rebuilt TDC, the tap
rising edges sat from -0.94 to +2.02 taps off (runs/tdc_tt.txt). The tap buffers drive the
transmission-gate trees directly, so the switches that are on hang the tree's inner nodes on the
selected taps, and the selection moves every period. This gives the TDC its reading errors in the
loop and the flying adder its edge errors of up to 0.9 tap. It is still open. The fix is to feed
every tree input through a gate, for example an inverting 2:1 mux of the kit as the first tree
level, so that every tap sees a load that does not depend on the selection.

Lap-early gate capture with the old TDC in the deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new gate window and the TDC of that moment in the open-loop deck, path B's edge on tap 4
fired 20 taps early: gate flop 0 opened 0.27 ns after the tap 0 rise of the lap before, while
counter 0 still read the older lap (runs/fa_dco_walk_tt.txt). The gate flops and their match inputs
were not probed, so the cause is not found. It did not recur in any run without that TDC.

Set-reset latch in place of the toggle flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A NOR latch set by path B's edge and reset by path A's was tried in place of the toggle flop, to
make the clock's transition faster. With ideal taps the latch took 452 ps from edge_B to clk rising
but 296 ps from edge_A to clk falling, a 4.7% duty error, because its set side has two stages and
its reset side one. A transistor run of the latch at slow also showed a pulse of about 0.1 ns that
pulled clkn low without flipping the latch. The toggle flop was kept (523 and 610 ps).

Gate hold until the other path's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding a path's gate flops from its own edge until the other path's edge leaves only CN - 7 - L
taps before the next target's lap tap, which misses targets above about 300 MHz at slow. The gate
flops are now held from the own edge until a replica of the match logic, clocked with the path's
registers, shows that the new target's match has settled. The bit-true reference then rejects
words below about 22.5 at tt, and the slow corner at 378 MHz is open (see the design review).

No runt from a tap
~~~~~~~~~~~~~~~~~~

A current sink on a tap, meant to cut an edge short, drove the tap below ground at 0.8 to 1.5 mA
and the tree filtered the pulse, so no runt reached the toggle flop. The bench now pulls the tree
output of the path down during its edge, which cut one edge pulse to 184 ps.

Full-adder carry slower than a period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 12-bit ripple of fa_1 cells settled in 1750 ps at tt for a rising carry, but its falling carry
takes about 0.4 ns a bit at tt, so the worst sum can settle more than a 300 MHz period after the
path clock and a target would be loaded wrong. That is the likely cause of the quadrature clock's
stall in the review's trial. The adder now forms its carries in four AND-OR levels
(Kogge-Stone): 883 ps from the path clock at tt and 1224 ps at slow for a carry through all twelve
bits (runs/fa_parts_tt.txt, runs/fa_parts_slow.txt).

Half-tap flops compared a rising and a falling tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half-tap flops compared tap k with tap k+17, whose rising and falling edges cross near a rail,
so their decisions were off by up to 0.75 tap and moved with the edge rates. They now compare the
sum of taps k and k+1 with that of taps k+16 and k+17 (two inputs on each side of an n-input
StrongARM), which cross at mid-supply. Every tap drives four inputs and no dummies are needed. On
clean taps at tt every step of the read-rule bench is within half a tap (runs/tdc_tt_isolated.txt).

One bit decided the half of the TDC word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decode took the half of the ring from code bit 0 alone, so one wrong flop near positions 0 and
16 moved the reading by a tap and a bubble could move it by half a lap. The decode now takes the
two positions that the count of ones allows and picks between them by a majority of the bits where
they differ. The RTL and the Python decoder agree on 6,423 vectors with none, one or two bubbles
(make tdc-decode-test).

TDC bench hid the tree loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first TDC bench loaded the taps with gate stand-ins for the trees and saved every node. It hid
the tap bunching above and held 4 GB at 34 s a simulated ns. It now loads the taps with the real
trees, saves its probes alone and runs in about a quarter of the time. The isolated bench keeps the
gate loads to judge the TDC alone.

Half-tap boundaries split at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow on clean taps the rising boundaries sit about 0.15 tap late and the falling ones 0.15 tap
early, so 24 of 256 read-rule steps are off by up to 0.87 tap while every position stays within
0.46 tap (runs/tdc_slow_isolated.txt). The taps' own rising and falling edges are 0.7 tap apart
there, the first suspect. Still open.

Start slower than 20 ns
~~~~~~~~~~~~~~~~~~~~~~~

The start now releases the ring on a falling reference edge, samples 5 ns later and loads targets
and words on the next two rising edges, so the first locked reference edge comes 34.3 ns after the
release (runs/loop_start_tt.txt), against an aim of 20 ns. The flying adder takes targets and words
in two load pulses a reference cycle apart. A load that writes both in one pulse would bring the
start to about 25 ns. Still open.

Quiet deck before the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the ring's release the deck ran at 11 to 12 s of CPU a simulated ns, because the 16 ps step
cap holds over about 6,000 devices even with the ring stopped. Two cycles of the start synchroniser
waited for the reset synchroniser. The start synchroniser now takes the raw reset, which saves
20 ns of the deck.

Behavioural lock judged on a whole-tap step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At N = 182 over 60 cycles the behavioural loop's phase stepped by whole taps, and its drift came out
at 1.001 taps against the limit of 1, so a locked loop was judged unlocked. The settling run now
takes 80 cycles, over which the drift is 0.000.

Unknown TDC word at the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the start targets taken combinationally from the TDC hold register, the reset test saw unknown
values on the increments before start. The start values are now zero outside the two load steps.

Retimed words broke the path offsets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first retiming of the increments still formed path A's and QB's sums from the word two stages
back, and the RTL bench reported offsets off by 1/16 tap. The sums now use the newest earlier word.

Quadrature pair lost at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the open-loop bench at slow with all four paths at word 30.5, paths B and A held every target,
but path QB's first edge came 256 taps early, one cycle of the 8-lap target count before its
target, and the quadrature pair never recovered (runs/fa_dco_walk_both_slow.txt). The same case at
tt put all 64 edges on target. The gate flops and holds of QB were not probed, so the cause is not
found. Still open.

Word rule held back a drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first word rule centred its two-code window on the integral. At the onset of a ring drift the
control sat 0.3 code above the integral, the window held the word back, and the phase error
reached 2.3 taps at tt in the logic bench. The window's base now moves by a code whenever the
residue holds back more than one code.

Pausing the word rule kicked the phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rule paused whenever the phase error exceeded 2 taps, every pause re-seeded the base and
dumped up to 4 codes of residue into the word, a kick of 1.6 taps at the onset of a drift. The rule
now stays on for as long as the loop is locked.

Drift gain against peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~

A drift integrator gain of 1/64 of Ki held the 1% drift at tt but raised the closed-loop peaking to
1.57 dB in the z-domain model (runs/logic_timeout.txt), over the 1.5 dB limit. The gain is 3/256 of
Ki (1.27 dB). With it the drift case at N = 294 still reaches a 16-cycle mean phase error of
1.25 taps against 1 tap (runs/logic_bench.txt), and no gain inside the peaking limit brings N = 340
under 1.10 taps. Still open.

Three codes near multiples of 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Within about 0.01 of a multiple of 3 the TDC's slow sawtooth carries the control across a code for
tens of cycles, and the word sits on three codes (runs/logic_word_rule.txt: with the rule, 10 of 40
values of N sit on one code, 10 on two and 20 on three; without it 30 sit on three). A residue deep
enough to absorb the sawtooth made the drift case worse, up to 7 codes at N = 179.995. The rule
mends N at 0.02 from the multiple but not at 0.005 to 0.01. Still open.

Phase read off the output edges under a frequency change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench first judged the drift case on the output edge nearest each reference edge. Under a
frequency change that edge moves by the number of periods from the logic's sample times the change
of period, so the bench saw an error that the loop did not have. The drift check now reads the
loop's own phase error. Note that after a step or a drift the output phase settles about twice the
change of period away from its earlier value.

Clamp above the lowest frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dco bench gave f_min of 228.67, 229.41 and 228.01 MHz at tt, slow and fast against 228. The
largest word was N/4.56 rounded down to a sixteenth with N rounded to a whole tap (38.8125 against
38.864 at tt), which already sits at 228.2 to 228.5 MHz before the flying adder's own period error
of -0.27 to +0.19 tap. The clamp is now N/7.6 to N/4.5 in the RTL and the model, about 1% outside
the range at each end, and the dco bench then gives 225.42 to 225.77 MHz at the three corners
(runs/dco_clamp_check.txt).

Smallest word missed at tt and slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the smallest word the link pair lost targets: at tt path A's gate flop was clocked 39.9 taps
after the previous target and its edge did not come, and at slow clk_core made no edge for 11.18 ns
(runs/dco_tt.txt, runs/dco_slow.txt). The gate hold releases later than the 38 taps that the
bit-true reference allows, which is review H1 with F2 and F3. The split into two sub-paths is not
built. Still open.

Upper bound read as a frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For a word whose periods did not finish before the run ended, the range reader first printed
count/(end - first rise), 625.75 MHz on the fault run, which would have met the f_max row. That
expression only bounds the frequency from above. The bench now prints (count + 1)/(end - first
rise) as a bound and says so, and a test covers it.

Second edge missed at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clock bench at slow (N = 141, a 47-tap period) every path made its first edge and no other.
From a target tap to the settled match of the next target took 2.88 ns (40.6 taps), and the next
gate flop clocks 40 to 43 taps after the target, so the flop read no match and the path waited a
whole count of laps (runs/clock_slow.txt). Registering the wanted-lap and group bits with the
target (review L3) is the fix. Still open.

Falling edges late in both pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clk_core stays high 42 to 58 ps and clkq_core 92 to 99 ps longer than their targets give, so
duty_clkq came out at 52.52% at tt and 52.80% at fast and duty_clk at 52.20% at fast; the drivers
add under 15 ps (runs/clock_tt.txt, runs/clock_fast.txt). The toggle flop's fall path is slower
than its rise. Still open.

Tree latency under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With mismatch seed 1 at tt, QB's tree output rose 427 ps after tap 27 against 391 ps for taps 5
and 0, 0.64 tap late, and the clock bench failed its edge check (runs/clock_tt_mismatch.txt). The
tap's own rise was measured, so the 36 ps lie inside the tree. Not mended.

Random jitter at slow
~~~~~~~~~~~~~~~~~~~~~

The model bench gives 15.54 ps at slow against 15: the TDC's quantization wanders by 14.6 ps at
N = 141.999 and the ring's device noise adds 5.35 ps (runs/model_slow.txt). At slow and fast the
half-tap flops switch one quarter-tap grid step after the full-tap flops, so the two codes do not
interleave evenly. Still open.

TDC bench at the wrong tap spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench first ran the TDC read rule at slow with the deck's own 55 ps spacing and got 81
read errors and 16.9 ps. Changing only the spacing then made the reference walk irregular and
understated the whole-tap fault. The deck now takes the corner's spacing and a reference period
stretched to match, so the walk stays on a quarter-tap grid.

Ring period against the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the ring's period is 1795.6 ps with a 4 ps step limit and 1801.5 ps with 12 ps. An early
model bench timed the ring at one step and kicked it at the other, so its kicks covered only 86% of
the cycle. Both runs now use 12 ps. The 0.3% also applies to the tap spacings in the results.

Shared cards, trees, window and power failures
----------------------------------------------

These notes come from the shared device cards, the gated trees, the gate window and the power work.
The figures come from schematic simulations unless a note says otherwise.

Shared cards took another bin at a bin edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first shared-card file wrote the hoisted cards in the kit's order, and the cells deck then
differed from the kit's file by up to 2.7 ps at fast. A device whose width or length lies exactly on
a bin edge matches two cards, and ngspice takes a different one at the top level than inside the
subcircuit. The generator now writes the hoisted cards in reverse order, so the same bin is taken,
and the equivalence test agrees within 0.05 ps at every corner (runs/cards_equivalence.txt).

Gated tree moved its tap through pin A
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tap on the NAND3's A pin, the input next to the output, four trees selecting tap 16 moved
its falling edge 0.155 tap late in a 10 ns trial at tt, because the pin's Miller charge depends on
whether the stack below it conducts. The tap now drives pin C, next to ground, where the same case
gave 0.011 tap. The trial was not recorded; runs/taps_select_*.txt record the built tree.

Gated trees longer than planned
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expected about a tap more tree latency from the NAND3 level; the built tree adds 1.39 taps
at tt, 1.82 at slow and 1.40 at fast (runs/tree_delay.txt against runs/tree_delay_open.txt), with
the predecode's flops and restoring inverters after two transmission-gate levels. The gate window
measured before the gated trees had only 1.09 taps to spare after the tree output fell at slow, so
two buffers were put ahead of the gate's opening. In the walks with the gated trees and the
two-stage lap buffers the gate then opened 6.75 to 8.02 taps after the tree output fell and only
1.89 taps before it rose at fast (runs/fa_walk_margins_delay2_*.txt): in the ring the window moved
the other way from the tree bench's figure. With no buffer the smallest margins are 4.85 and 4.95
taps at slow, 5.38 and 4.51 at tt and 6.26 and 3.63 at fast (runs/fa_walk_margins_*.txt).

QB's lost edge read as 256 taps early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow, word 30.5, the open-loop record showed QB 256 taps early from its first edge. QB's edges 0
to 3 were on target and edge 4 (tap 25) never fired; the bench stated each edge against the path's
median latency, which sat between the good and the late edges. Probed from run: counter 0 stepped
from lap 15 to 16 on lap tap 0 at 34.741 ns, its binary bit 2 passed three XOR levels and the lap
compare, and match 5 settled at 36.034 ns, 42 ps before gate flop 5 clocked on lap tap 20, inside
its setup (runs/fa_qb_probe_slow.txt). Each pair now registers the next lap's bit 2 on the
counter's own clock tap, so the bit changes with the counter, and the walk at slow puts every edge
of the four paths on target.

Rise and fall split at slow was a read in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the read rule on clean taps found 24 of 256 steps off by up to 0.87 tap, with rising
boundaries late and falling ones early. Swapping every flop's sides changed nothing to four
digits, the two halves' tap edges agreed within 0.0002 tap, and the reference branches within
0.04 ps. At slow a code goes to 0 656 ps and to 1 714 ps after the reference edge, and up to 1.34 ns
for a flop near its boundary, while the bench read each sample 0.9 of its 0.91 ns period after the
edge, before those flops had settled. A 1 arrives one latch stage after a 0, so the early reads
fell on rising boundaries. The bench now reads each sample at least 200 ps after the next
reference edge and fails if a code still moves there. In the loop the reference stays high for
5 ns and the logic copies the word on its falling edge, so the circuit needed no change
(runs/tdc_probe_slow_*.txt, runs/tdc_slow_isolated.txt).

Sample step that left a gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A read-rule step of 16.125 taps, with the bench's ring 0.1% off the ring bench's spacing, left a
1.9-tap hole in the positions visited. The step is now 19.777 taps (32 over the golden ratio), which
spreads 128 samples evenly only while the spacing is right to about 0.05% (see the golden-ratio
step on a guessed tap spacing below).

Dummy tap buffers with a copy of the lap load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap buffers drew 1.64 mW at tt against 1.2. The 24 dummy second buffers and their 72 load
inverters, which copied the lap logic's load onto every other node, took 0.64 mW of it
(runs/ring_tt_power_split.txt). The lap buffers are now two stages from node 4j, so the lap logic's
clock pins hang on the second stage, and every other node carries the same first stage with an
unloaded second one. The taps draw 1.25 mW with the earlier load, and 1.62 mW with the eight NAND3
inputs a tap of the gated trees (runs/ring_tt_open_trees.txt, runs/ring_tt.txt).

Latch copy of counter 16
~~~~~~~~~~~~~~~~~~~~~~~~

Latches in place of the six copy flops of counter 16 saved 21 uW at tt but moved the counter's
outputs 50 ps later (301 against 251 ps), on the path that had 0.04 ns of slack at slow. The flops
were kept (runs/tdc_lap_power_tt_latch_trial.txt).

Logic power left out of the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gave the loop logic 0.4 mW. Synthesised to sky130_fd_sc_hd at tt, it draws 6.96 mW with the
output-domain clock at 300 MHz, of which 4.32 mW is the clock pins of its 306 flops on clk_core and
127 on the reference clock (runs/logic_power_tt.txt). Most of the output-domain registers take a new
value once a reference cycle, so they can be clocked at the reference rate or through clock gates.
This is open.

Deeper replica cost the top of the range at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the settling replica as deep as the deepest match input (five gates), so that the gate hold
never releases before the match has settled, the dco bench at tt gave 2 of 4 periods at the
smallest word (23.125) and then lost a target: f_max fell from 381.02 to at most 264.33 MHz
(runs/dco_tt.txt). With the earlier three-gate replica and the same design otherwise, all 4
periods came out and f_max was 381.52 MHz (runs/dco_tt_replica3.txt). At 23.125 the next gate
flop of a path clocks 39 to 42 taps after its previous target, and the deep replica releases the
hold 38.4 to 42.1 taps after it at tt, so the hold is still set at some clocks. The shallow replica
releases earlier only by letting a flop's clock fall before its match has settled, which the walk
does not catch at word 30.5. The deep replica is kept, and the top of the range waits for the two
sub-paths a path, which give each target's recurrence twice the time.

Sub-path flying adder failures
------------------------------

Load pulses closer than the adder at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The open-loop benches gave the two load pulses 1.2 ns apart. At slow the adder settles on
sum = w 0.9 ns after the first pulse and the predecode's decode takes two gates more, so the
second pulse clocked sub-path 0's predecode flops while their inputs were still moving. The
predecode then selected another tap than the tree's transmission gates, the tree output of path
B's first target stayed high, and the first edge fired 7.7 taps early as soon as its gate opened
(runs/dco_slow_load_race.txt, traced with the sub-path's rows, columns and copy bits saved). In
the product the pulses come a reference cycle apart. The benches now space them by 2.4 ns.

Start pulse over the first edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start pulse came from two synchroniser flops on lap tap 0 and ended on the next lap
tap 16, 48 to 80 taps after run. The review worked a start at slow with CN = 15, whose first B
target lies 60 taps after run: the pulse could still be high when B's first edge clocked the path,
and the OR into the path clock would have swallowed that edge. The synchroniser's second flop now
takes lap tap 16 and the pulse ends on lap tap 24, 24 to 56 taps after run. The sequencer's lead of
4·CN still leaves little room at the smallest words, and a fixed lead counted in laps is open.

Steered clock race on the fall path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase flops were first clocked by the other path's register clock. Path A's own clock falls a
NOT and an AND after clkb rises, and its phase flop, clocked by clkb, moved one clock to output
after it, so the margin against a glitch on a steered clock was a few tens of picoseconds. Each
phase flop is now clocked by the inverse of its own path's register clock.

Whole deck cost with eight trees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sub-paths the whole loop deck at tt took about 50 s of CPU a simulated ns against 30
before, 1.7 times, for 1.6 times the flying adder's transistors. The 180 ns deck would have taken
about 150 minutes against CI's 120. The loop bench now runs a lock deck (start and 4 locked cycles,
86 ns) and a step deck (start, then the 2% step at the first locked edge and 7 cycles after it)
side by side, and the two cycles that clock the reset and start synchronisers last 2 ns each while
the ring is still powered down.

Second sub-path armed after its first gate flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each path's second sub-path is held until the path's first edge, because at the start its target
may lie more than 256 taps ahead. The arming flop takes the path clock, which comes 26 to 30 taps
after the first target at slow. With the word toggled across 16 at slow the gate flop of the
second sub-path's first target clocks 25.7 to 27.4 taps after the first target, while the hold
releases 31.7 to 35.4 taps after it, so every path lost its second target and waited 256 taps
(the first record of runs/fa_toggle16_subpaths_slow_6periods.txt, in the history before the fix).
At word 30.5 the release comes 20 taps early, and the dco bench's smallest word at slow (18.375)
made every period. The arming flop is now clocked from sub-path 0's edge gate through a buf_1, which releases the second sub-path 13 to 16 taps
before its first gate flop clock with the word toggled across 16 at slow, tt and fast
(runs/fa_toggle16_subpaths_slow_6periods.txt, runs/fa_toggle16_subpaths_tt_6periods.txt,
runs/fa_toggle16_subpaths_fast_6periods.txt). The gate is taken rather than the edge, because a
load on the edge would give sub-path 0 another latency than sub-path 1.

Words on the open-loop bench's bus a clock early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trial of the arming above made every target but one edge of each path's second sub-path, which
came 1.13 taps late. The open-loop bench put each word on the bus halfway between two target taps,
1.34 ns after the earlier one at slow, while a path clock comes 1.79 to 2.05 ns after its target
tap, so every path clock from the second on took the word meant for the next one. With the word
toggled between 15.9375 and 16 this moves every second target by 0.125 tap and drops four of them
to the tap below. A register trace of the run (tools/fa_trace.py) showed that every copy and
predecode equalled the sum at its sub-path clock, so the product was consistent and the reference
was not (runs/fa_toggle16_subpaths_slow_6periods_old_schedule.txt). The bench now times the words
from the path clocks, 26 taps after their targets, and the trace finds no difference at slow, tt and
fast. The same bench also ended its count of clock-output edges three quarters of a period after
the last target, before a late output's last edge at slow; the window now ends half a period after
the last edge's expected output.

Output duty from the toggle flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output fell 60 to 83 ps later after its target than it rose (1.16 to 1.36 taps at tt, slow and
fast), which put the open-loop duty at 51.4% for clk_core and 53.0% for clkq_core at tt with
targets that alone give 49.2 and 50.8%. The toggle flop's clock to output and the two buffers after
it each fall later than they rise (38, 17 and 20 ps at tt), and the paths themselves are matched
(runs/fa_duty_section_before.txt). A fixed offset in the fall path's target would have to be 1.16
to 1.36 taps, so it would not fit every corner. The pair's output buffer is now an and2_2 with both
inputs on clkb, whose output rises later than it falls by about as much, and the skew at clk_core
is 2.9, -8.6 and -3.6 ps at tt, slow and fast (runs/fa_walk_duty_after_*_6periods.txt). The output
edge comes about 55 ps later after its target at tt.

Start at the smallest word at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With run and the first targets placed as the sequencer now places them (112 taps lead), at slow
and the clamp's smallest word (18.5), path A's second sub-path was armed by the path clock 35.6
taps after A's first target while the gate flop of its own first target clocked 30 taps after it.
That target was lost and A's second edge came one period late, in the start and in the restart
(runs/fa_clamp_low_subpaths_slow_lead_4periods.txt,
runs/fa_clamp_low_subpaths_slow_restart_4periods_reanalysed.txt). Both runs were made before the
arming from the first sub-path's gate was merged. The lead itself left at least 77 taps between
the start pulse's end and the first path clock.

Eight trees moved the selected tap at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kit's nand3_1 as the first level of the eight gated trees, the tap that all eight select
rose up to 0.071 tap late at fast, against 0.05 (runs/taps_select_fast.txt). The cause is the tap
NMOS's own drain, not the gate's output. While the row and column are high, the stack node above
the tap NMOS is charged to about the supply less a threshold, and at fast the NMOS pulls it down
before the tap reaches mid-supply, so each selected gate draws about 0.06 fC more from the tap
before the crossing. Holding the gates' outputs at the supply leaves the shift in place
(0.077 tap), and a row alone gives none (runs/tap_gate_load_fast.txt). At slow the selected gate's
low output makes the tap PMOS draw less charge, so the tap falls 0.043 tap early
(runs/tap_gate_load_slow.txt). The first level is now letfa_tapnand3, drawn like nand3_1 with a
0.42 um tap NMOS and a 0.65 um tap PMOS, and the taps stay within 0.016 / 0.031 / 0.026 tap at
tt / slow / fast (runs/taps_select_*_attempt2.txt). With the NMOS alone narrowed, fast gave 0.026
but slow 0.048 (runs/taps_select_*_attempt1.txt). The trees' latency grows by about a tap on the
rising edge, and at slow the gate now opens 3.69 taps after the tree output falls instead of 4.16
(runs/fa_walk_subpaths_slow_taps_attempt2.txt).

Period jitter with two sub-paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock deck at tt gives 1.58 taps of period jitter peak to peak, against 1.31 with one tree a
path and the 1.5 of the specification (runs/lock_tt_subpaths.txt). Its periods alternate by about
0.6 tap from one edge to the next, as if the two sub-paths' edges had different latencies, and one
period is 1.1 taps short. The clock bench, which fits the latency of each sub-path, has not run on
the sub-path netlist, so the cause is not shown. The cause was the merge of the two edges in the
kit's nand2_2, where only the bottom pin's edge charges the stack's inner node: sub-path 1's
steered clock came 12 to 17 ps after sub-path 0's. The merge is now a symmetric cell
(spice/letfa_merge.spice), and the walks at word 30.5 give every period within 0.086 tap of 61 at
tt, slow and fast (runs/fa_walk_subpaths_*_reanalysed.txt).

Sub-path landing review failures
--------------------------------

Walk summary read the output's periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first walks after the symmetric merge ended with "sub-path summary failed", because the
analysis reused the name of the per-path period table for the output clock's periods. The name
was changed and the same simulation tables were analysed again with ``FA_REUSE=1``
(runs/fa_walk_subpaths_*_reanalysed.txt). The circuit figures did not change.

Group-clocked gate flops saved little
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Clocking only the gate flop of the registered group took the flying adder's own supply power down
by 45 to 62 uW at tt, slow and fast (5.300, 3.814 and 7.503 mW in the walks), not the 1.45 mW
that was estimated from 47 fJ a clock. In a scratch deck a dfrtp_1 at 551 MHz with D and Q low
draws 17.4 fJ a clock from its own supply, so 56 idle flops should give about 0.54 mW. The charge
of the clock pins comes from the lap-tap buffers, which the walk's figure leaves out, and the 64
group flops and decoders added on the sub-path clocks take back part of the saving. A split of the
power by block has not run, so the saving on the lap buffers is not shown.

Per-period registers saved little
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Carrying the word pipeline as offsets from a word kept at the update rate took the logic's power
at tt from 6.22 to 6.12 mW, with no clock tree (the logic power record of that change). Most of the registers
that change once a reference cycle were already on gated clocks, and a gated flop still clocks
once a reference cycle. Of the remaining 6.12 mW, 2.46 mW is combinational, mostly the filter,
which evaluates twice a reference cycle, and 1.61 mW is the 119 flops still clocked every period,
of which the retimed increments take 0.62 mW. The offsets add about 1.2 ns to the period-sum and
retimed-increment paths at 378 MHz, which already failed before the change.

Single TDC decode saved 0.58 mW
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TDC word was decoded twice, once from the reference domain's hold register and once from the
output domain's 44-bit sample. Decoding it once, ahead of the hold register, and carrying the
12-bit position took the logic at tt from 6.18 to 5.60 mW with the gated flops at one edge a
reference cycle, and from 8.18 to 7.30 mW with every flop at the output rate
(runs/logic_power_tt.txt, power attempt 3). Of the 5.60 mW, 2.28 mW is combinational and 1.62 mW
is the 120 flops clocked every period. A flop of the kit's library draws about 12.4 uW at 300 MHz
with D still, so these per-period registers alone exceed the plan's 0.4 mW line. The record gives
every net 0.03 transitions a ns, so it cannot credit operand isolation, which was not built. The
decoder takes 9.6 ns at tt as synthesised and must settle within half a reference cycle of the
TDC's decisions. That path failed before the change too, in the sequencer, at -10.93 ns.

Open-loop bench ended its ring at the last whole lap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At CN 15.0625 on the 88 ps tap the open-loop bench's analysis stopped on ring position 483, past
the tap times it had measured. The tap table ended at tap 0's last whole lap (position 479), but
the run stops 2 ns after the last edge, less than the 2.85 ns lap, so the last edges of the case
fell in the lap that the end cut short. Edges within 1.5 ns of the end were also dropped without a
word. The bench now measures the ring up to the last tap that rose before the end, and every
predicted edge off the measured ring or too near the end is printed with its reason and counted as
an error. The reanalysis checks all 24 edges
(runs/fa_w15p0625_subpaths_slow_load6f_6periods_reanalysed.txt).

Golden-ratio step on a guessed tap spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TDC read rule at slow with the eight trees stopped with no sample on one side of flop 1's
boundary. The bench took the reference period from the ring bench's 70.66 ps, but the deck's ring
runs at 70.96 ps, which made the step 19.693 taps, 8/13 of a lap, so the 128 samples fell on 13
phases 2.46 taps apart. A 12 ns run of the same deck now measures the spacing first, and the run at
slow reads no step wrong (runs/tdc_slow.txt). The records at tt and fast were made with the old
spacing table and were not run again.

Drift case with the lower drift gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drift integrator at 1/128 of Ki, which keeps the peaking at or under 1.37 dB over the
corners' latencies, the logic bench's drift case reaches 1.086 taps at N = 177.305 and 1.477 taps
at N = 294.37, against 1 tap. At 3/256 it held N = 177 (1.000 taps) and peaked at 1.65 dB. No
linear filter at this latency holds the case at N = 294 with peaking under 1.5 dB (best 1.28
taps), so it stays a listed miss until a drift estimator outside the loop's bandwidth is built.

Word rule in the product's mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the product's mode the residue-led word rule gives 2-tap period spreads at 24 of 63 values of
N near multiples of 3 (runs/model_sweep_n_enhanced.txt), against 18 for the PI loop. A base that
follows the integral with 1/8 code of hysteresis gave 6 of 63
(runs/model_sweep_n_enhanced_integral_base.txt), but the loop then no longer followed its z-domain
response on small steps and the drift case grew to 2.8 and 4.1 taps, so it was reverted. This is
the first of the three attempts that the row needs. The second let the window follow the control
at once (14 of 63, runs/model_sweep_n_enhanced_follow.txt), and the third, which is built, also
moved the residue's thresholds to 3 and −2 codes (9 of 63 and 24 of 168 over eight multiples of 3,
runs/model_sweep_n_enhanced_follow_wide*.txt). The four near-three cases of the logic bench still
see a third code in 150 locked cycles, so the row stays unmet.

Product's mode copy of the logic after the preset start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic tests take a copy of letfa_logic.sv with the loop's mode tied high. Once the preset start
joined the mode's connection (``calibrate || lock_start``) the copy no longer found the text it
replaces, and the make rule stopped as designed. The pattern now names the new connection.

First targets a fixed lead after run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Placing the first B target 112 taps after run kept every first target within a register turn at
fast and left the start pulse and the adder room at slow in the open-loop bench. The loop holds the
phase that the start gives, so the lead also moved the output's phase against the reference by
112 − N/2 − CN taps (−5.7 at tt). In the loop deck at tt on the netlist of that time, the period 7
cycles after the 2% step had changed by +0.046 tap, where the earlier placement gave −0.156
(runs/lock_tt_lead_subpaths.txt). On the landed netlist the same lead gave +0.068 in the product's
mode and the earlier placement −0.030 in the product's mode and −0.152 in the PI loop
(runs/lock_tt_product_mode_lead.txt, runs/lock_tt_product_mode.txt, runs/lock_tt_pi_merge.txt).
The bit-true model puts the first change of period 4 cycles after the step, and the deck shows it
only in the seventh, so the step deck's last three cycles catch the correction or miss it
depending on the phase. The earlier landing's deck, run again beside these trials, gave −0.156
tap as in its own record (runs/lock_tt_subpaths_rerun.txt). The lead was taken out again. A lead that adds whole output periods to
the earlier placement keeps its phase.

Start lead counted in output periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fixed lead of 112 taps put every first edge on target but moved the output's phase, and the step
correction on transistors became +0.046 tap. The lead is now N/2 + CN less whole output periods,
which keeps the phase (runs/lock_tt_product_mode_period_lead.txt). At the top of the clamp for
N 239 to 258 the window between the adder's 72 taps and QA's 252 is narrower than a period, so
QA's first target can lie up to 272 taps after run. Placing the quadrature pair's first targets a
period earlier, using the run's lap phase in the sequencer, or a wider lap selector would close
it. At CN 15.0625 on the 88.95 ps tap path A's first sub-path made an extra edge in the start and
the restart and its edge 1 came from S0 (runs/fa_w15p0625_subpaths_slow_*load6f_4periods_period_lead.txt),
with the tree loop margin at 24.7%; see the runt from an open gate below.

Runt from an open gate at CN 15.0625
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the whole-period start lead at CN 15.0625 on the 88.95 ps tap at slow, path A made five edges
in four periods (runs/fa_w15p0625_subpaths_slow_lead_load6f_4periods_period_lead.txt and the
restart). The extra one was a 106 ps runt from sub-path S0, 1.7 taps before its gate closed. It did
not switch the toggle flop, so clk_core was on target and the steering was right, but the bench
counted the runt as edge 1 and labelled every later edge with the wrong sub-path.

The gate hold starts at the steered clock, so the gate closes 0.65 to 0.90 ns after it, 24.1 taps
after the path's own edge. The falling paths' steered clock comes 3 taps after the rising paths',
and at CN 15 the other path's edge returns the enable 22.4 taps after the own edge. The tree output
does not stay low after the selects move: it shows the new tap when that tap is in its high half,
and an intermediate select code shows an unselected, high input. With the lead, S0's first reload
went from tap 24 to tap 20, and the tree rose 0.73 ns after the steered clock. With the bench's own
start the same race took the edge gate's output only to 1.06 V, at CN 17 to 1.17 V. At CN 16 the
selects do not move, and at CN 19.5 the enable returns after the gate has closed. The sequence was
read from the simulation tables of the three runs, with no new simulation.

Fix: the gate NAND of each sub-path is now an a21oi_1 with the sub-path's steered clock on B1 (two
transistors a sub-path), so the gate closes one gate delay after the steered clock; the steered
clock falls again only with the other path's edge, CN later, long after the hold has cleared the
gate flops. The open-loop bench now prints each edge gate's deepest dip that holds no edge of its
sub-path, and counts a dip under half the supply as a runt and an error. On commit 4660ff9 with
the bench of 6837dc6 and 2fd11a1 (runs/*_gate_close.txt, schematic): at CN 15.0625 on the 88.95 ps
tap at slow, in the start with the whole-period lead, the restart and the bench's own start, every
edge is on target and no edge gate dips under 1.54 V without an edge; the same at CN 16 and 17 and
at the clamp's smallest word there, CN 14.6875, and in the walks at word 30.5 at tt and slow. The
a21oi_1 adds about 1 ps of edge latency and 10 ps to the steered clock in the walk at slow (989.3
against 988.2 ps and 1.994 against 1.984 ns, runs/fa_walk_subpaths_slow_gate_close.txt against
runs/fa_walk_subpaths_slow_taps_attempt2.txt). The tree loop margin at CN 15.0625 on the 88.95 ps
tap is 21.2% against 25%, down from 24.7% before the narrow-tap first-level gate (taps attempt 2,
runs/fa_w15p0625_subpaths_slow_lead_load6f_4periods_period_lead.txt): that gate's tree is about
70 ps slower at slow, and the loop takes it twice, at the edge and at the reload's settling. It
stays in the pending list (fa.s1_arming).

Edge gate dip counted at the run's end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs with the dip report (commit b064af2) flagged one runt in each bench-start run: path
B's S0 gate fell to 0 V at the run's end, in the next edge's dip, whose edge came after the run
stopped and so was not among the checked edges. In the restart runs the edges in flight when run
drops, which the bench does not check, were flagged the same way. Fix: dips are judged from the
run's rise to three taps after the path's last checked edge, and in the restart bench in each
run's own window (commits 6837dc6 and 2fd11a1; unit test
test_gate_dips_leave_out_a_dip_that_starts_after_the_window). The runs so flagged were analysed
again from their tables with FA_REUSE=1, with no new simulation.

Tree loop margin at the clamp's smallest word at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start from the whole-period lead at the clamp's smallest word at slow, CN 18.5 on the 71.17 ps
schematic tap, run again with each edge gate closed at its steered clock, put every edge on target
with no runt, but the falling paths' tree loop took 3.684 ns of its 4.768 ns budget, a margin of
22.7% against the 25% that review M1 asks, with 4 timing failures
(runs/fa_clamp_low_subpaths_slow_lead_4periods_gate_close.txt).
Before the narrow-tap first-level gate the same start gave 26.0% (3.526 ns,
runs/fa_clamp_low_subpaths_slow_lead_4periods_period_lead.txt), 158 ps less. Most of it is that
gate's slower tree at slow (about 70 ps, taken twice in the loop, at the edge and after the
reload); the a21oi_1 edge gate adds about 1 ps to the edge and 10 ps to the steered clock. The narrow-tap
gate was built to keep the selected tap within 0.05 tap at fast (taps attempt 2), so the two limits
now pull apart at the first level. Not mended: it stays in the pending list
(fa.tree_loop_margin) with its figure.

Word rule against the step deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the product's mode the word rule keeps the word on its base and the code above it, and the base
moves one code a reference cycle, so 7 cycles after a 2% step the period had moved by only −0.030
tap (runs/lock_tt_product_mode.txt), against −0.125 that the loop bench asks for. The lock deck
itself ran with the status pin high in every locked cycle. The control leaves the window at about
a code a reference cycle after the step, and the base waited for the residue to hold back a code
before each move, so the word stood still and the clamped residue lost what it held. The bit-true
model shows the same stall. The window now follows the control's code at once when it leaves, and
the residue moves it only at 3 and −2 codes. The deck in the product's mode then gave −0.153 tap
(runs/lock_tt_product_mode_follow.txt), and CI's deck runs the product's mode.

Slot ledger read while half written
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_slots.py::test_queue_keeps_its_order failed about once in five runs with a JSON decode
error, on an idle machine too: the ledger was rewritten in place under the gate lock, and the test
reads it without the lock, so it could see the file truncated or half written. Fix: the ledger is
written to a temporary file beside it and renamed over it, so every reader sees a whole file. The
test file then passed in 12 runs of 12 by hand.
