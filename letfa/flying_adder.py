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

# A sub-path's gate flops stay in reset after its own target until a replica of the match has
# settled, about 38 taps after the target tap at tt (the edge at the tree output, then the
# toggle, path clock, replica flop and gates, and the release).
SETTLE_TAPS = 38
STALE_TAPS = 4

# The other path of a pair must not reach its target this soon after the toggle.
TOGGLE_TAPS = 8

# The start pulse runs from lap tap 16 to lap tap 24 after the first lap tap 0 that sees run.
START_BEGIN = 16
START_END = 24

# The adder settles on the third target from the start pulse before the first edge.
ADDER_TAPS = 16

# The second sub-path's gate flops are held until the first sub-path's gate opens, and released
# about one edge latency after the first target: 14.0 / 16.0 / 14.0 taps at tt / slow / fast and
# 15.6 at slow and cold in the walks at word 30.5 (median edge latency plus the arming's -0.04 to +0.26
# ns from the path's first edge), 10.7 on the 88.95 ps ring. 20 taps is the slowest, 16.0, plus
# 25%. A first S1 target whose gate flop clocks sooner after the first target is refused; the
# clamp's smallest word on the 88.95 ps ring, CN 14.6875, needs 22.
ARM_TAPS = 20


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

    @property
    def subpath(self):
        return self.index % 2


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


def start_pulse(run_position):
    """Return the ring positions where the start pulse begins and ends."""
    sync = run_position + (-run_position) % LAP
    return sync + START_BEGIN, sync + START_END


def _next_edge(state, run_position):
    """Return the position of a path's next edge, from the sub-path that holds its target."""
    edges = state["edges"]
    n = len(edges)
    code = state["copies"][n % 2]
    if n == 0:
        clock, edge = _gate_clock(code, run_position - 1)
        return edge

    # the second sub-path is armed by the path's first edge
    if n == 1:
        clock, edge = _gate_clock(code, edges[0])
        if clock < edges[0] + ARM_TAPS:
            raise ValueError(f"target {code:#05x} needs its gate flop {clock - edges[0]} taps after "
                             f"the first edge, before the second sub-path is armed ({ARM_TAPS} taps)")
        return edge

    # skip a flop that still saw the sub-path's old target
    previous = edges[n - 2]
    clock, edge = _gate_clock(code, previous + STALE_TAPS)
    if clock < previous + SETTLE_TAPS:
        raise ValueError(f"target {code:#05x} needs its gate flop {clock - previous} taps after "
                         f"its sub-path's previous edge, inside the {SETTLE_TAPS}-tap settling window")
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
    holds the codes on inc at the first and second ldclk pulse (the first target T0 and the word
    W = T1 - T0). increments[path][n] is the code on inc at the path's clock n after the loads
    (a sequence or a function of n): clock 0 is the start pulse, clock n + 1 the path's edge n.
    The word taken at edge k sets T(k+3) - T(k+2). Sub-path 0 takes the even edges, sub-path 1
    the odd ones. Returns {path: [Edge, ...]}.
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
    _, start_end = start_pulse(run_position)

    # load both sub-paths: the second ldclk pulse, then the start pulse
    edges = {}
    for rise, fall in PAIRS:
        state = {}
        for path in (rise, fall):
            first, word = loads[path]
            second = (first + word) & MASK
            stream = _increment_stream(path, increments)
            start_word = stream(0)
            _check_code(start_word)
            state[path] = dict(target=second, word=start_word, copies=[first, second], edges=[],
                               stream=stream)

        # advance the pair
        order = []
        last_toggle = None
        for k in range(2 * count):
            enabled, other = (rise, fall) if k % 2 == 0 else (fall, rise)
            here = _next_edge(state[enabled], run_position)
            there = _next_edge(state[other], run_position)
            s = state[enabled]
            n = len(s["edges"])
            if n == 0 and here < start_end + ADDER_TAPS:
                raise ValueError(f"path {enabled}'s first target is {here - start_end} taps after "
                                 f"the start pulse ends, the adder needs {ADDER_TAPS}")
            if last_toggle is not None and here < last_toggle + TOGGLE_TAPS:
                raise ValueError(f"path {enabled} reaches its target {here - last_toggle} taps "
                                 "after the toggle that enables it")
            if there <= here:
                raise ValueError(f"path {other} reaches its target at {there}, before path "
                                 f"{enabled} at {here}, while it is disabled")
            index = here - first_position
            if not 0 <= index < tap_times.size:
                raise ValueError(f"position {here} is outside the tap times given")
            order.append(Edge(enabled, n, s["copies"][n % 2], here, float(tap_times[index])))

            # load the target, the firing sub-path's copy and the word
            total = (s["target"] + s["word"]) & MASK
            s["target"] = total
            s["copies"][n % 2] = total
            s["word"] = s["stream"](n + 1)
            _check_code(s["word"])
            s["edges"].append(here)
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


def ring_sequence(rises, start, end=None):
    """Return the rise times of successive ring positions from tap 0's first rise after start.

    rises[k] holds the rise times of tap k. Each position takes the rise of its tap nearest to
    where an even spacing within its lap puts it, so two taps may cross, but every tap must rise
    within 8 taps of that place once in every lap. Without end the sequence ends with the last
    whole lap. With end, the time the run ended, it goes on into the lap that the end cut short,
    up to the first tap that had not risen by then, and a tap due more than 8 taps before the
    end that did not rise is an error.
    """
    if len(rises) != LAP:
        raise ValueError(f"need the rises of {LAP} taps, got {len(rises)}")
    rises = [np.asarray(times, dtype=float) for times in rises]
    laps = rises[0][rises[0] >= start]
    if laps.size < 2:
        raise ValueError("less than one lap of tap rises")
    times = np.empty(LAP * (laps.size - 1))
    for lap, (begin, following) in enumerate(zip(laps[:-1], laps[1:])):
        spacing = (following - begin) / LAP
        for tap in range(LAP):
            due = begin + tap * spacing
            if not rises[tap].size:
                raise ValueError(f"tap {tap} never rose")
            nearest = rises[tap][np.argmin(np.abs(rises[tap] - due))]
            if abs(nearest - due) > 8 * spacing:
                raise ValueError(f"tap {tap} did not rise near {due:.4e} s")
            times[LAP * lap + tap] = nearest

    # last lap, cut short by the end of the run
    if end is not None:
        if end < laps[-1]:
            raise ValueError(f"end {end:.4e} s comes before tap 0's last rise")
        spacing = (laps[-1] - laps[-2]) / LAP
        tail = []
        for tap in range(LAP):
            due = laps[-1] + tap * spacing
            later = rises[tap][(rises[tap] > times[-LAP + tap]) & (rises[tap] <= end)]
            if later.size and abs(later[0] - due) <= 8 * spacing:
                tail.append(later[0])
                continue
            if due + 8 * spacing < end:
                raise ValueError(f"tap {tap} did not rise near {due:.4e} s")
            break
        times = np.concatenate([times, tail])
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


def gate_dips(time, values, edges, level, begin, after, end=np.inf):
    """Return (lowest, when) of each dip of an edge gate output that holds no edge.

    A dip is a stretch where values lie under level. It holds an edge when one of edges lies
    between its start and after seconds past its end; the merged edge rises while the edge
    gate output is low and the toggle ends the pulse. Only dips that start between begin and
    end are judged: the bench sets end after its last checked edge, since the next edge's
    dip can start before the run stops while the edge itself comes after it. lowest is the
    dip's lowest sample and when its time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError(f"time and values must be 1-D of one length, got {time.shape} and {values.shape}")
    low = values < level
    change = np.flatnonzero(np.diff(low.astype(np.int8)))
    starts = list(change[~low[change]] + 1)
    ends = list(change[low[change]] + 1)
    if low[0]:
        starts.insert(0, 0)
    if low[-1]:
        ends.append(time.size)
    dips = []
    for first, last in zip(starts, ends):
        if not begin <= time[first] <= end:
            continue
        stop = time[last - 1] + after
        if np.any((edges >= time[first]) & (edges <= stop)):
            continue
        deepest = first + int(np.argmin(values[first:last]))
        dips.append((float(values[deepest]), float(time[deepest])))
    return dips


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


def read_cells(text, subckt):
    """Return {output net: [input nets]} of the kit cells inside one subcircuit of a netlist."""
    pins = {
        "and2": "A B", "and3": "A B C", "and4": "A B C D", "nand2": "A B", "nor2": "A B",
        "nor4": "A B C D", "xor2": "A B", "xnor2": "A B", "a21o": "A1 A2 B1", "inv": "A",
        "buf": "A", "mux2": "A0 A1 S", "or2": "A B",
    }
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == subckt.lower()
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            if words[0] == "+" and lines:
                lines[-1] += words[1:]
            elif words[0].startswith("x"):
                lines.append(words)
    if not found:
        raise ValueError(f"no subcircuit {subckt}")

    # Combinational kit cells only: a flop or a tree ends the cone, so its output is a source.
    cells = {}
    for words in lines:
        cell = words[-1]
        if not cell.startswith("sky130_fd_sc_hd__"):
            continue
        kind = cell[len("sky130_fd_sc_hd__"):].rsplit("_", 1)[0]
        if kind not in pins:
            continue
        inputs = len(pins[kind].split())
        nets = words[1:-1]
        if len(nets) != inputs + 5:
            raise ValueError(f"{words[0]}: {len(nets)} nets for a {kind} cell")
        cells[nets[-1]] = nets[:inputs]
    return cells


def cone(nodes, cells, stop=()):
    """Return every net that drives the given nets through the cells, the nets themselves included."""
    found, todo = set(), list(nodes)
    while todo:
        node = todo.pop()
        if node in found:
            continue
        found.add(node)
        if node not in stop:
            todo += [n for n in cells.get(node, []) if n not in ("vdd", "vss")]
    return found


def cause(node, time, events, cells, sources, reach):
    """Return the class of the source whose change last reached a crossing of node at time.

    events[net] holds a net's crossings in both directions, cells[net] the nets that drive it,
    sources[net] the class of a source net. Each step back takes the input that crossed last,
    no more than reach earlier. Returns None where no input crossed within reach.
    """
    for _ in range(64):
        if node in sources:
            return sources[node]
        if node not in cells:
            raise ValueError(f"net {node} has no driver and is not a source")
        best, when = None, -np.inf
        for net in cells[node]:
            if net in ("vdd", "vss"):
                continue
            if net not in events:
                raise ValueError(f"no crossings given for net {net}")
            times = np.asarray(events[net])
            earlier = times[(times <= time) & (times > time - reach)]
            if earlier.size and earlier[-1] > when:
                best, when = net, earlier[-1]
        if best is None:
            return None
        node, time = best, when
    raise ValueError(f"no source within 64 steps back from {node}")


def last_change(nodes, begin, end, kind, events, cells, sources, reach):
    """Return the last crossing in (begin, end) on any of nodes whose cause is of class kind."""
    latest = None
    for node in nodes:
        times = np.asarray(events[node])
        for time in times[(times > begin) & (times < end)]:
            if (latest is None or time > latest) and cause(node, time, events, cells, sources,
                                                           reach) == kind:
                latest = time
    return latest


def hold_margins(edges, clocks, releases, settles):
    """Return how long after the match settled the gate hold released, for each edge.

    For each edge the path clock is the first clock after it, the release the first rise of the
    gate clear after it, and settles[n] the settling time of the match after edge n's clock
    (None where nothing in the match changed, which counts from the clock). Negative means the
    hold released first.
    """
    clocks, releases = np.asarray(clocks, dtype=float), np.asarray(releases, dtype=float)
    if len(settles) != len(edges):
        raise ValueError(f"{len(settles)} settling times for {len(edges)} edges")
    margins = []
    for edge, settle in zip(edges, settles):
        clock = clocks[clocks > edge]
        release = releases[releases > edge]
        if not clock.size or not release.size:
            raise ValueError(f"no path clock or hold release after the edge at {edge:.4e} s")
        margins.append(release[0] - (clock[0] if settle is None else settle))
    return np.array(margins)


def gate_delays(output, driver, events, cells, reach):
    """Return the delays from a crossing of driver to the crossing of output that it caused.

    Only crossings of output whose last input crossing within reach is the driver's count.
    """
    if driver not in cells.get(output, []):
        raise ValueError(f"{driver} does not drive {output}")
    delays = []
    for time in np.asarray(events[output]):
        latest, net = -np.inf, None
        for name in cells[output]:
            times = np.asarray(events[name])
            earlier = times[(times <= time) & (times > time - reach)]
            if earlier.size and earlier[-1] > latest:
                latest, net = earlier[-1], name
        if net == driver:
            delays.append(time - latest)
    return np.array(delays)


def lap_slack(clocks, nets, output, before, after, last_gate, events, cells, sources, reach):
    """Return the slack of the lap counter at a flop input for each of the flop's clocks.

    The counter's last change that reached nets in (clock - before, clock + after) settles the
    input. Where it moved the cone but not the output, last_gate (the output gate's delay) is
    added. Negative slack means the input settled after the clock.
    """
    slack = []
    for clock in np.asarray(clocks, dtype=float):
        begin, end = clock - before, clock + after
        settled = last_change(nets, begin, end, "lap", events, cells, sources, reach)
        if settled is None:
            raise ValueError(f"no lap change reached {output} near {clock:.4e} s")
        if last_change([output], begin, end, "lap", events, cells, sources, reach) is None:
            settled += last_gate
        slack.append(clock - settled)
    return np.array(slack)
