"""Bit-true flying adder."""

from dataclasses import dataclass

import numpy as np

PATHS = ("b", "a", "qb", "qa")
PAIRS = (("b", "a"), ("qb", "qa"))
WORD_BITS = 12
FRACTION_BITS = 4
MASK = (1 << WORD_BITS) - 1
SPAN = 256
LAP = 32

# Gate flop j is clocked at position 4j and serves targets 4 to 7 taps later.
GATE_LEAD = 4

# The gate flops stay in reset after the path's own target until a replica of the match has
# settled, about 38 taps after the target tap at tt (the edge at the tree output, then the
# toggle, path clock, replica flop and gates, and the release).
SETTLE_TAPS = 38
STALE_TAPS = 4

# The other path of a pair must not reach its target this soon after the toggle.
TOGGLE_TAPS = 8


@dataclass(frozen=True)
class Edge:
    path: str
    index: int
    target: int
    position: int
    time: float

    @property
    def tap(self):
        return self.position % LAP

    @property
    def lap(self):
        return self.position // LAP


def to_code(taps):
    """Return the 12-bit code of a position or word in taps (4 fraction bits)."""
    code = round(taps * (1 << FRACTION_BITS))
    if abs(code - taps * (1 << FRACTION_BITS)) > 1e-9:
        raise ValueError(f"{taps} is not on the 1/16 tap grid")
    return code & MASK


def target_tap(code):
    """Return the ring position modulo 256 that a target code selects."""
    _check_code(code)
    return (code >> FRACTION_BITS) % SPAN


def _check_code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= MASK:
        raise ValueError(f"code {code!r} is not a 12-bit integer")


def _gate_clock(code, after):
    """Return the first gate-flop clock position after `after` for a target, and the edge position."""
    tap = target_tap(code)
    clock_residue = (4 * (tap // 4) - GATE_LEAD) % SPAN
    clock = after + 1 + (clock_residue - (after + 1)) % SPAN
    return clock, clock + GATE_LEAD + tap % 4


def _next_edge(code, previous, run_position):
    """Return the position of the next edge of a path whose last edge was at `previous`."""
    if previous is None:
        clock, edge = _gate_clock(code, run_position - 1)
        return edge

    # skip a flop that still saw the old target
    clock, edge = _gate_clock(code, previous + STALE_TAPS)
    if clock < previous + SETTLE_TAPS:
        raise ValueError(f"target {code:#05x} needs its gate flop {clock - previous} taps after "
                         f"the previous edge, inside the {SETTLE_TAPS}-tap settling window")
    return edge


def _increment_stream(path, increments):
    stream = increments[path]
    if callable(stream):
        return stream
    values = list(stream)
    for value in values:
        _check_code(value)

    def lookup(n):
        if n >= len(values):
            raise ValueError(f"path {path} has {len(values)} increments, edge {n} needs more")
        return values[n]
    return lookup


def predict_edges(tap_times, first_position, run_position, loads, increments, count):
    """Predict the first `count` edges of every path.

    tap_times[i] is the rise time of ring position first_position + i (tap = position % 32,
    lap = position // 32). Gate flops clocked at run_position or later see run high. loads[path]
    holds the codes on inc at the first and second ldclk pulse, and increments[path][n] the code
    on inc at the path's edge n (a sequence or a function of n). Returns {path: [Edge, ...]}.
    """
    tap_times = np.asarray(tap_times, dtype=float)
    # Neighbouring taps may cross, but each tap must rise later in every lap.
    if (tap_times.ndim != 1 or tap_times.size < 2 or not np.all(np.isfinite(tap_times))
            or tap_times[-1] <= tap_times[0] or np.any(tap_times[LAP:] <= tap_times[:-LAP])):
        raise ValueError("tap_times must be a 1-D array that rises from lap to lap")
    if set(loads) != set(PATHS) or set(increments) != set(PATHS):
        raise ValueError(f"loads and increments need exactly the paths {PATHS}")
    if count < 1:
        raise ValueError("count must be positive")
    for path in PATHS:
        if len(loads[path]) != 2:
            raise ValueError(f"path {path} needs two load codes")
        for code in loads[path]:
            _check_code(code)

    # advance each pair
    edges = {}
    for rise, fall in PAIRS:
        state = {}
        for path in (rise, fall):
            target, word = loads[path]
            state[path] = dict(target=target, word=word, previous=None,
                               stream=_increment_stream(path, increments), n=0)
        order = []
        last_toggle = None
        for k in range(2 * count):
            enabled, other = (rise, fall) if k % 2 == 0 else (fall, rise)
            here = _next_edge(state[enabled]["target"], state[enabled]["previous"], run_position)
            there = _next_edge(state[other]["target"], state[other]["previous"], run_position)
            if last_toggle is not None and here < last_toggle + TOGGLE_TAPS:
                raise ValueError(f"path {enabled} reaches its target {here - last_toggle} taps "
                                 "after the toggle that enables it")
            if there <= here:
                raise ValueError(f"path {other} reaches its target at {there}, before path "
                                 f"{enabled} at {here}, while it is disabled")
            s = state[enabled]
            index = here - first_position
            if not 0 <= index < tap_times.size:
                raise ValueError(f"position {here} is outside the tap times given")
            order.append(Edge(enabled, s["n"], s["target"], here, float(tap_times[index])))

            # load target and word
            increment = s["stream"](s["n"])
            _check_code(increment)
            s["target"] = (s["target"] + s["word"]) & MASK
            s["word"] = increment
            s["previous"] = here
            s["n"] += 1
            last_toggle = here
        edges[rise] = [e for e in order if e.path == rise]
        edges[fall] = [e for e in order if e.path == fall]
    return edges


def ring_times(first_position, count, delta, start=0.0):
    """Return ideal tap rise times for `count` positions from first_position."""
    if delta <= 0 or count < 2:
        raise ValueError("delta must be positive and count at least 2")
    return start + delta * np.arange(count, dtype=float)


def gray(value):
    return value ^ (value >> 1)


def gray_to_binary(value):
    """Return the binary value of a Gray code."""
    if not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"Gray code {value!r} is not a non-negative integer")
    binary = 0
    while value:
        binary ^= value
        value >>= 1
    return binary


def ring_sequence(rises, start):
    """Return the rise times of successive ring positions from tap 0's first rise after start.

    rises[k] holds the rise times of tap k. Each position takes the rise of its tap nearest to
    where an even spacing within its lap puts it, so two taps may cross, but every tap must rise
    within 8 taps of that place once in every lap. The sequence ends with the last whole lap.
    """
    if len(rises) != LAP:
        raise ValueError(f"need the rises of {LAP} taps, got {len(rises)}")
    rises = [np.asarray(times, dtype=float) for times in rises]
    laps = rises[0][rises[0] >= start]
    if laps.size < 2:
        raise ValueError("less than one lap of tap rises")
    times = np.empty(LAP * (laps.size - 1))
    for lap, (begin, end) in enumerate(zip(laps[:-1], laps[1:])):
        spacing = (end - begin) / LAP
        for tap in range(LAP):
            due = begin + tap * spacing
            if not rises[tap].size:
                raise ValueError(f"tap {tap} never rose")
            nearest = rises[tap][np.argmin(np.abs(rises[tap] - due))]
            if abs(nearest - due) > 8 * spacing:
                raise ValueError(f"tap {tap} did not rise near {due:.4e} s")
            times[LAP * lap + tap] = nearest
    for tap in range(LAP):
        if np.any(np.diff(times[tap::LAP]) <= 0):
            raise ValueError(f"tap {tap} took one rise for two laps")
    return times


def gate_margins(edges, gate_rises, tree_rises, tree_falls):
    """Return (after_fall, before_rise) in seconds for the gate opening of each edge.

    The gate opening of an edge is the last gate rise before it. after_fall is how long after
    the tree output fell the gate opened, negative when the gate opened while the tree output
    was still high. before_rise is how long before the tree output next rose.
    """
    gate_rises = np.asarray(gate_rises, dtype=float)
    tree_rises = np.asarray(tree_rises, dtype=float)
    tree_falls = np.asarray(tree_falls, dtype=float)
    after_fall, before_rise = [], []
    for edge in edges:
        opened = gate_rises[gate_rises < edge]
        if not opened.size:
            raise ValueError(f"no gate opening before the edge at {edge:.4e} s")
        gate = opened[-1]
        rose, fell = tree_rises[tree_rises <= gate], tree_falls[tree_falls <= gate]
        low = fell.size and (not rose.size or fell[-1] > rose[-1])
        if low:
            fall = fell[-1]
        else:
            later = tree_falls[tree_falls > gate]
            if not later.size:
                raise ValueError(f"the tree output never fell after the gate opened at {gate:.4e} s")
            fall = later[0]
        rise = tree_rises[tree_rises > max(gate, fall)]
        if not rise.size:
            raise ValueError(f"the tree output never rose after the gate opened at {gate:.4e} s")
        after_fall.append(gate - fall)
        before_rise.append(rise[0] - gate)
    return np.array(after_fall), np.array(before_rise)


def match_times(measured, expected, tolerance):
    """Pair measured edges with expected ones in order.

    Returns (latencies, wrong, unmatched): the latency of every pair, the indices of pairs whose
    latency differs from the median by more than tolerance, and the count of expected edges with
    no measured edge plus measured edges with no expected one.
    """
    measured = np.sort(np.asarray(measured, dtype=float))
    expected = np.asarray(expected, dtype=float)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    pairs = min(measured.size, expected.size)
    latencies = measured[:pairs] - expected[:pairs]
    wrong = []
    if pairs:
        wrong = list(np.flatnonzero(np.abs(latencies - np.median(latencies)) > tolerance))
    return latencies, wrong, abs(measured.size - expected.size)
