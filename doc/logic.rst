Loop logic
==========

The loop logic measures the ring against the reference, presets the flying adder and then holds the
output at three times the reference. It is SystemVerilog in two clock domains. The reference domain
runs on ``ref_int`` and holds the start-up sequencer, the coarse acquisition and the register
block. The output domain runs on ``clk_core`` and holds the phase accumulator, the PI filter with
its drift integrator, the sigma-delta with the word rule and the lock detector. The output domain
is held in reset while ``run`` is low.

.. list-table::
   :header-rows: 1

   * - File
     - Module
     - Contents
   * - ``rtl/letfa_logic.sv``
     - ``letfa_logic``
     - the loop logic with its register port
   * - ``rtl/letfa_sequencer.sv``
     - ``letfa_sequencer``
     - reset synchroniser, TDC decoder and hold register, sequencer, coarse acquisition, start
       targets
   * - ``rtl/letfa_loop.sv``
     - ``letfa_loop``
     - phase accumulator, PI filter, drift integrator, sigma-delta, word rule, lock detector
   * - ``rtl/letfa_registers.sv``
     - ``letfa_registers``
     - register block
   * - ``rtl/letfa_quarter.sv``
     - ``letfa_quarter``
     - quadrature offset of a word
   * - ``rtl/letfa_ctrl.sv``
     - ``letfa_ctrl``
     - the loop logic started from the preset pins, as the transistor deck and the model bench use it
   * - ``rtl/letfa_ctrl_cosim.sv``
     - ``letfa_ctrl_cosim``
     - ``letfa_ctrl`` with its ports packed for d_cosim

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_int``
     - in
     - reference from the reference buffer
   * - ``clk_core``
     - in
     - link clock from the flying adder
   * - ``rst_n``
     - in
     - asynchronous reset, synchronised in each domain
   * - ``start``
     - in
     - the sequencer leaves its idle state while this is high
   * - ``calibrate``
     - in
     - high for the calibrating start, low to start from ``cfg_word`` and ``cfg_n``
   * - ``preset_lock``
     - in
     - with ``calibrate`` low, high to start from ``cfg_word`` and ``cfg_n`` with the lock state
       loaded; ignored while ``calibrate`` is high
   * - ``cfg_word[10:0]``, ``cfg_n[8:0]``
     - in
     - preset word (sixteenths of a tap) and taps per reference cycle for the start from the
       pins, measured on this ring at the present supply and temperature and reloaded at every
       restart (see Start-up)
   * - ``code[31:0]``, ``lap0[5:0]``, ``lap16[5:0]``
     - in
     - TDC decisions and Gray lap counters
   * - ``reg_addr[2:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register writes, taken on the rising edge of ``ref_int``
   * - ``reg_rdata[15:0]``
     - out
     - register read, combinational from ``reg_addr``
   * - ``locked``, ``error``
     - out
     - lock and error flags in the reference domain
   * - ``inc_b``, ``inc_a``, ``inc_qb``, ``inc_qa`` (12 bits each)
     - out
     - increments of the four flying-adder paths
   * - ``run``, ``ldclk``, ``pd``
     - out
     - flying-adder enable, target load clock, ring power-down
   * - ``enhanced_on``
     - out
     - high while the word rule and the drift integrator are on, in the output domain

Start-up
--------

With ``calibrate`` high the sequencer checks the ring and measures it before it starts the flying
adder. Every step takes one or more reference cycles.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - Action
   * - ``IDLE``
     - until ``start``
     - ring powered down, ``run`` low
   * - ``WAIT``
     - 8
     - ring released on the first falling edge, left to settle
   * - ``MEASURE``
     - 9
     - eight differences of the ring position R summed in half taps, every sample checked
   * - ``RING_OFF``
     - 4
     - ring powered down after an unclean code, then ``WAIT`` again
   * - ``SAMPLE``
     - 1
     - the position of the sampling edge is taken for the first targets
   * - ``LOAD_TARGETS``, ``LOAD_WORDS``
     - 1 each
     - ``ldclk`` loads the targets, then the words
   * - ``RUN``
     - until a restart
     - ``run`` high, the output domain locks the loop
   * - ``FAILED``
     - until reset
     - ring powered down, ``run`` low, ``error`` high

The sum of eight differences of R in half taps is 16·N, so it reads N with four fraction bits. It
is held in 13 bits with an overflow bit. The measurement fails unless the sum lies between 1600 and
5440 (N from 100 to 340), the lap count moves in every cycle and every sample holds a clean code.
A clean code has at most one change along the interleaved thermometer of full-tap and half-tap
decisions. A ring running with three wavefronts shows two or more changes in nearly every sample,
so it is powered down and started again. The third unclean measurement in a row ends in
``FAILED``. The preset word is N/6, computed as the sum times 2731/2^14 and rounded, unless an
enabled register preset lies within the clamp of the measured N.

The first B target is placed N/2 + CN - 2k·CN after ``run``, which rises two and a half reference
cycles after the sample, as in the start from the pins. The sequencer takes the shortest lead of
k = 1, 0, -1 and -2 that leaves 72 taps from ``run`` to the first B target (the start pulse and
the adder) and 125 taps to B's second target (the second sub-paths' match and tree loops at slow
plus 25%). Whole output periods keep the phase against the reference, so the lock point does not
move. A calibrating start locks 57
reference cycles after reset release when the measured word is exact.

With ``calibrate`` low the sequencer goes from ``IDLE`` to ``RELEASE`` and ``SAMPLE`` at once and
takes the word and N from ``cfg_word`` and ``cfg_n``. This start runs the PI loop without the
drift integrator and the word rule.

With ``calibrate`` low and ``preset_lock`` high the sequencer takes the same steps, but the loop
starts with its lock state loaded. The locked flag is set, the word rule's base is the preset word
and the drift integrator is cleared, so the rule and the drift integrator act from the first update
and ``locked`` follows ``run`` within 10 reference cycles. A ``cfg_word`` outside the clamp of
``cfg_n`` is refused, which sets status bit 3, and the loop then runs the plain start from the
pins. The base follows the control while the integral settles from the preset. This is the start
that the transistor deck uses.

Both starts from the pins need ``cfg_n`` and ``cfg_word`` measured on this ring at the present
supply and temperature, for instance read after a calibrating start: ``cfg_n`` is the N register
rounded to whole taps ((value + 8) / 16) and ``cfg_word`` the CN register. Every restart of these
starts returns to ``SAMPLE`` and reloads the same pins, so they cannot follow a ring that has moved
since the pins were measured. A chip's cold start is the calibrating start.

The TDC word is decoded once and held on the falling edge of ``ref_int`` with lap 0 and the
clean-code flag. The output domain samples the 12-bit position.

Loop
----

The phase error, the PI filter and the sigma-delta are those of the architecture, with Kp = 67/4096
and Ki = 2^-12. The filter adds the proportional term to the integral before dropping its four low
bits. Because the flying adder's target registers run one edge ahead, each word is counted one
output period after it is sent, which puts the latency at 3.16 reference cycles and the bandwidth
for the PI terms alone. After a calibrating start or a preset start two parts are added.

The drift integrator adds the phase error once a reference cycle while the loop is locked, and
feeds 1/128 of Ki times its value into the integral. It holds its value outside lock. With
Kp = 67/4096 the loop with the drift term peaks at 1.34 to 1.37 dB over 2.83 to 3.33 reference
cycles of latency (``letfa/model.py``, z-domain transfer). The earlier gain of 3/256 peaked at
1.65 dB. At 1/128 the drift case of the logic bench is missed at N = 177 and 294. The drift
register saturates at 18 bits.

The word pipeline carries each word as a 4-bit offset from the control's code, or from the base
while the word rule is on. The last two of those codes are kept at the update rate, and a stage
picks its code from the updates since its decision. ``word_after`` is kept whole for the
falling-edge retiming.

The word rule keeps the applied word on a base code and the code above it while the loop is locked.
The residue of the sigma-delta then carries what the rule held back, up to four codes either way.
The base starts at the integral's code when lock is reached. At each update it goes at once to the
control's new code when that code falls below the window, and to the code under it when the code
rises above the window, so the rule never holds the loop's correction back. Inside the window the
base moves one code toward the residue once the residue holds back two codes (above 3 codes or
below -2, where 0 to 1 code is the sigma-delta's own range), and only when the control's code
stays in the moved window.

An earlier rule moved the base one code a reference cycle and only after the residue held back a
code. After a 2% reference step the control leaves the window at about one code a reference cycle,
so the word stood still for several cycles and the residue was clamped. On transistors the period
then changed by only -0.030 tap seven cycles after the step, against -0.152 for the PI loop
(``runs/lock_tt_product_mode.txt``, ``runs/lock_tt_pi_merge.txt``). The bit-true model with the
present rule gives -0.181 tap for both (``runs/model_step_tt.txt``).

Lock and loss of lock
---------------------

.. list-table::
   :header-rows: 1

   * - Event
     - Rule
   * - lock
     - ``locked`` rises at the 32nd sample in a row with |phi| of 2 taps or less
   * - loss of lock
     - ``locked`` falls at the 4th sample in a row with |phi| above 8 taps, and nothing else happens
   * - restart
     - the control on a clamp at any sample, or 512 samples in a row without ``locked``
   * - failure
     - the third restart in a row; the count clears after 512 locked cycles

A restart drops ``run``, sets the sticky lost bit and returns to ``MEASURE`` (``SAMPLE`` for the
start from the pins). The time-out of 512 samples is 1.74 times the longest time out of lock that a
2% step of the ring gives in the bit-true model, 294 samples at N = 340, for steps either way at N
from 100 to 340 (``runs/logic_timeout.txt``). A cold start is out of lock for 57 reference cycles
when the preset is exact, and the start budget allows 125 from the worst start phase.

``locked`` judges the phase error alone, wrapped into one output period, so it does not detect a
frequency error. A step of the ring's delay larger than the 2% studied can slip cycles, after which
the loop waits for the time-out's restart, and a large step can leave the output off frequency
with ``locked`` high.

Registers
---------

Registers are read and written on the reference clock. A write to an unknown address, to a
read-only register, or of an enabled preset outside the clamp is refused. A refused write changes
nothing and sets the refused bit of the status register.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - status
     - read, write one to clear bits 2 and 3
     - status bits below
   * - 1
     - N
     - read
     - [13:0] the last measured sum, 16·N
   * - 2
     - CN
     - read
     - [10:0] the start word in sixteenths of a tap
   * - 3
     - preset
     - read and write
     - [15] enable, [10:0] preset word in sixteenths of a tap
   * - 4
     - error
     - read
     - [2:0] error cause

.. list-table::
   :header-rows: 1

   * - Status bit
     - Meaning
   * - 0
     - locked
   * - 1
     - error
   * - 2
     - lock lost since last cleared (sticky)
   * - 3
     - write or preset refused since last cleared (sticky)
   * - 4
     - run
   * - 5
     - word rule and drift integrator on (``enhanced_on``, synchronised to the reference)
   * - 11:8
     - sequencer state, in the order IDLE, RELEASE, SAMPLE, LOAD_TARGETS, LOAD_WORDS, RUN, WAIT,
       MEASURE, RING_OFF, FAILED from 0
   * - 14:12
     - error cause: 1 ring stopped, 2 N out of range, 3 unclean code three times, 4 three losses of lock

Before a measurement a preset is checked against the clamp of N = 100 at its low end and of N = 340
at its high end. It is checked again against the measured N when it is applied, and it is refused
there if it falls outside. To start from a preset, hold ``start`` low, write the preset and then
raise ``start``. The preset also applies at every restart.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make logic-test``
     - lint with Verilator and Yosys, the start from the pins against the bit-true model in 8 cases
       and 4 more with the drift integrator and word rule on, under Icarus and Verilator, the
       reset tests with the preset start, the d_cosim start sequence with ``enhanced_on``
   * - ``.venv/bin/python benches/logic.py``
     - the closed loop around a behavioural ring, TDC and flying adder in 25 cases under Icarus and
       Verilator, and the reset test of ``letfa_logic`` under Icarus; prints ``failures`` and
       ``reset_unknowns``
   * - ``make logic-revision-equivalence``
     - every RTL file of ``LOGIC_REFERENCE_COMMIT`` against the working tree, in the plain and the
       preset start, with 0.1% ring steps that move the word rule's base
   * - ``benches/logic_study.py``
     - the time-out study and the drift gain's peaking from the bit-true model
   * - ``make logic-equivalence``
     - the start from the pins against the logic of commit 0cbf579 under the loop deck's pins;
       it fails since the first targets moved, so it is not in ``make test``
   * - ``make logic-sta``
     - clock to output of the increments from the synthesised ``letfa_ctrl``

The closed-loop bench (``runs/logic_bench.txt``) checks lock within 200 reference cycles, the phase
and period in lock, the words in lock, the 2% step at N = 177 and 340, a drift of 1% over 10 us at
N = 177 and 294, a first start with three wavefronts, a reset while locked, the register block, and
the refused calibrations: N of 95, 353, 90 (the slow ring with a reference 30% high) and 421 (the
fast ring with a reference 30% low), a ring stuck with three wavefronts, and a ring that does not
run. In every refused case the error flag rises, ``run`` never rises and the ring is powered down.
Note that at tt a reference 30% off still gives N between 100 and 340, so it is taken, and the loop
locks at three times that reference.

The cases ``preset_tt`` (N = 177.305), ``preset_fast`` (N = 294.37) and ``preset_outside`` cover
the preset start: lock within 10 reference cycles that never drops, ``enhanced_on`` high from the
first update, status bit 5, the word on two adjacent codes in every cycle, and the refusal of a
preset below the clamp.

Twelve checks fail, six under each simulator:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``drift`` (N = 177.305)
     - the 16-cycle mean of the phase error reaches 1.023 taps against 1 tap with the drift gain
       at 1/128 of Ki
   * - ``drift_fast`` (N = 294.37)
     - 1.438 taps against 1 tap
   * - ``near_three`` (N = 180.012)
     - three codes in 150 locked cycles
   * - ``near_three_tt`` (N = 180.004)
     - three codes in 150 locked cycles
   * - ``near_three_slow`` (N = 117.005)
     - three codes in 150 locked cycles
   * - ``near_three_fast`` (N = 294.008)
     - three codes in 150 locked cycles

In the near-three cases the control sits within a few hundredths of a code of a whole code, and
its proportional part crosses that code every few cycles, so the window follows it down and the
residue takes it back up. The outer codes come a few times in 150 cycles (3 and 16 of 450 words at
N = 180.012 in the bit-true model), against hundreds with the plain sigma-delta.

Three word rules were tried against the bit-true sweep in the product's mode
(``make model-sweep``, N within 0.02 of 117, 180 and 228 in steps of 0.002, and of 102, 117, 150,
180, 228, 264, 294 and 330 for the broad sweep). The sweep counts the cases whose periods span two
taps anywhere in 1,600 cycles and the cases with a 2-tap spread inside 32 consecutive periods.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cases with 2-tap spread
     - Cases with a 2-tap window of 32
     - Record
   * - base a code a cycle after one code held back
     - 24 of 63
     - (not counted)
     - ``runs/model_sweep_n_enhanced.txt``
   * - 1: base follows the integral, 1/8 code of hysteresis (reverted)
     - 6 of 63
     - (not counted)
     - ``runs/model_sweep_n_enhanced_integral_base.txt``
   * - 2: window follows the control at once, residue at 2 and -1 codes
     - 14 of 63, 39 of 168
     - 3 of 63, 8 of 168
     - ``runs/model_sweep_n_enhanced_follow*.txt``
   * - 3: as 2, residue at 3 and -2 codes (built)
     - 9 of 63, 24 of 168
     - 1 of 63, 1 of 168
     - ``runs/model_sweep_n_enhanced_follow_wide*.txt``

Rule 1 broke the small-signal response and the drift case. Rules with a fractional hysteresis on
the control's code (1/8 to 3/4 code) gave 48 to 64 of 168 in trials that were not recorded. The
word rule stays listed as unmet, because no rule tried keeps the word on two codes at every N.

The earlier word rule was swept over N within 0.02 of 102, 117, 180, 294 and 339
(``runs/logic_word_rule.txt``). It holds one or two codes where N is 0.002 or 0.02 off the
multiple of 3, where the plain sigma-delta uses three at 0.02, and it still uses three codes at
0.005 and 0.01 off. There the TDC's slow sawtooth moves the control across the code for tens of
reference cycles, and a residue deep enough to carry it lets the drift case miss its tap. The drift holds within 1 tap only up to N of about 200, because the error at
the start of a ramp grows with N, and a drift gain that would hold it at N = 340 breaks the peaking
limit.
