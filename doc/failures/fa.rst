Flying adder design failures
============================

Tree edge too slow
------------------

The first 32:1 tree had five transmission-gate levels in series and one
output buffer. In the tree deck at tt the buffer input rose in 0.67 ns
(10 to 90%), which is longer than a tap spacing by a factor of twelve, so the
edge gate would have seen a ramp instead of an edge. The tree is now split
after the third level by four inverters and ends in an inverter, which gives
a 30 ps output rise and about 310 ps from tap to output (tree deck, schematic,
tt).

Gate flop opened after its target
---------------------------------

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
----------------------------------------

The first open-loop deck (four paths, about 6,700 transistors) had not left
the operating point after eleven minutes with the default sparse solver. The
bench now ramps its supplies from zero with `uic`, so no operating point is
solved, and uses KLU, which cut the time of a 0.5 ns run from 59 s to 10 s.

Lap comparison too slow
-----------------------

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
