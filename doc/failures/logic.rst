Loop logic failures
===================

Model one edge ahead of the RTL
-------------------------------

The first comparison of the RTL with the bit-true model (case tt, N = 181.71) differed from
period 6 on. The model filtered the sample taken at the same clk_core edge and fed the new
control value to the sigma-delta at that edge, while the RTL's registers still hold the old
values there. The model now updates the filter from the previous sample before it takes a new
one, and the sigma-delta reads the control value from before the edge. All six cases of the
logic bench then matched over 900 periods.

No reset under a two-state simulator
------------------------------------

Under Verilator the output domain never reset, and every increment read 0 through d_cosim,
while Icarus gave the right start targets. The output domain is reset asynchronously by run,
which starts low. Icarus sees an edge when run goes from unknown to 0, but a two-state
simulator starts run at 0 and sees no edge, so the flag that selects the start values kept its
initial 0. Every register now resets to zero (pd is the inverse of a ring-on flag, and the
first-edge flag is the inverse of a started flag), so a register left at its initial value is
already in its reset state.

Wide ports in d_cosim
---------------------

A wrapper with one 68-bit input and one 51-bit output does not build with vlnggen: the shim
passes five arguments to its VL_DATA macro for a wide port, and it shifts an int by the bit
index, which is wrong for ports above 32 bits. The wrapper has 17-bit ports instead. Verilator
orders ports by storage size first, so all ports have the same width to keep their declared
order. vlnggen also names the library after a source ending in .v, and with .sv sources it
writes .so, which the make target renames.

Slow settling after a frequency error
-------------------------------------

With Kp = 5*2^-8 and Ki = 2^-12 the closed loop has a real pole near 0.014 per reference
cycle, a time constant of about 70 cycles. In the bit-true model a 2% step of the ring at
N = 182 peaks at 27.3 taps of phase error against the wrap at CN = 30.9, and takes 215 cycles
to stay within 2 taps. A preset word 2% low (case tt_word_low) locks at cycle 230 of the run.
A phase error alone settles fast (lock at cycle 21 from a 27-tap start error), so the cold
start from a measured N is not affected. This is not fixed, because the gains come from the
bandwidth row, and it is listed for the loop bench's 2% step run.

Start far from the lock point
-----------------------------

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
