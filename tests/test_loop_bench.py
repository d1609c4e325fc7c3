# Loop bench analysis on waveforms with known answers

import argparse
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from letfa import waveform

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

DELTA = 56.4e-12
VDD = 1.8
WORD = 29.5625


def arguments(**changes):
    values = dict(vdd=VDD, reference_delay=1.0, locked_cycles=4, after_cycles=8, step=0.02,
                  correction_cycles=3)
    values.update(changes)
    return argparse.Namespace(**values)


def square(time, rises, falls):
    """Logic level with 20 ps ramps at the given rise and fall times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1)
    return VDD * level


def table(args, follow=True, slower=False, drop=None, current=-5e-3):
    """A locked run: three clk rises in every reference cycle, CN after its edge, so the period
    follows the step at once. Otherwise clk keeps a period of 2*CN taps, or grows by 2%."""
    rises, step_edge, _ = loop.reference_edges(args)
    stop = rises[-1] + 1e-9
    time = np.arange(0.0, stop, 5e-12)
    ref = rises + 0.1e-9
    periods = np.append(np.diff(rises), rises[-1] - rises[-2])
    window = ref[loop.FIRST_LOCKED_EDGE]

    # ring from the release, and clk from CN after the first locked edge
    release = ref[loop.FIRST_LOCKED_EDGE - 4] + 5e-9
    lap = 32 * DELTA
    tap0 = release + 1e-9 + lap * np.arange(int((stop - release) / lap))
    first = loop.FIRST_LOCKED_EDGE
    if follow:
        edges = np.concatenate([ref[k] + (WORD + 2 * WORD * np.arange(3)) * periods[k] / (6 * WORD)
                                for k in range(first, ref.size)])
    else:
        period = 2 * WORD * DELTA * np.where(
            window + 2 * WORD * DELTA * np.arange(400) > ref[step_edge], 1.02 if slower else 1.0, 1.0)
        edges = window + WORD * DELTA + np.concatenate(([0.0], np.cumsum(period)))
        edges = edges[edges < stop]
    half = WORD * DELTA
    quadrature = edges + half / 2
    if drop is not None:
        edges = np.delete(edges, drop)
    load = ref[first - 2:first]
    columns = {
        "time": time,
        "v(ref_int)": square(time, ref, ref + periods / 2),
        "v(clk)": square(time, edges, edges + half),
        "v(clkq)": square(time, quadrature, quadrature + half),
        "v(tap0)": square(time, tap0, tap0 + lap / 2),
        "v(pd)": VDD - square(time, [release], [stop + 1]),
        "v(ldclk)": square(time, load, load + 5e-9),
        "v(run)": square(time, [window - 5e-9], [stop + 1]),
        "i(vsupply)": np.full_like(time, current),
    }
    return waveform.Table(columns), rises, step_edge


def test_locked_run_known_answers():
    args = arguments()
    data, rises, step_edge = table(args)
    figures, phases = loop.analyse(args, data, rises, step_edge)
    assert figures["count_ok"] == 1 and figures["count_q_ok"] == 1
    assert figures["locked_cycles_before_step"] == 4
    assert figures["cycles_after_step"] == 8
    assert figures["start_release_to_window_ns"] == pytest.approx(35.0, abs=0.1)
    assert figures["delta_ps"] == pytest.approx(DELTA * 1e12, rel=1e-3)

    # a third of each reference period: 59.10 taps, then 2% shorter
    period = 10e-9 / 3 / DELTA
    assert figures["period_taps"] == pytest.approx(period, abs=0.01)
    assert figures["period_change_taps"] == pytest.approx(period * (1 / 1.02 - 1), abs=0.01)
    assert figures["correction_ok"] == 1
    assert figures["dj_pp_taps"] == pytest.approx(0.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)

    # the edges walk 27.1 taps a period, so the 12 rises of four cycles end on 12 taps
    assert figures["dj_taps_reached"] == 12
    assert phases[0] == pytest.approx(WORD * period / (2 * WORD), abs=0.05)


def test_no_correction_and_a_wrong_sign_fail():
    args = arguments()
    for slower in (False, True):
        data, rises, step_edge = table(args, follow=False, slower=slower)
        figures, _ = loop.analyse(args, data, rises, step_edge)
        assert figures["correction_ok"] == 0
        assert figures["period_change_taps"] == pytest.approx(
            2 * WORD * (0.02 if slower else 0.0), abs=0.01)


def test_missing_edge_fails_the_count():
    args = arguments()
    data, rises, step_edge = table(args, drop=10)
    figures, _ = loop.analyse(args, data, rises, step_edge)
    assert figures["count_ok"] == 0
    assert figures["count_q_ok"] == 1


def test_power_scales_with_current():
    args = arguments()
    data, rises, step_edge = table(args, current=-2.5e-3)
    figures, _ = loop.analyse(args, data, rises, step_edge)
    assert figures["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_missing_start_fails():
    args = arguments()
    data, rises, step_edge = table(args)
    data["v(run)"] = np.zeros_like(data["time"])
    with pytest.raises(SystemExit):
        loop.analyse(args, data, rises, step_edge)
