# Clock bench planning and analysis on waveforms with known answers

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from letfa import flying_adder as fa
from letfa import model, waveform

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("clock_bench", ROOT / "benches" / "clock.py")
clock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock)

TAPS = 177.3
DELTA = 10e-9 / TAPS
VDD = 1.8
FIRST_RISE = 0.7e-9


@pytest.fixture(scope="module")
def plan():
    rises = FIRST_RISE + 32 * DELTA * np.arange(6)
    return clock.plan_run(TAPS, DELTA, rises, 2)


def test_locked_targets_keep_the_offsets_of_the_model():
    targets = clock.locked_targets(TAPS)
    steps = np.diff(targets["b"])
    words = steps // 2
    assert set(words.tolist()) <= {29 * 16 + 8, 29 * 16 + 9}
    assert np.mean(steps) / 16 == pytest.approx(TAPS / 3, abs=0.05)
    offsets = [model.quarter(int(w)) for w in words]
    np.testing.assert_array_equal(targets["a"][:-1] - targets["b"][:-1], words)
    np.testing.assert_array_equal(targets["qb"][:-1] - targets["b"][:-1], offsets)


def test_plan_puts_the_model_targets_on_the_run(plan):
    assert plan.release == pytest.approx(FIRST_RISE + 8 * DELTA)
    assert plan.frame_time == pytest.approx(FIRST_RISE + 32 * DELTA)
    assert plan.time(plan.run_position - 2) > clock.LOAD_PULSES[1] + clock.LOAD_WIDTH
    predicted = plan.predict()
    for path in fa.PATHS:
        positions = [edge.position for edge in predicted[path]]
        np.testing.assert_array_equal(positions, plan.targets[path][:3] // 16)
    assert predicted["b"][0].position == plan.run_position + clock.START_TAPS


def square(time, rises, falls):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 10e-12, 0, 1) - np.clip((time - fall) / 10e-12, 0, 1)
    return VDD * level


def analysed(table, stop, plan):
    return clock.analyse(table, plan, TAPS, stop, VDD)


def run_table(plan, latency, drop=None, counter_offset=0):
    """Taps, counter and clocks of a run whose paths lag their taps by the given latencies."""
    predicted = plan.predict()
    stop = predicted["qb"][2].time + 2.5e-9
    time = np.arange(0.0, stop, 2e-12)
    laps = np.arange(1, int(stop / (32 * DELTA)) + 2)
    columns = {"time": time}
    for k in range(32):
        rises = plan.time(32 * laps + k)
        columns[f"v(tap{k})"] = square(time, rises, rises + 16 * DELTA)

    # Gray counter 0 counts tap 0 from the frame
    values = fa.gray(laps + counter_offset)
    changes = plan.time(32 * laps) + 2 * DELTA
    for bit in range(6):
        level = (values >> bit) & 1
        columns[f"v(cnt0_{bit})"] = VDD * np.array(
            [level[np.searchsorted(changes, t) - 1] if t >= changes[0] else 0 for t in time])

    edges = {path: np.array([e.time for e in predicted[path]]) + latency[path] for path in fa.PATHS}
    if drop is not None:
        edges[drop] = np.delete(edges[drop], 1)
    columns["v(clk)"] = square(time, edges["b"], np.append(edges["a"], stop + 1)[: edges["b"].size])
    columns["v(clkq)"] = square(time, edges["qb"],
                                np.append(edges["qa"], stop + 1)[: edges["qb"].size])
    return waveform.Table(columns), stop


LATENCY = {"b": 600e-12, "a": 610e-12, "qb": 620e-12, "qa": 605e-12}


def test_analysis_known_answer(plan):
    table, stop = run_table(plan, LATENCY)
    figures = clock.analyse(table, plan, TAPS, stop, VDD)
    assert figures["delta_ps"] == pytest.approx(DELTA * 1e12, rel=1e-4)
    for path in fa.PATHS:
        assert figures[f"latency_{path}_ps"] == pytest.approx(LATENCY[path] * 1e12, abs=0.5)

    # the model's mean plus the measured edge errors
    period = figures["period_mean_taps"] * DELTA
    shift = 360 * (LATENCY["qb"] - LATENCY["b"]) / period
    assert figures["quad_deg"] == pytest.approx(figures["quad_model_deg"] + shift, abs=0.02)
    duty = 100 * (LATENCY["a"] - LATENCY["b"]) / period
    assert figures["duty_clk_pct"] == pytest.approx(figures["duty_clk_model_pct"] + duty, abs=0.01)
    duty_q = 100 * (LATENCY["qa"] - LATENCY["qb"]) / period
    assert figures["duty_clkq_pct"] == pytest.approx(figures["duty_clkq_model_pct"] + duty_q,
                                                     abs=0.01)
    assert 89 < figures["quad_model_deg"] < 92
    assert figures["period_mean_taps"] == pytest.approx(TAPS / 3, abs=0.05)


def test_analysis_quadrature_follows_the_later_path(plan):
    early = dict(LATENCY, qb=500e-12)
    late = dict(LATENCY, qb=700e-12)
    figures_early = analysed(*run_table(plan, early), plan)
    figures_late = analysed(*run_table(plan, late), plan)
    assert figures_late["quad_deg"] - figures_early["quad_deg"] == pytest.approx(
        360 * 200e-12 / (figures_late["period_mean_taps"] * DELTA), abs=0.02)


@pytest.mark.parametrize("drop", ["b", "qa"])
def test_analysis_missing_edge_fails(plan, drop):
    table, stop = run_table(plan, LATENCY, drop=drop)
    with pytest.raises(ValueError):
        clock.analyse(table, plan, TAPS, stop, VDD)


def test_analysis_wrong_counter_fails(plan):
    table, stop = run_table(plan, LATENCY, counter_offset=1)
    with pytest.raises(ValueError):
        clock.analyse(table, plan, TAPS, stop, VDD)


def test_analysis_short_table_fails(plan):
    table, stop = run_table(plan, LATENCY)
    with pytest.raises(ValueError):
        clock.analyse(table, plan, TAPS, stop + 1e-9, VDD)
