"""Ring and clock measurements."""

import numpy as np


def _edges(times, name, minimum):
    """Return times as a finite, strictly increasing 1-D array of at least minimum edges."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array of edge times, got shape {times.shape}")
    if times.size < minimum:
        raise ValueError(f"{name}: {times.size} edges, need at least {minimum}")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: NaN or infinite edge time")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: edge times not strictly increasing")
    return times


def _positive(value, name):
    """Return value as a float after checking that it is finite and positive."""
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def tap_spacing(tap_rise_times):
    """Return the mean tap spacing Delta and each tap's mean position error in taps."""
    taps = [_edges(times, f"tap {k}", 1) for k, times in enumerate(tap_rise_times)]
    count = len(taps)
    if count < 2:
        raise ValueError(f"{count} taps, need at least 2")
    starts = _edges(taps[0], "tap 0", 2)

    # average whole laps of tap 0
    laps = starts.size - 1
    delta = (starts[-1] - starts[0]) / (count * laps)

    # place each tap in each lap
    errors = np.zeros((laps, count))
    for lap in range(laps):
        period = starts[lap + 1] - starts[lap]
        for k in range(1, count):
            expected = starts[lap] + k * period / count
            nearest = taps[k][np.argmin(np.abs(taps[k] - expected))]

            # Refuse an edge more than a quarter lap off, because it belongs to no lap of this ring.
            if abs(nearest - expected) > period / 4:
                raise ValueError(f"tap {k} has no rising edge in lap {lap} near {expected:.4g} s")
            errors[lap, k] = (nearest - starts[lap]) / delta - k
    return delta, errors.mean(axis=0)


def periods(edge_times):
    """Return the periods between successive edges."""
    return np.diff(_edges(edge_times, "edges", 2))


def period_jitter_pp_taps(edge_times, delta):
    """Return the peak-to-peak period deviation (max minus min period) in taps of delta."""
    delta = _positive(delta, "delta")
    period = periods(_edges(edge_times, "edges", 3))
    return (period.max() - period.min()) / delta


def duty_cycle(rise_times, fall_times):
    """Return the mean duty cycle in percent, total high time over total time of whole cycles."""
    rises = _edges(rise_times, "rises", 2)
    falls = _edges(fall_times, "falls", 1)

    # pair each whole cycle with its fall
    index = np.searchsorted(falls, rises[:-1], side="right")
    if index[-1] >= falls.size:
        raise ValueError("no fall after the last whole cycle's rise")
    high = falls[index] - rises[:-1]
    if np.any(falls[index] >= rises[1:]) or np.any(np.diff(index) != 1):
        raise ValueError("rises and falls do not alternate")
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def quadrature_phases_degrees(clk_rises, clkq_rises):
    """Return the delay of each clkq rise after the preceding clk rise, in degrees of that clk period."""
    clk = _edges(clk_rises, "clk rises", 2)
    clkq = _edges(clkq_rises, "clkq rises", 1)

    # keep clkq rises inside whole clk periods
    cycle = np.searchsorted(clk, clkq, side="right") - 1
    inside = (cycle >= 0) & (cycle < clk.size - 1)
    clkq, cycle = clkq[inside], cycle[inside]
    if clkq.size == 0:
        raise ValueError("no clkq rise inside a whole clk period")
    if np.any(np.diff(cycle) != 1):
        raise ValueError("clk periods without exactly one clkq rise")

    period = clk[cycle + 1] - clk[cycle]
    return 360.0 * (clkq - clk[cycle]) / period


def quadrature_degrees(clk_rises, clkq_rises):
    """Return the mean delay of clkq rises after the preceding clk rise in degrees."""
    return float(quadrature_phases_degrees(clk_rises, clkq_rises).mean())


def reference_phase_taps(ref_rises, clk_rises, delta):
    """Return the delay from each reference rise to the next clk rise in taps, unwrapped."""
    delta = _positive(delta, "delta")
    ref = _edges(ref_rises, "reference rises", 1)
    clk = _edges(clk_rises, "clk rises", 2)
    if ref[0] > clk[-1]:
        raise ValueError("no reference rise before the last clk rise")

    # measure the first phase to the next clk rise
    phases = [(clk[np.searchsorted(clk, ref[0], side="left")] - ref[0]) / delta]

    # Unwrap by taking the clk rise nearest to where the last phase predicts it, so the result
    # stays exact when successive output periods differ by a tap. Rises whose predicted clk edge
    # lies past the end of the clock are dropped, so phases[i] always belongs to ref_rises[i].
    for time in ref[1:]:
        target = time + phases[-1] * delta
        after = np.searchsorted(clk, target)
        if after == clk.size:
            if target - clk[-1] > 0.5 * (clk[-1] - clk[-2]):
                break
            nearest = clk.size - 1
        elif after == 0:
            if clk[0] - target > 0.5 * (clk[1] - clk[0]):
                raise ValueError(f"reference rise at {time:.4g} s needs a clk rise before the first one")
            nearest = 0
        else:
            nearest = after if clk[after] - target < target - clk[after - 1] else after - 1
        phases.append((clk[nearest] - time) / delta)
    return np.array(phases)


def lock_decision(phases_taps, window=16, spread=3.0, drift=1.0):
    """Judge lock on the last window phases: all within spread of their mean, quarter-mean drift under drift."""
    phases = np.asarray(phases_taps, dtype=float)
    window = int(window)
    if phases.ndim != 1:
        raise ValueError(f"expected a 1-D array of phases, got shape {phases.shape}")
    if window < 4:
        raise ValueError(f"window of {window} cycles, need at least 4")
    if phases.size < window:
        raise ValueError(f"{phases.size} phases, the window needs {window}")
    if not np.all(np.isfinite(phases)):
        raise ValueError("NaN or infinite phase")

    # measure spread about the mean
    last = phases[-window:]
    mean = last.mean()
    deviation = last - mean
    worst = int(np.argmax(np.abs(deviation)))

    # measure drift as last quarter mean minus first quarter mean
    quarter = window // 4
    change = last[-quarter:].mean() - last[:quarter].mean()

    details = {
        "window": window,
        "mean_taps": float(mean),
        "spread_taps": float(abs(deviation[worst])),
        "worst_index": phases.size - window + worst,
        "drift_taps": float(change),
    }
    locked = bool(abs(deviation[worst]) <= spread and abs(change) < drift)
    return locked, details


def edges_per_cycle(ref_rises, clk_rises, offset=0.0):
    """Return the number of clk rises in each reference cycle [ref[i] + offset, ref[i+1] + offset).

    A locked loop holds a clk rise next to each reference rise, so the count is taken in
    windows moved by offset (half an output period from the locked phase) to keep every
    boundary between two clk rises.
    """
    ref = _edges(ref_rises, "reference rises", 2)
    clk = _edges(clk_rises, "clk rises", 0)
    if not np.isfinite(offset) or abs(offset) >= np.min(np.diff(ref)):
        raise ValueError(f"window offset {offset:.4g} s is not inside a reference cycle")
    return np.diff(np.searchsorted(clk, ref + offset, side="left"))


def window_margin(ref_rises, clk_rises, offset=0.0):
    """Return the smallest distance from a clk rise to a window boundary ref[i] + offset, in s.

    Only rises inside the windows of edges_per_cycle count.
    """
    ref = _edges(ref_rises, "reference rises", 2)
    clk = _edges(clk_rises, "clk rises", 1)
    bounds = ref + offset
    inside = clk[(clk >= bounds[0]) & (clk < bounds[-1])]
    if inside.size == 0:
        raise ValueError("no clk rise inside the counting windows")
    after = np.searchsorted(bounds, inside, side="right")
    return float(np.min(np.minimum(inside - bounds[after - 1], bounds[after] - inside)))


def mean_period_taps(edge_times, delta, start, stop):
    """Return the mean period between rises that both lie in [start, stop], in taps."""
    delta = _positive(delta, "delta")
    edges = _edges(edge_times, "edges", 2)
    if not stop > start:
        raise ValueError(f"empty window {start:.4g} to {stop:.4g} s")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges in the window {start:.4g} to {stop:.4g} s, need 2")
    return float(inside[-1] - inside[0]) / (inside.size - 1) / delta


def period_change_taps(edge_times, delta, before, after):
    """Return the mean period over the after window less that over the before window, in taps.

    Each window is a (start, stop) pair of times.
    """
    return (mean_period_taps(edge_times, delta, *after)
            - mean_period_taps(edge_times, delta, *before))


def taps_reached(edge_times, tap0_rises, taps=32):
    """Return the tap that each edge ended on, 0 to taps - 1.

    An edge's ring position is counted from the last rise of tap 0 before it, in that lap's
    tap spacing. Every edge lags its tap by the same delay, so the common fraction (the
    circular mean of the positions' fractions) is taken off before rounding.
    """
    edges = _edges(edge_times, "edges", 1)
    tap0 = _edges(tap0_rises, "tap 0 rises", 2)
    lap = np.searchsorted(tap0, edges, side="right") - 1
    if np.any(lap < 0) or np.any(lap >= tap0.size - 1):
        raise ValueError("an edge lies outside the whole laps of tap 0")
    spacing = (tap0[lap + 1] - tap0[lap]) / taps
    position = (edges - tap0[lap]) / spacing
    angle = 2 * np.pi * (position % 1.0)
    fraction = (np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0
    return np.rint(position - fraction).astype(int) % taps


def ring_positions(instants, tap0_rises, taps=32):
    """Return the ring position in taps at each instant, counted from the first rise of tap 0.

    The whole laps come from the rises of tap 0 before the instant, and the fraction of a lap
    from a line between the rises on either side of it.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a finite, non-empty 1-D array")
    tap0 = _edges(tap0_rises, "tap 0 rises", 2)
    lap = np.searchsorted(tap0, instants, side="right") - 1
    if np.any(lap < 0) or np.any(lap >= tap0.size - 1):
        raise ValueError("an instant lies outside the whole laps of tap 0")
    fraction = (instants - tap0[lap]) / (tap0[lap + 1] - tap0[lap])
    return taps * (lap + fraction)


def placed_edges(positions, tap_errors, latency_taps=0.0):
    """Return edge positions in taps: each whole-tap ring position plus its tap's error and a latency.

    tap_errors[k] is the mean position error of tap k in taps, over one lap of the ring.
    """
    positions = np.asarray(positions)
    errors = np.asarray(tap_errors, dtype=float)
    if positions.ndim != 1 or positions.size == 0:
        raise ValueError(f"expected a 1-D array of positions, got shape {positions.shape}")
    if not np.issubdtype(positions.dtype, np.integer):
        raise ValueError("positions must be whole taps")
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError(f"expected the errors of at least 2 taps, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)) or not np.isfinite(latency_taps):
        raise ValueError("NaN or infinite tap error or latency")
    if np.any(np.diff(positions) <= 0):
        raise ValueError("positions not strictly increasing")
    return positions + errors[positions % errors.size] + float(latency_taps)


def tap_offsets(tap_rise_times, tap_fall_times):
    """Return Delta and each tap's rising and falling edge offsets from a uniform ring, in taps.

    Each edge direction is fitted apart, because a common offset of every fall against every
    rise is the tap buffers' duty cycle and moves no tap against another.
    """
    delta, rises = tap_spacing(tap_rise_times)
    _, falls = tap_spacing(tap_fall_times)
    return delta, rises - rises.mean(), falls - falls.mean()


def worst_offset(cases):
    """Return (offset, case, tap, edge) of the largest offset over (case, rises, falls) triples."""
    worst = None
    for case, rises, falls in cases:
        for edge, offsets in (("rise", rises), ("fall", falls)):
            offsets = np.asarray(offsets, dtype=float)
            if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
                raise ValueError(f"case {case}: {edge} offsets are not a finite list")
            tap = int(np.argmax(np.abs(offsets)))
            if worst is None or abs(offsets[tap]) > abs(worst[0]):
                worst = (float(offsets[tap]), case, tap, edge)
    if worst is None:
        raise ValueError("no case to judge")
    return worst


def edge_latency(outputs, references):
    """Return the mean time from each output edge back to the last reference edge before it."""
    outputs = _edges(outputs, "outputs", 1)
    references = _edges(references, "references", 1)
    delays = [t - references[references < t][-1] for t in outputs if np.any(references < t)]
    if not delays:
        raise ValueError("no output edge follows a reference edge")
    return float(np.mean(delays))


def charge_before_edges(time, current, edges, lead):
    """Return the mean charge that current carries in the lead time before each edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of one length, at least 2")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise ValueError("current not finite or time not strictly increasing")
    lead = _positive(lead, "lead")
    edges = _edges(edges, "edges", 1)
    if edges[0] - lead < time[0] or edges[-1] > time[-1]:
        raise ValueError("a lead window lies outside the waveform")
    charges = []
    for edge in edges:
        grid = np.concatenate(([edge - lead], time[(time > edge - lead) & (time < edge)], [edge]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return float(np.mean(charges))
