# Range bench readers on signals with known answers

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("range_bench", ROOT / "benches" / "range.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

DELTA = 56.4e-12


def test_fraction_cycle():
    assert bench.fraction_cycle(536) == 1
    assert bench.fraction_cycle(372) == 2
    assert bench.fraction_cycle(374) == 4
    assert bench.fraction_cycle(621) == 8
    assert bench.periods_for(621) == 8
    assert bench.periods_for(374) == 4
    assert bench.periods_for(536, least=5) == 5
    for code in (0, -3, 2.5):
        with pytest.raises(ValueError):
            bench.fraction_cycle(code)


def test_taps_per_reference():
    rises = 0.4e-9 + 32 * DELTA * np.arange(7)
    taps, delta = bench.taps_per_reference(rises)
    assert delta == pytest.approx(DELTA, rel=1e-9)
    assert taps == pytest.approx(177.305, abs=1e-3)

    # rises before the ring settles are left out
    early = np.concatenate(([0.3e-9, 1.0e-9], 3.1e-9 + 32 * DELTA * np.arange(4)))
    assert bench.taps_per_reference(early)[1] == pytest.approx(DELTA, rel=1e-9)
    with pytest.raises(ValueError):
        bench.taps_per_reference(rises[:4])
    with pytest.raises(ValueError):
        bench.taps_per_reference(rises[::-1])


def test_schedule_places_both_paths():
    loads, increments, edges = bench.schedule(4000, [374, 621], [3, 2])
    b, a = edges["b"] / 16, edges["a"] / 16
    assert np.allclose(np.diff(b), [46.75] * 3 + [77.625] * 2)
    assert np.allclose(a - b, [23.375] * 3 + [38.8125] * 3)

    # the registers reproduce the edges: target plus word, then the increment as the next word
    for path in ("b", "a"):
        target, word = loads[path]
        for n in range(edges[path].size):
            assert target == edges[path][n] & 0xFFF
            target, word = (target + word) & 0xFFF, increments[path][n]
    with pytest.raises(ValueError):
        bench.schedule(4000, [374, 621], [3])


def test_word_frequency():
    short, long = 2.64e-9, 4.38e-9
    rises = np.concatenate((20e-9 + long * np.arange(9), 20e-9 + 8 * long + short * np.arange(1, 5)))
    end = rises[-1] + 1e-9
    frequency, periods = bench.word_frequency(rises, 19.5e-9, 8, end)
    assert frequency == pytest.approx(1 / long) and np.allclose(periods, long)
    frequency, periods = bench.word_frequency(rises, rises[8] - 0.5e-9, 4, end)
    assert frequency == pytest.approx(1 / short) and periods.size == 4

    # a missed edge shows as a long period
    frequency, periods = bench.word_frequency(np.delete(rises, 3), 19.5e-9, 7, end)
    assert periods.max() == pytest.approx(2 * long)
    assert frequency == pytest.approx(7 / (7 * long + long))

    # A clock that stops gives the bound over the periods it made and the open one, never
    # the short periods alone.
    stopped = rises[:11]
    frequency, periods = bench.word_frequency(stopped, rises[8] - 0.5e-9, 4, end)
    assert periods.size == 2
    assert frequency == pytest.approx(3 / (end - rises[8]))
    assert frequency < 0.8 / short
    frequency, periods = bench.word_frequency(rises[:5], rises[8] - 0.5e-9, 4, end)
    assert periods.size == 0 and frequency == pytest.approx(1 / (end - rises[8] + 0.5e-9))
    with pytest.raises(ValueError):
        bench.word_frequency(rises, 19.5e-9, 0, end)
    with pytest.raises(ValueError):
        bench.word_frequency(rises, end, 4, end)


def test_range_figures_by_word():
    assert bench.range_figures([374, 621], [379.2, 228.4]) == (379.2, 228.4)
    assert bench.range_figures([621, 374], [228.4, 379.2]) == (379.2, 228.4)
    assert bench.range_figures([500, 374, 621], [280.0, 379.2, 228.4]) == (379.2, 228.4)
    for codes, frequencies in (([374], [379.2]), ([374, 374], [379.2, 228.4]),
                               ([374, 621], [379.2]), ([374, 621], [379.2, float("nan")]),
                               ([374, 621], [379.2, 0.0])):
        with pytest.raises(ValueError):
            bench.range_figures(codes, frequencies)
