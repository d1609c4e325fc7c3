"""Bit-true flying adder tests."""

import numpy as np
import pytest

from letfa import flying_adder as fa

DELTA = 55e-12
RUN = 64


def setup(word, start=RUN + 20.0, h=None, periods=20, sequence=None):
    if h is None:
        h = np.floor(word * 8 + 0.5) / 16
    offsets = {"b": 0.0, "a": word, "qb": h, "qa": word + h}
    loads = {p: (fa.to_code(start + offsets[p]), fa.to_code(2 * word)) for p in fa.PATHS}
    steps = sequence or [fa.to_code(2 * word)] * (periods + 2)
    increments = {p: list(steps) for p in fa.PATHS}
    return loads, increments


def run(word, periods=20, **kwargs):
    loads, increments = setup(word, periods=periods, **kwargs)
    times = fa.ring_times(0, 32 * 200, DELTA)
    return fa.predict_edges(times, 0, RUN, loads, increments, periods)


def positions(edges):
    return np.array([e.position for e in edges])


def test_whole_word_gives_exact_period():
    edges = run(30.0)
    for path in fa.PATHS:
        assert set(np.diff(positions(edges[path]))) == {60}
    assert np.all(positions(edges["a"]) - positions(edges["b"]) == 30)
    assert edges["b"][0].position == RUN + 20


def test_half_tap_word_alternates():
    edges = run(30.25)
    steps = np.diff(positions(edges["b"]))
    assert set(steps) == {60, 61}
    assert np.all(steps[1:] != steps[:-1])
    assert np.mean(steps) == pytest.approx(60.5, abs=0.03)


def test_quarter_fraction_pattern():
    edges = run(30.3125, periods=32)
    steps = np.diff(positions(edges["b"]))
    assert set(steps) == {60, 61}
    assert np.count_nonzero(steps == 61) == 19
    assert np.count_nonzero(steps == 60) == 12


def test_quadrature_offset_takes_half_word():
    edges = run(30.0)
    assert np.all(positions(edges["qb"]) - positions(edges["b"]) == 15)
    assert np.all(positions(edges["qa"]) - positions(edges["b"]) == 45)


def test_edges_wrap_past_256_taps():
    edges = run(40.0, periods=12)
    b = positions(edges["b"])
    assert b[-1] > 3 * 256
    assert set(np.diff(b)) == {80}
    for e in edges["b"]:
        assert e.position % 256 == fa.target_tap(e.target)
        assert e.tap == e.position % 32 and e.lap == e.position // 32


def test_times_follow_the_taps():
    times = 1e-9 + DELTA * np.arange(32 * 100) + 1e-12 * np.sin(np.arange(32 * 100))
    loads, increments = setup(24.0)
    edges = fa.predict_edges(times, 0, RUN, loads, increments, 8)
    for e in edges["a"]:
        assert e.time == times[e.position]


def test_toggled_word_keeps_offsets():
    sequence = [fa.to_code(2 * (32.0 if n % 2 == 0 else 31.9375)) for n in range(30)]
    edges = run(31.9375, sequence=sequence)
    b = positions(edges["b"])
    assert np.all(positions(edges["a"]) - b >= 31)
    assert np.all(positions(edges["a"]) - b <= 32)
    assert set(np.diff(b)) <= {63, 64}


def test_word_register_delays_increment_one_edge():
    loads, increments = setup(30.0)
    increments["b"][0] = fa.to_code(62.0)
    times = fa.ring_times(0, 32 * 100, DELTA)
    edges = fa.predict_edges(times, 0, RUN, loads, increments, 4)
    steps = np.diff(positions(edges["b"]))
    assert list(steps) == [60, 62, 60]


def test_late_start_loses_a_lap_and_the_order():
    # Path B's first target is too close to run, so B waits 256 taps and A comes first.
    with pytest.raises(ValueError, match="disabled"):
        run(30.0, start=RUN + 4.0)
    edges = run(30.0, start=RUN + 12.0)
    assert edges["b"][0].position == RUN + 12


def test_rejects_bad_codes():
    with pytest.raises(ValueError):
        fa.to_code(1.03)
    with pytest.raises(ValueError):
        fa.target_tap(4096)
    with pytest.raises(ValueError):
        fa.target_tap(-1)


def test_rejects_bad_inputs():
    times = fa.ring_times(0, 32 * 100, DELTA)
    loads, increments = setup(30.0)
    with pytest.raises(ValueError):
        fa.predict_edges(times[::-1], 0, RUN, loads, increments, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, {p: loads[p] for p in ("b", "a")}, increments, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, {p: [5000] * 8 for p in fa.PATHS}, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times[:300], 0, RUN, loads, increments, 20)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, {p: [960] * 2 for p in fa.PATHS}, 6)


def test_rejects_swapped_paths():
    loads, increments = setup(30.0)
    loads["a"], loads["b"] = loads["b"], loads["a"]
    times = fa.ring_times(0, 32 * 100, DELTA)
    with pytest.raises(ValueError, match="disabled"):
        fa.predict_edges(times, 0, RUN, loads, increments, 4)


def test_rejects_word_too_small_to_settle():
    loads, increments = setup(6.0)
    times = fa.ring_times(0, 32 * 100, DELTA)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, increments, 4)
