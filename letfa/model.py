"""Bit-true loop model"""

import bisect
import math

import numpy as np

# Fixed-point formats. Words and targets count sixteenths of a tap, the TDC counts half taps,
# the integral has 16 fraction bits and the filter output 12.
FRACTION = 16
TARGET_MODULUS = 4096
POSITION_MODULUS = 32768
STEP_MODULUS = 32768
START_DELAY = 3
# run rises this many half reference cycles after the sample
RUN_HALF_CYCLES = 5

# Least lead from run to the first B target, in sixteenths of a tap: the start pulse ends up to
# 55 taps after run and the adder takes 16 more. Each second sub-path's first gate flop clock,
# 7 taps before B's second target, must also come 62 taps after the start pulse (the walks'
# longest match and tree loop at slow, 3.56 ns, plus 25%, at 71 ps a tap).
LEAD_LOW = 72 * 16
SECOND_LEAD_LOW = 125 * 16
KP = 67 * 2.0**-12
KI = 2.0**-12
LOCK_TOLERANCE = 2.0
LOCK_HOLD = 32

# Drift integrator, DRIFT_GAIN / 2**DRIFT_SHIFT of Ki, as rtl/letfa_loop.sv has it
DRIFT_GAIN = 1
DRIFT_SHIFT = 7
DRIFT = DRIFT_GAIN * 2.0**-DRIFT_SHIFT
DRIFT_LIMIT = 2**17

# Lock flag and the word rule, in sixteenths of a tap
LOCK_WINDOW = 32
LOCK_SAMPLES = 32
LOSS_WINDOW = 128
LOSS_SAMPLES = 4
RESIDUE_LOW = -1024
RESIDUE_HIGH = 1279
BASE_UP = 767
BASE_DOWN = -512


def _check_finite(value, name, low=None, high=None):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if low is not None and value < low:
        raise ValueError(f"{name} must be at least {low}, got {value}")
    if high is not None and value > high:
        raise ValueError(f"{name} must be at most {high}, got {value}")
    return value


def quarter(word):
    """Quadrature offset h of a word, both in sixteenths of a tap.

    While 2*CN is whole the offset is round(CN/2) in whole taps, otherwise CN/2 rounded to
    the sixteenth.
    """
    if word % 8 == 0:
        return ((word + 16) >> 5) << 4
    return (word + 1) >> 1


def start_periods(cfg_n, word):
    """Output periods k that the first B target comes before N/2 + CN after run.

    The sequencer takes the shortest lead N/2 + CN - 2k CN, k from 1 down to -2, that leaves
    the start pulse, the adder and the second sub-paths their time, so the quadrature paths'
    first targets stay inside one turn of the target registers. Whole output periods keep the
    phase against the reference.
    """
    base = FRACTION // 2 * cfg_n + word
    for periods in (1, 0, -1):
        lead = base - 2 * periods * word
        if lead >= LEAD_LOW and lead + 2 * word >= SECOND_LEAD_LOW:
            return periods
    return -2


def start_lead(cfg_n, word):
    """Taps from the ring position at run to the first B target: N/2 + CN less k periods."""
    periods = start_periods(cfg_n, word)
    return (START_DELAY - RUN_HALF_CYCLES / 2) * cfg_n + (1 - 2 * periods) * word / FRACTION


def word_bounds(taps_per_reference):
    """Clamp of the applied word, N/7.6 to N/4.5, in sixteenths of a tap.

    Both ends sit about 1% outside 228 to 378 MHz, so the quantized end words still reach the range.
    """
    return (taps_per_reference * 2155) >> 10, (taps_per_reference * 3641) >> 10


def tdc_sample(position):
    """TDC reading of an ideal sample at ring position p: half taps modulo 2048 taps."""
    return int(math.floor(2 * position)) % 4096


def signed(value, modulus):
    value %= modulus
    return value - modulus if value >= modulus // 2 else value


def wrap_phase(raw, word):
    """Fold the phase into [-CN, CN) by at most two output periods, then saturate."""
    period = 2 * word
    if raw >= word:
        raw -= period
        if raw >= word:
            raw -= period
        if raw >= word:
            raw = word - 1
    elif raw < -word:
        raw += period
        if raw < -word:
            raw += period
        if raw < -word:
            raw = -word
    return raw


class Ring:
    """Free-running ring: taps advanced in each reference cycle, linear within the cycle."""

    def __init__(self, taps_per_cycle, start_position):
        taps = np.asarray(taps_per_cycle, dtype=float)
        if taps.ndim != 1 or taps.size < 8:
            raise ValueError("taps_per_cycle needs at least 8 reference cycles")
        if not np.all(np.isfinite(taps)) or np.any(taps <= 64) or np.any(taps >= 1024):
            raise ValueError("taps per reference cycle must lie between 64 and 1024")
        self.taps = taps
        self.rising = _check_finite(start_position, "start_position", 0.0) + np.concatenate(
            ([0.0], np.cumsum(taps)))
        self.falling = self.rising[:-1] + taps / 2

    def cycle_at(self, position):
        """Index k of the reference cycle holding ring position p."""
        return bisect.bisect_right(self.rising, position) - 1

    def reference_high(self, position):
        k = self.cycle_at(position)
        return 0 <= k < self.taps.size and position < self.falling[k]

    def last_falling(self, position):
        return bisect.bisect_right(self.falling, position) - 1


class LoopRun:
    """Sequences of one closed-loop run."""

    def __init__(self):
        self.sample_cycle = []
        self.phase = []
        self.control = []
        self.word = []
        self.edge = []
        self.hold_margin = []
        self.update_edge = []
        self.latency = []
        self.locked = []
        self.rule_on = []
        self.drift = []

    def finish(self):
        for name in ("sample_cycle", "phase", "control", "word", "edge", "hold_margin",
                     "latency", "locked", "rule_on", "drift"):
            setattr(self, name, np.asarray(getattr(self, name)))
        return self


class Loop:
    """The loop logic, one clk_core edge at a time, with the ring, TDC and flying adder around it.

    taps_per_cycle is the ring's advance in taps over each reference cycle (N, with drift or
    steps as wanted). edge_delay is the delay in taps from the selected tap to the clk_core
    edge at the logic's flops. update_edges is the number of clk_core edges from taking the
    sample to updating the filter (2 in the RTL), which sets the latency in steps of one
    output period: 3.17 reference cycles in lock with 2, one third more or less per edge.
    The logic retimes the increments, so every path loads each one a whole output period after
    its first edge following the clk_core edge that decided it. Each path's target register
    runs one edge ahead of the edge it makes, so the word loaded at edge k sets the period
    from edge k + 2 to edge k + 3. tdc maps a ring position to the TDC's reading in half taps
    (default: the ideal TDC).

    enhanced is the product's mode. Once the lock flag is up, the drift integrator runs and the
    word rule keeps the applied word on a base code and the code above it. With enhanced off
    the loop is the plain PI loop. A restart request (a clamp or the time-out) is not modelled.
    """

    def __init__(self, taps_per_cycle, preset, cfg_n, start_position=0.0, edge_delay=3.0,
                 update_edges=2, tdc=None, enhanced=False, drift_gain=DRIFT_GAIN,
                 drift_shift=DRIFT_SHIFT, lock_start=False):
        self.ring = Ring(taps_per_cycle, start_position)
        self.preset = int(preset)
        self.cfg_n = int(cfg_n)
        if not 0 < self.preset < 2048:
            raise ValueError(f"preset word {preset} does not fit 7 integer and 4 fraction bits")
        if not 64 <= self.cfg_n < 512:
            raise ValueError(f"cfg_n {cfg_n} out of range")
        self.edge_delay = _check_finite(edge_delay, "edge_delay", 0.0, 20.0)
        self.update_edges = int(update_edges)
        if not 1 <= self.update_edges <= 4:
            raise ValueError(f"update_edges {update_edges} out of range 1 to 4")
        self.low, self.high = word_bounds(self.cfg_n)
        self.tdc = tdc or tdc_sample
        self.lock_start = bool(lock_start)
        self.enhanced = bool(enhanced) or self.lock_start
        self.drift_gain = int(drift_gain)
        self.drift_shift = int(drift_shift)
        if not 0 <= self.drift_gain < 2**19 or not 0 <= self.drift_shift < 20:
            raise ValueError(f"drift gain {drift_gain} >> {drift_shift} out of range")

    # start sequence in the reference domain
    def start(self):
        sample = self.tdc(self.ring.rising[0])

        # first B target CN after a reference edge, less whole output periods
        periods = start_periods(self.cfg_n, self.preset)
        self.first_position = (8 * sample + FRACTION * START_DELAY * self.cfg_n
                               + (1 - 2 * periods) * self.preset) % POSITION_MODULUS
        target_b = self.first_position % TARGET_MODULUS
        h = quarter(self.preset)
        targets = {"b": target_b, "a": target_b + self.preset, "qb": target_b + h,
                   "qa": target_b + self.preset + h}

        # place the first B edge on the first matching position after run
        run_position = self.ring.falling[RUN_HALF_CYCLES // 2]
        b = target_b + TARGET_MODULUS * math.floor(run_position * FRACTION / TARGET_MODULUS)
        while b // FRACTION - 7 < run_position:
            b += TARGET_MODULUS
        self.target = {name: b + (value - target_b) for name, value in targets.items()}

        # the start pulse after run adds the start word to every target register
        self.ahead = {name: value + 2 * self.preset for name, value in self.target.items()}
        self.word_register = {name: 2 * self.preset for name in targets}

    # state of the output domain before its first edge
    def reset(self):
        self.first = True
        self.ckr = [0, 0, 0]
        self.sample_delay = [0] * self.update_edges
        self.sample = None

        # registers that the first edge leaves at their reset value
        self.drift = 0
        self.base = 0
        self.good_count = 0
        self.large_count = 0
        self.locked = False
        self.rule_on = False

    def load_first(self):
        self.first = False
        self.period_sum = 2 * self.preset
        self.position_previous = (self.first_position - 5 * self.preset) % POSITION_MODULUS
        self.phase = 0
        self.integral = self.preset << 12
        self.control = self.preset << 8
        self.residue = 0
        self.word_now = self.preset
        self.word_next = self.preset
        self.word_after = self.preset
        self.word_later = self.preset
        self.out = {name: 2 * self.preset for name in ("b", "a", "qb", "qa")}
        self.retimed = dict(self.out)

        # the preset start loads the lock state, so the rule and the drift act from the first
        # update
        self.base = self.preset
        self.locked = self.rule_on = self.lock_start
        self.good_count = LOCK_SAMPLES if self.lock_start else 0
        self.large_count = 0

    def filter(self):
        """Phase error, PI filter and clamp for the sample taken two edges ago.

        The drift term adds the drift register as it stood before this update, so it reaches
        the integral one sample after the phase that moved it.
        """
        sample, sample_sum, wrap_word = self.sample
        position = 8 * sample
        step = signed(position - self.position_previous - sample_sum, STEP_MODULUS)
        phase = wrap_phase(self.phase + step, wrap_word)
        drift_term = (self.drift * self.drift_gain) >> self.drift_shift if self.enhanced else 0
        integral = min(max(self.integral + phase + drift_term, self.low << 12), self.high << 12)
        proportional = round(KP * 2**12) * phase
        control = min(max((integral + proportional) >> 4, self.low << 8), self.high << 8)
        return position, phase, integral, control

    def lock_and_rule(self, phase):
        """Lock flag, drift integrator, rule flag and base code after an update.

        Every decision takes the registers as they stood before the update, as the RTL's
        nonblocking assignments do: the drift runs from the sample after the flag rises, and
        the rule one sample later.
        """
        size = abs(phase)
        locked = self.locked
        if not self.locked and size <= LOCK_WINDOW and self.good_count == LOCK_SAMPLES - 1:
            locked = True
        if self.locked and size > LOSS_WINDOW and self.large_count == LOSS_SAMPLES - 1:
            locked = False
        if size <= LOCK_WINDOW:
            self.good_count = min(self.good_count + 1, LOCK_SAMPLES)
        else:
            self.good_count = 0
        if size > LOSS_WINDOW:
            self.large_count = min(self.large_count + 1, LOSS_SAMPLES)
        else:
            self.large_count = 0

        # saturating drift integrator, in lock only
        if self.locked and self.enhanced:
            self.drift = min(max(self.drift + phase, -DRIFT_LIMIT), DRIFT_LIMIT - 1)

        # Base from the integral until the rule is on. Then a code toward the residue while the
        # control's new code stays in the window (base and the code above), and at once to that
        # code where it leaves the window.
        if not self.rule_on:
            self.base = (self.integral >> 12) & 0x7FF
        else:
            code = self.control >> 8
            stepped = self.base + (self.residue > BASE_UP) - (self.residue < BASE_DOWN)
            kept = stepped if stepped <= code <= stepped + 1 else self.base
            self.base = min(max(kept, code - 1), code) & 0x7FF
        self.rule_on = self.enhanced and self.locked
        self.locked = locked

    def edge(self, position, run):
        """One clk_core rising edge at ring position p."""
        ref_level = 1 if self.ring.reference_high(position) else 0
        sample_now = self.ckr[1] and not self.ckr[2]
        update = self.sample_delay[-1]
        self.ckr = [ref_level, self.ckr[0], self.ckr[1]]
        self.sample_delay = [1 if (sample_now and not self.first) else 0] + self.sample_delay[:-1]

        if self.first:
            self.load_first()
            return
        control, rule_on, base = self.control, self.rule_on, self.base

        # update phase, filter and lock from the previous sample
        if update:
            sampled, phase, integral, self.control = self.filter()
            self.lock_and_rule(phase)
            self.position_previous, self.phase, self.integral = sampled, phase, integral
            run.update_edge.append(len(run.edge) - 1)
            run.phase.append(self.phase / FRACTION)
            run.control.append(self.control / 4096)
            run.locked.append(self.locked)
            run.rule_on.append(self.rule_on)
            run.drift.append(self.drift)

        # count the periods the flying adder applies
        if sample_now:
            k = self.ring.last_falling(position)
            run.hold_margin.append(position - self.ring.falling[k])
            run.sample_cycle.append(k)
            self.sample = (self.tdc(self.ring.rising[k]), self.period_sum, self.word_now)
            self.period_sum = 2 * self.word_now
        else:
            self.period_sum += 2 * self.word_now
        self.period_sum %= POSITION_MODULUS

        # Decide the word two periods ahead. With the rule on the word stays on the base code
        # and the one above, and the clamped residue carries what the rule held back.
        total = control + self.residue
        word_new = total >> 8
        if rule_on:
            word_new = min(max(word_new, base), base + 1)
        self.residue = min(max(total - (word_new << 8), RESIDUE_LOW), RESIDUE_HIGH)
        word_new &= 0x7FF
        h_new, h_next = quarter(word_new), quarter(self.word_later)
        self.retimed = self.out
        self.out = {
            "b": (2 * word_new) % TARGET_MODULUS,
            "a": (self.word_later + word_new) % TARGET_MODULUS,
            "qb": (2 * self.word_later + h_new - h_next) % TARGET_MODULUS,
            "qa": (self.word_later + word_new + h_new - h_next) % TARGET_MODULUS,
        }
        self.word_now, self.word_next = self.word_next, self.word_after
        self.word_after, self.word_later = self.word_later, word_new

    def run(self, periods):
        """Simulate the given number of output periods after run rises."""
        self.start()
        self.reset()
        run = LoopRun()
        end = self.ring.rising[-1]
        for m in range(int(periods)):
            b = self.target["b"]
            position = b // FRACTION + self.edge_delay
            if position >= end:
                break

            # Flying adder path B, word register before the logic's edge. B's retimed word was
            # decided two edges ago.
            run.edge.append(b)
            run.word.append((self.ahead["b"] - b) // 2)
            self.advance("b")
            self.word_register["b"] = 2 * self.preset if self.first else self.retimed["b"]

            self.edge(position, run)

            # paths A, QB and QA fire later in the same period, on words decided one edge ago
            for name in ("a", "qb", "qa"):
                self.advance(name)
                self.word_register[name] = self.retimed[name]
            self.check_offsets()

        # the first word from a new control value starts five periods after the update
        for k, u in zip(run.sample_cycle, run.update_edge):
            if u + 5 < len(run.edge):
                start = run.edge[u + 5] // FRACTION
                run.latency.append((start - self.ring.rising[k]) / self.ring.taps[k])
        return run.finish()

    def advance(self, name):
        self.target[name] = self.ahead[name]
        self.ahead[name] += self.word_register[name]

    def check_offsets(self):
        """Every path must keep its offset from path B's next two targets exactly."""
        words = ((self.ahead["b"] - self.target["b"]) // 2, self.word_register["b"] // 2)
        for targets, word in zip((self.target, self.ahead), words):
            h = quarter(word)
            expected = {"a": word, "qb": h, "qa": word + h}
            for name, offset in expected.items():
                if targets[name] - targets["b"] != offset:
                    raise AssertionError(f"path {name} is {targets[name] - targets['b']} "
                                         f"sixteenths after B, expected {offset}")


def ring_cycles(taps, cycles, drift=0.0, step=0.0, step_cycle=None):
    """Taps per reference cycle: N, a linear drift in taps per cycle, and an optional step."""
    taps = _check_finite(taps, "taps", 64.0, 1024.0)
    drift = _check_finite(drift, "drift")
    step = _check_finite(step, "step")
    cycles = int(cycles)
    if cycles < 8:
        raise ValueError("need at least 8 reference cycles")
    values = taps + drift * np.arange(cycles)
    if step_cycle is not None:
        values[int(step_cycle):] *= 1.0 + step
    return values


def simulate(taps, cycles=200, preset=None, cfg_n=None, start_position=0.0, drift=0.0,
             step=0.0, step_cycle=None, edge_delay=3.0, update_edges=2, tdc=None,
             enhanced=False, lock_start=False):
    """Run the closed loop for a ring of N taps per reference cycle; returns a LoopRun.

    enhanced runs the product's mode, with the drift integrator and the word rule; lock_start
    is the preset start that the transistor deck uses, which runs them from the lock state."""
    per_cycle = ring_cycles(taps, cycles + 2, drift, step, step_cycle)
    if cfg_n is None:
        cfg_n = int(round(taps))
    if preset is None:
        preset = int(round(FRACTION * taps / 6))
    loop = Loop(per_cycle, preset, cfg_n, start_position, edge_delay, update_edges, tdc,
                enhanced, lock_start=lock_start)
    return loop.run(4 * cycles)


def lock_cycle(run, tolerance=LOCK_TOLERANCE, hold=LOCK_HOLD):
    """Reference cycle, counted from the start sample, that opens the first run of hold samples
    with |phase| <= tolerance taps; None when the loop never locks."""
    phase = np.abs(np.asarray(run.phase))
    count = 0
    for i, value in enumerate(phase):
        count = count + 1 if value <= tolerance else 0
        if count == hold:
            return int(run.sample_cycle[i - hold + 1])
    return None


def latency_cycles(run):
    """Latency from each sampling edge to the first period on its new word, in reference cycles."""
    return np.asarray(run.latency)


# z-domain loop transfer
def open_loop(z, kp=KP, ki=KI, latency=2.5, drift=0.0):
    """Open-loop gain per reference cycle with the latency in reference cycles.

    drift is the drift integrator's gain as a fraction of Ki (DRIFT in the product's mode, 0
    for the PI loop). At update k the RTL takes the drift register as it stood before, then
    adds the phase to it:

        D_k = D_k-1 + phi_k
        I_k = I_k-1 + phi_k + drift * D_k-1
        C_k = Kp * phi_k + Ki * I_k

    so C(z) / phi(z) = Kp + Ki * z / (z - 1) + Ki * drift * z / (z - 1)^2. The word reaches
    the ring's count after the latency and sums into the phase, which gives 6 * delay / (z - 1)
    with three output periods of two words each in a reference cycle.
    """
    latency = _check_finite(latency, "latency", 0.0, 8.0)
    drift = _check_finite(drift, "drift", 0.0)
    whole = math.floor(latency)
    part = latency - whole
    delay = part * z ** (-whole - 1) + (1 - part) * z ** (-whole)
    integrator = z / (z - 1)
    controller = kp + ki * integrator + ki * drift * integrator / (z - 1)
    return 6 * controller * delay / (z - 1)


def closed_loop(frequency, kp=KP, ki=KI, latency=2.5, reference=100e6, drift=0.0):
    """Closed-loop transfer from reference phase to output phase at the given frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(frequency >= reference / 2):
        raise ValueError("frequencies must lie between 0 and half the reference")
    z = np.exp(2j * np.pi * frequency / reference)
    gain = open_loop(z, kp, ki, latency, drift)
    return gain / (1 + gain)


def bandwidth_and_peaking(kp=KP, ki=KI, latency=2.5, reference=100e6, drift=0.0):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
    frequency = np.geomspace(1e3, 0.499 * reference, 20000)
    magnitude = 20 * np.log10(np.abs(closed_loop(frequency, kp, ki, latency, reference, drift)))
    peaking = max(0.0, float(magnitude.max()))
    above = np.nonzero(magnitude < -3.0)[0]
    if above.size == 0:
        raise ValueError("closed loop never falls 3 dB below its low-frequency gain")
    i = above[0]
    f0, f1 = frequency[i - 1], frequency[i]
    m0, m1 = magnitude[i - 1], magnitude[i]
    bandwidth = f0 * (f1 / f0) ** ((-3.0 - m0) / (m1 - m0))
    return float(bandwidth), peaking


def main():
    """Print the model's figures at typical, N = 182."""
    taps = 182.0
    print("model run at tt, N 182, 400 reference cycles")
    run = simulate(taps, cycles=400, start_position=1000.3)
    latency = latency_cycles(run)[-100:]
    bandwidth, peaking = bandwidth_and_peaking(latency=float(latency.mean()))
    print(f"lock_cycle = {lock_cycle(run)}")
    print(f"start_phase_taps = {run.phase[0]:.4f}")
    print(f"mean_word_taps = {run.word[-600:].mean() / FRACTION:.5f}")
    print(f"latency_cycles = {latency.mean():.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    bandwidth, peaking = bandwidth_and_peaking(latency=float(latency.mean()), drift=DRIFT)
    print(f"product's mode, drift integrator at {DRIFT_GAIN}/{2**DRIFT_SHIFT} of Ki")
    print(f"bandwidth_mhz_enhanced = {bandwidth / 1e6:.3f}")
    print(f"peaking_db_enhanced = {peaking:.3f}")
    for value in (2.0, 2.67):
        bandwidth, peaking = bandwidth_and_peaking(latency=value)
        print(f"bandwidth_mhz_latency_{value:.2f} = {bandwidth / 1e6:.3f}")
        print(f"peaking_db_latency_{value:.2f} = {peaking:.3f}")

    print("model run with a 2 percent ring step at cycle 200")
    run = simulate(taps, cycles=600, step=0.02, step_cycle=200, start_position=77.1)
    cycles = run.sample_cycle[:run.phase.size]
    after = run.phase[cycles > 200]
    settled = np.nonzero(np.abs(after) > LOCK_TOLERANCE)[0]
    print(f"step_peak_phase_taps = {after.max():.4f}")
    print(f"step_settle_cycles = {int(cycles[cycles > 200][settled[-1]]) - 200 + 1}")


if __name__ == "__main__":
    main()
