"""Noise budget of the loop"""

import math

import numpy as np

from letfa import model, tdc

RING_NODES = 32
HALF_TAPS = 64


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite and not empty")
    return values


# impulse sensitivity from charge kicks
def kick_sensitivity(events, kick_times, charges, period_guess, settle=0.6):
    """Timing shift per charge of each kick, and the kick's phase in the cycle.

    events holds arrays of crossing times, one per kind of crossing (such as the kicked node's
    rises, its falls and the rises of its partner); the first kind sets the phase. kick_times are
    the centres of the kicks and charges their signed charges. Each crossing is modelled as n*T
    plus an offset of its kind plus an offset of its window between kicks, and the period, the
    kinds' offsets and the windows' offsets are fitted together. Crossings within settle periods
    after a kick are left out while its disturbance dies. The phase is the kick time after the
    last crossing of the first kind before it, as a fraction of T. Returns (phases, seconds per
    coulomb, period).
    """
    if isinstance(events, np.ndarray) and events.ndim == 1:
        events = [events]
    events = [_finite(times, "crossings") for times in events]
    kick_times = _finite(kick_times, "kick_times")
    charges = np.broadcast_to(_finite(charges, "charges"), kick_times.shape)
    if np.any(charges == 0):
        raise ValueError("every kick needs a charge")
    if any(np.any(np.diff(times) <= 0) for times in events) or np.any(np.diff(kick_times) <= 0):
        raise ValueError("crossings and kicks must be in time order")
    period_guess = float(period_guess)

    # number the crossings of each kind and assign each to its window
    rows, kinds, numbers, windows = [], [], [], []
    for kind, times in enumerate(events):
        index = np.round((times - times[0]) / period_guess).astype(int)
        if np.any(np.diff(index) != 1):
            raise ValueError("the crossings skip or repeat a period")
        window = np.searchsorted(kick_times, times, side="right")
        since = times - np.concatenate(([-np.inf], kick_times))[window]
        keep = since > settle * period_guess
        rows.append(times[keep])
        kinds.append(np.full(keep.sum(), kind))
        numbers.append(index[keep])
        windows.append(window[keep])
    rows, kinds = np.concatenate(rows), np.concatenate(kinds)
    numbers, windows = np.concatenate(numbers), np.concatenate(windows)
    counts = np.bincount(windows, minlength=kick_times.size + 1)
    if np.any(counts < 1) or counts[0] < 2:
        raise ValueError("every window between kicks needs a settled crossing, the first two")

    # least squares on the period, the kinds' offsets and the windows' offsets
    columns = np.zeros((rows.size, len(events) + kick_times.size + 1))
    columns[:, 0] = numbers
    for kind in range(1, len(events)):
        columns[kinds == kind, kind] = 1.0
    columns[np.arange(rows.size), len(events) + windows] = 1.0
    solution = np.linalg.lstsq(columns, rows, rcond=None)[0]
    period = solution[0]
    shifts = np.diff(solution[len(events):])

    reference = events[0]
    before = np.searchsorted(reference, kick_times) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first crossing")
    phases = ((kick_times - reference[before]) / period) % 1.0
    return phases, shifts / charges, float(period)


def periodic_interpolate(phases, values, at):
    """Linear interpolation over one cycle, phases in [0, 1)."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    extended = np.concatenate((phases[-1:] - 1.0, phases, phases[:1] + 1.0))
    extended_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, extended, extended_values)


def bias_points(time, signals, rise, period, phases):
    """Voltages of each signal at the given phases of the cycle that starts at one rise."""
    at = rise + period * (np.asarray(phases, dtype=float) % 1.0)
    if at.max() > time[-1]:
        raise ValueError("the cycle for the bias points runs past the table")
    return {name: np.interp(at, time, values) for name, values in signals.items()}


def cycle_weights(phases):
    """Share of the cycle that each phase stands for: half the gaps to its neighbours."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate((ordered, ordered[:1] + 1.0)))
    shares = (gaps + np.roll(gaps, 1)) / 2
    weights = np.empty_like(shares)
    weights[order] = shares
    return weights


def read_noise(path):
    """Frequencies and spectral density (A^2/Hz) of one wrdata file of onoise_spectrum."""
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    for line in lines:
        fields = line.split()
        if not fields or not _is_number(fields[0]):
            continue
        if len(fields) < 2 or not _is_number(fields[1]):
            raise ValueError(f"{path}: garbled line {line.strip()!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} rows of noise")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise and values be finite")
    return data[:, 0], data[:, 1] ** 2


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def ring_time_psd(frequency, sensitivity, current_psd, white_frequency, nodes=RING_NODES,
                  weights=None):
    """One-sided spectral density (s^2/Hz) of the free-running ring's time error.

    sensitivity[j] is the timing shift per charge (s/C) and current_psd[j] the noise current
    density (A^2/Hz, on the frequency grid) at bias point j of one node's cycle, and weights[j]
    the share of the cycle that the point stands for (default: even). Slow noise is weighted by
    the cycle mean of h*sqrt(S) and white noise near the harmonics by the mean of h^2*S, taken
    at white_frequency. Every node of the ring sees the same cycle shifted, so the nodes add
    up, with no correlation between them.
    """
    frequency = _finite(frequency, "frequency")
    sensitivity = _finite(sensitivity, "sensitivity")
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.shape != (sensitivity.size, frequency.size):
        raise ValueError("current_psd needs a row for each bias point over the frequency grid")
    if np.any(current_psd < 0) or not np.all(np.isfinite(current_psd)):
        raise ValueError("noise densities must be finite and not negative")
    if weights is None:
        weights = np.ones(sensitivity.size)
    weights = _finite(weights, "weights")
    if weights.shape != sensitivity.shape or np.any(weights < 0) or weights.sum() <= 0:
        raise ValueError("weights must be one a bias point, not negative")
    weights = weights / weights.sum()
    root = np.sqrt(current_psd)
    slow = (weights @ (sensitivity[:, None] * root)) ** 2
    white_root = np.array([np.exp(np.interp(math.log(white_frequency), np.log(frequency),
                                            np.log(row + 1e-300))) for row in current_psd]) ** 0.5
    white = weights @ (sensitivity**2 * white_root**2) - (weights @ (sensitivity * white_root)) ** 2
    return nodes * (slow + white) / (2 * np.pi * frequency) ** 2


def band_rms(frequency, psd, low, high, points=2000):
    """rms of a one-sided density between low and high, log-log interpolated."""
    frequency = _finite(frequency, "frequency")
    psd = _finite(psd, "psd")
    if low <= 0 or high <= low or low < frequency[0] * 0.999 or high > frequency[-1] * 1.001:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the grid")
    if np.any(psd < 0):
        raise ValueError("density must not be negative")
    grid = np.geomspace(low, high, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd + 1e-300)))
    return float(math.sqrt(np.trapezoid(values, grid)))


def periodogram(samples, rate, segments=4):
    """One-sided density of a sampled sequence, Hann window, averaged over halves-overlapped
    segments. Returns (frequency, density); the mean is removed from each segment."""
    samples = _finite(samples, "samples")
    length = samples.size // max(1, (segments + 1) // 2)
    if segments < 1 or length < 16:
        raise ValueError("too few samples for the segments asked")
    step = max(1, length // 2)
    window = np.hanning(length)
    scale = rate * np.sum(window**2)
    total, used = 0.0, 0
    for start in range(0, samples.size - length + 1, step):
        piece = samples[start:start + length]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        total = total + np.abs(spectrum) ** 2 / scale
        used += 1
    density = 2 * total / used
    density[0] /= 2
    if length % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(length, 1 / rate), density


def periodogram_rms(frequency, density, low, high):
    """rms of a periodogram's bins from low up to and including high, never the mean's bin."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("periodogram needs matching frequency and density arrays")
    step = frequency[1] - frequency[0]
    chosen = (frequency > 0) & (frequency >= low - step / 2) & (frequency <= high + step / 2)
    if not np.any(chosen):
        raise ValueError(f"no bin between {low:g} and {high:g} Hz")
    return float(math.sqrt(np.sum(density[chosen]) * step))


def loop_high_pass(frequency, latency, reference=100e6, drift=0.0):
    """|1 - H|^2 of the loop, which the ring's own noise sees."""
    return np.abs(1 - model.closed_loop(frequency, latency=latency, reference=reference,
                                        drift=drift)) ** 2


# TDC with measured boundaries
class MeasuredTdc:
    """TDC reading with each half-tap boundary moved by its measured offset.

    offsets[m] (taps) moves the boundary where the reading steps from m-1 to m half taps, at
    ring phase m/2 in the ideal TDC. The reading counts the boundaries at or below the
    position, so a wide offset widens one code and narrows its neighbour.
    """

    def __init__(self, offsets):
        offsets = _finite(offsets, "offsets")
        if offsets.shape != (HALF_TAPS,) or np.any(np.abs(offsets) >= 8):
            raise ValueError("need 64 boundary offsets, each within 8 taps")
        self.boundaries = np.arange(HALF_TAPS) / 2 + offsets - offsets.mean()

    def __call__(self, position):
        lap = math.floor(position / 32)
        phase = position - 32 * lap
        crossed = sum(int(np.count_nonzero(self.boundaries + 32 * shift <= phase))
                      for shift in (-1, 0, 1))
        return (HALF_TAPS * lap + crossed - HALF_TAPS - 1) % 4096


def boundary_offsets(flop_offsets):
    """64 half-tap boundary offsets from the (rise, fall) offsets of the 32 flops."""
    flop_offsets = np.asarray(flop_offsets, dtype=float)
    if flop_offsets.shape != (tdc.CODE_BITS, 2) or not np.all(np.isfinite(flop_offsets)):
        raise ValueError("need a rise and a fall offset for each of 32 flops")
    result = np.zeros(HALF_TAPS)
    for flop in range(tdc.CODE_BITS):
        for side, ideal in enumerate(tdc.ideal_boundaries(flop)):
            result[int(round(2 * ideal)) % HALF_TAPS] = flop_offsets[flop, side]
    return result


# loop runs that keep what the budget needs
class RecordingLoop(model.Loop):
    """The bit-true loop, keeping the control value behind every word it decides."""

    def edge(self, position, run):
        first = self.first
        control = getattr(self, "control", None)
        super().edge(position, run)
        if not first:
            self.decided.append((self.word_later, control))

    def run(self, periods):
        self.decided = []
        return super().run(periods)


def sigma_delta_error(words, decided):
    """Error in taps that the sigma-delta adds to each B edge, from the words applied and the
    (word, control) pairs decided. The words reach path B a fixed number of edges after they
    are decided, which is found by matching the two sequences."""
    words = np.asarray(words, dtype=int)
    chosen = np.array([word for word, _ in decided], dtype=int)
    control = np.array([value for _, value in decided], dtype=float) / 256
    for lag in range(0, 8):
        count = min(words.size - lag, chosen.size)
        if count > 64 and np.array_equal(words[lag:lag + count], chosen[:count]):
            break
    else:
        raise ValueError("the applied words match no lag of the decided ones")
    error = np.zeros(words.size)
    step = np.zeros(words.size)
    step[lag:lag + count] = 2 * (chosen[:count] - control[:count]) / model.FRACTION
    error[1:] = np.cumsum(step)[:-1]
    return error, lag


def tdc_wander(taps, delta, cycles=6000, settle=400, tdc_reading=None, edge_delay=3.0,
               start_position=17.3, reference=100e6, enhanced=False):
    """Jitter of the locked loop's B edges from TDC quantization, and the deterministic part.

    Runs the bit-true loop on a noiseless ring of taps per reference cycle. The edge targets less
    the sigma-delta's own error give the wander that the TDC's quantization leaves, sampled once
    a reference cycle (density, in s^2/Hz). The physical edges sit on whole taps, and what they
    add to the wander (the fraction pattern and the sigma-delta) is the deterministic part
    (dj_rms_s, dj_pp_s). periods_taps are the periods between the physical edges. enhanced
    runs the product's mode.
    """
    per_cycle = model.ring_cycles(taps, cycles + 2)
    preset = int(round(model.FRACTION * taps / 6))
    loop = RecordingLoop(per_cycle, preset, int(round(taps)), start_position, edge_delay,
                         tdc=tdc_reading, enhanced=enhanced)
    run = loop.run(4 * cycles)
    targets = run.edge / model.FRACTION
    physical = np.floor(targets)
    sigma_delta, _ = sigma_delta_error(run.word, loop.decided)
    first = int(np.searchsorted(targets, loop.ring.rising[settle]))
    if targets.size - first < 3 * 512:
        raise ValueError("too few locked edges for the spectrum")

    # B edge error against a grid of three edges a reference cycle, one sample a cycle
    clean = targets - sigma_delta - np.arange(targets.size) * taps / 3
    sampled = clean[first::3]
    sampled = sampled - np.polyval(np.polyfit(np.arange(sampled.size), sampled, 1),
                                   np.arange(sampled.size))
    frequency, density = periodogram(sampled * delta, reference, segments=1)
    deterministic = (physical - targets + sigma_delta)[first:]
    return {
        "frequency": frequency,
        "density": density,
        "dj_rms_s": float(np.std(deterministic) * delta),
        "dj_pp_s": float(np.ptp(deterministic) * delta),
        "periods_taps": np.diff(physical[first:]),
    }


def lock_time_cycles(taps, start_positions, tdc_reading=None, edge_delay=3.0, cycles=200,
                     ring_start=8, measure=8, enhanced=False):
    """Reference cycles from power-down release to the locked flag, for each start phase.

    The sequencer waits ring_start cycles, sums measure differences of R from measure + 1
    samples, presets the word to N/6 and cfg_n to N from that sum, and hands over to the
    bit-true loop, whose own start and lock flag follow. A run that never locks gives None.
    enhanced runs the product's mode, whose drift integrator and word rule start with the flag.
    """
    reading = tdc_reading or model.tdc_sample
    results = []
    for start_position in start_positions:
        # measure N over the sequencer's samples
        positions = start_position + taps * np.arange(measure + 1)
        samples = [reading(p) for p in positions]
        total = sum(model.signed(b - a, 4096) for a, b in zip(samples, samples[1:]))
        preset = int(round(total / 6))
        cfg_n = int(round(total / 16))

        # hand over on the next cycle
        begin = positions[-1] + taps
        loop = model.Loop(model.ring_cycles(taps, cycles + 2), preset, cfg_n, begin, edge_delay,
                          tdc=tdc_reading, enhanced=enhanced)
        run = loop.run(4 * cycles)
        opening = model.lock_cycle(run)
        if opening is None:
            results.append(None)
            continue
        # the flag rises with the update of the last sample, three cycles after it is taken
        flagged = int(np.searchsorted(run.sample_cycle, opening)) + model.LOCK_HOLD - 1
        results.append(ring_start + measure + 1 + int(run.sample_cycle[flagged]) + 3)
    return results


def period_histogram(periods, spread=2.0):
    """Counts of each period in whole taps, and whether they span spread taps or more."""
    periods = _finite(periods, "periods")
    if np.any(np.abs(periods - np.round(periods)) > 1e-9):
        raise ValueError("physical periods must be whole taps")
    values, counts = np.unique(np.round(periods).astype(int), return_counts=True)
    return dict(zip(values.tolist(), counts.tolist())), bool(np.ptp(periods) >= spread)


def wide_windows(periods, window=32, spread=2.0):
    """Number of runs of window consecutive periods that span spread taps or more."""
    periods = _finite(periods, "periods")
    if periods.size < window:
        raise ValueError(f"need at least {window} periods, got {periods.size}")
    runs = np.lib.stride_tricks.sliding_window_view(periods, window)
    return int(np.count_nonzero(np.ptp(runs, axis=1) >= spread))
