# TDC bench reader tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc_bench  # noqa: E402


def ramp_table(rise, fall, vdd=1.8):
    """One net rising 0 to vdd in rise seconds at 1 ns and falling in fall seconds at 3 ns, twice."""
    points = []
    for start in (0.0, 4e-9):
        points += [(start + 0.5e-9, 0.0), (start + 1e-9, 0.0), (start + 1e-9 + rise, vdd),
                   (start + 3e-9, vdd), (start + 3e-9 + fall, 0.0)]
    time = np.linspace(0, 8e-9, 16001)
    values = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return {"time": time, "net": values}


def test_transition_time_known_answer():
    table = ramp_table(100e-12, 250e-12)
    assert tdc_bench.transition_time(table, "net", 1.8, True, 0.0) == pytest.approx(60e-12, rel=0.01)
    assert tdc_bench.transition_time(table, "net", 1.8, False, 0.0) == pytest.approx(150e-12, rel=0.01)


def test_transition_time_keeps_the_directions_apart():
    table = ramp_table(250e-12, 100e-12)
    assert tdc_bench.transition_time(table, "net", 1.8, True, 0.0) == pytest.approx(150e-12, rel=0.01)
    assert tdc_bench.transition_time(table, "net", 1.8, False, 0.0) == pytest.approx(60e-12, rel=0.01)


def test_transition_time_needs_an_edge():
    table = ramp_table(100e-12, 100e-12)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.transition_time(table, "net", 1.8, True, 7.5e-9)
    table["net"] = np.full_like(table["time"], 0.9)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.transition_time(table, "net", 1.8, False, 0.0)


def test_ring_spacing_known_answer():
    # tap 0 high for half of each 32-tap lap, 70 ps a tap, with a slower first lap
    time = np.linspace(0, 12e-9, 240001)
    lap = 32 * 70e-12
    phase = np.where(time < 2e-9, time * 0.8, time - 0.4e-9) % lap
    tap0 = np.where(phase < lap / 2, 1.71, 0.0)
    assert tdc_bench.ring_spacing(time, tap0, 0.855, 4e-9) == pytest.approx(70e-12, rel=1e-3)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.ring_spacing(time, tap0, 0.855, 9e-9)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.ring_spacing(time, np.zeros_like(time), 0.855, 4e-9)
