"""Time-out and drift gain of the loop logic from the bit-true model"""

import math
import sys

import numpy as np

from letfa import model

LOCK_WINDOW = 2.0
LOCK_SAMPLES = 32
LOSS_WINDOW = 8.0
LOSS_SAMPLES = 4
TIMEOUT = 512


def longest_unlocked(phase):
    """Longest run of samples without the locked flag, with the logic's lock and loss rules.

    The flag starts low, rises at the 32nd sample in a row within 2 taps and falls at the 4th
    sample in a row beyond 8 taps. Returns the run length and the flag at the end.
    """
    phase = np.abs(np.asarray(phase, dtype=float))
    if phase.ndim != 1 or phase.size == 0 or not np.all(np.isfinite(phase)):
        raise ValueError("phase must be a non-empty sequence of finite numbers")
    locked = False
    good = large = run = longest = 0
    for value in phase:
        good = good + 1 if value <= LOCK_WINDOW else 0
        large = large + 1 if value > LOSS_WINDOW else 0
        if not locked and good >= LOCK_SAMPLES:
            locked = True
        elif locked and large >= LOSS_SAMPLES:
            locked = False
        run = 0 if locked else run + 1
        longest = max(longest, run)
    return longest, locked


def peaking_with_drift(drift_gain, latency, kp=model.KP, ki=model.KI, reference=100e6):
    """Closed-loop peaking in dB with a drift integrator of drift_gain times Ki.

    The drift term adds ki * drift_gain * z^2 / (z - 1)^2 to the filter of model.open_loop.
    """
    latency = float(latency)
    if not (0.0 <= latency <= 8.0 and math.isfinite(drift_gain) and drift_gain >= 0.0):
        raise ValueError("latency must lie in 0 to 8 cycles and the drift gain must be >= 0")
    frequency = np.geomspace(1e3, 0.499 * reference, 20000)
    z = np.exp(2j * np.pi * frequency / reference)
    whole = math.floor(latency)
    part = latency - whole
    delay = part * z ** (-whole - 1) + (1 - part) * z ** (-whole)
    accumulate = z / (z - 1)
    gain = 6 * (kp + ki * accumulate + ki * drift_gain * accumulate ** 2) * delay / (z - 1)
    magnitude = 20 * np.log10(np.abs(gain / (1 + gain)))
    return max(0.0, float(magnitude.max()))


def main():
    latencies = (2.83, 3.0, 3.17, 3.33)
    print(f"z-domain peaking with the drift integrator, Kp = {model.KP * 4096:.0f}/4096, "
          f"Ki = 1/4096", flush=True)
    for gain, name in ((0.0, "none"), (1 / 128, "1/128"), (3 / 256, "3/256"), (1 / 64, "1/64")):
        values = [peaking_with_drift(gain, latency) for latency in latencies]
        print(f"drift gain {name} of Ki: peaking " + ", ".join(f"{v:.2f}" for v in values)
              + " dB at latencies " + ", ".join(f"{v}" for v in latencies) + " cycles")
    print(f"peaking_db_drift_3_256 = {max(peaking_with_drift(3 / 256, l) for l in latencies):.3f}")

    worst = 0
    print(f"2% ring step at cycle 300 of 900, N from 100.37 to 340.37; time-out {TIMEOUT} samples",
          flush=True)
    for taps in np.arange(100.0, 340.01, 10.0) + 0.37:
        for step in (0.02, -0.02):
            run = model.simulate(taps, cycles=900, step=step, step_cycle=300, start_position=77.1)
            cycles = run.sample_cycle[:run.phase.size]
            longest, locked = longest_unlocked(run.phase[cycles >= 299])
            if not locked:
                print(f"FAIL N {taps:.2f} step {step:+.2f}: not locked at the end")
                return 1
            worst = max(worst, longest)
            print(f"N {taps:.2f} step {step:+.2f}: {longest} samples out of lock", flush=True)
    print(f"longest_unlocked_samples = {worst}")
    print(f"timeout_margin = {TIMEOUT / worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
