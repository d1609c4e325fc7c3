# Lap counter power bench helpers on known waveforms

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("tdc_lap_power", ROOT / "benches" / "tdc_lap_power.py")
lap_power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lap_power)

VDD = 1.8
PERIOD = 1.76e-9
STEP = 1e-12
DECK = """Vref src_ref 0 PULSE(0 {vdd} {tfirst} 40p 40p {tref/2-40p} {tref})
.save v(ref_int) v(code0) v(code16) i(vtdc)
wrdata /work/tdc_power.txt v(ref_int) v(code0) v(code16)
"""


def square(time, first, high, edge=20e-12):
    """Return a 0 to VDD square wave of period PERIOD rising at first with linear edges."""
    phase = np.mod(time - first, PERIOD)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - high) / edge, 0.0, 1.0)
    return VDD * np.where(time < first, 0.0, rising - falling)


def step_after(time, edges, delays, edge=20e-12):
    """Return an output that toggles once a given delay after each of the given clock edges."""
    level = np.zeros_like(time)
    for count, (clock, delay) in enumerate(zip(edges, delays)):
        level = np.where(time >= clock + delay, (count + 1) % 2, level)
    return VDD * np.convolve(level, np.ones(int(edge / STEP)) / int(edge / STEP), mode="same")


def test_hold_reference_low_rewrites_source_and_probes():
    held = lap_power.hold_reference_low(DECK)
    print("held deck:\n" + held)
    assert "Vref src_ref 0 0\n" in held
    assert "v(lt4)" in held.splitlines()[1] and "v(cnt16_5)" in held.splitlines()[1]
    assert held.splitlines()[2].startswith("wrdata /work/tdc_lap_counters.txt v(lt0)")


@pytest.mark.parametrize("line", ["Vref", ".save", "wrdata"])
def test_hold_reference_low_without_a_line_fails(line):
    broken = "\n".join(text for text in DECK.splitlines() if not text.startswith(line))
    with pytest.raises(lap_power.BenchError):
        lap_power.hold_reference_low(broken)


@pytest.mark.parametrize("delays", [(300e-12, 250e-12, 200e-12), (200e-12, 250e-12, 300e-12)])
def test_latest_change_takes_the_slowest_lap(delays):
    time = np.arange(0.0, 8e-9, STEP)
    clock = square(time, 1e-9, PERIOD / 2)
    edges = 1e-9 + PERIOD * np.arange(3) + 10e-12
    fast = step_after(time, edges, [100e-12] * 3)
    slow = step_after(time, edges, delays)
    latest, laps = lap_power.latest_change(time, clock, [fast, slow], VDD / 2, 0.5e-9)
    assert laps == 3
    assert latest == pytest.approx(max(delays), abs=2e-12)


def test_latest_change_without_output_changes_fails():
    time = np.arange(0.0, 8e-9, STEP)
    clock = square(time, 1e-9, PERIOD / 2)
    with pytest.raises(lap_power.BenchError):
        lap_power.latest_change(time, clock, [np.zeros_like(time)], VDD / 2, 0.5e-9)


def test_latest_change_with_too_few_clock_edges_fails():
    time = np.arange(0.0, 8e-9, STEP)
    clock = square(time, 1e-9, PERIOD / 2)
    with pytest.raises(lap_power.BenchError):
        lap_power.latest_change(time, clock, [clock], VDD / 2, 5e-9)
