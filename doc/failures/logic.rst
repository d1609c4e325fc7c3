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
