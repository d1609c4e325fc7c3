Behavioural loop failures
=========================

Each entry gives the failure met on the behavioural closed loop (``make behavioural``), its cause
and the fix.

Reset and start never reached the logic
---------------------------------------

The first deck passed the taps, the reference, the preset word, reset and start to the Icarus
logic as one 47-bit input port. The taps and the reference arrived, but reset and start never
changed inside the logic, so the ring stayed in power-down and no clock came out. The Icarus shim
of d_cosim keeps each port's value in one 32-bit word, and bits above 31 are lost. The top module
``letfa_behavioural`` now has one port for each bus, none wider than 32 bits.

A second logic instance would not start
---------------------------------------

With the flying adder and the loop logic in two d_cosim instances, both on Icarus, ngspice
stopped with "This VVP simulation has already run and can not be reused". The shim loads one
libvvp per process. The flying adder, the TDC and ``letfa_ctrl`` now run under one top module in
one instance, connected by name, so the deck does not depend on the packing of the cosim wrapper.

Bits arrived in reverse order
-----------------------------

d_cosim maps the nodes of each port most significant bit first. The deck writer lists every bus
from its top bit down.

Outputs one nanosecond late
---------------------------

In the first open-loop deck every logic output came 1 ns after the logic changed it, 18 taps at
tt. d_cosim delays its outputs by its ``delay`` parameter, 1 ns by default. The deck sets
``delay=1p``, and the adc bridges set 1 ps rise and fall delays.

Ring model gave NaN at the operating point
------------------------------------------

The power-down input was compared with a fraction of V(vdd, vss), which is zero in the first
Newton iteration, so every tap became NaN and the operating point failed. The comparison now
subtracts half the supply instead of dividing by it.

Time reversal in the logic
--------------------------

Once or twice a run ngspice rejects a time step that the logic has already passed, and the shim
prints a time reversal, for example from 615.0459 ns to 615.0446 ns. The logic event is then late
by at most that amount (1.3 ps here, under a tenth of a tap). The bench counts these reports,
prints the count, and fails the run when one exceeds the maximum time step.

Slow tail after a 2% ring step
------------------------------

This is a property of the loop and not of the behavioural blocks. After the ring rate steps from
182 to 185.64 taps per reference, the clock phase moves by 31 taps within 17 reference cycles and
then returns, halving about every 75 cycles, which is the scale of the filter's zero at
Kp/Ki = 5·2^-8 / 2^-12 = 80 cycles. The lock criterion holds again only 140 cycles after the
step, and 7.1 taps of the excursion remain after 200 cycles. The peak lies close to one half
output period (CN = 30.3 taps), which is the range of the phase detector's wrap, so a faster or
larger step can slip a cycle. No change was made here, because the gains belong to the loop logic
and the model.
