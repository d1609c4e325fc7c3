"""Readers of the logic bench"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
study = load("logic_study")

from letfa import model  # noqa: E402


def test_figure_takes_the_last_value():
    text = "case a\nfailures = 3\nnoise failures = 9x\nfailures = 12\n"
    assert logic.figure(text, "failures") == 12


def test_figure_missing_or_garbled_is_none():
    assert logic.figure("case a\nfailures = \n", "failures") is None
    assert logic.figure("failures = two\n", "failures") is None
    assert logic.figure("", "reset_unknowns") is None
    assert logic.figure("reset_unknowns = 4 taps\n", "reset_unknowns") is None


def test_unlocked_run_of_a_step():
    # The flag falls at the 4th of 10 samples beyond 8 taps and rises at the 32nd good one
    # after them, 7 + 31 samples later.
    phase = [0.5] * 40 + [9.0] * 10 + [-1.5] * 50
    assert study.longest_unlocked(phase) == (38, True)
    shorter = [0.5] * 40 + [9.0] * 5 + [-1.5] * 50
    assert study.longest_unlocked(shorter) == (33, True)


def test_unlocked_run_needs_four_large_samples():
    phase = [0.0] * 40 + [9.0] * 3 + [0.0] * 10
    assert study.longest_unlocked(phase) == (31, True)
    phase = [0.0] * 40 + [-9.0] * 4 + [0.0] * 40
    longest, locked = study.longest_unlocked(phase)
    assert locked and longest == 1 + 31


def test_unlocked_run_without_lock():
    longest, locked = study.longest_unlocked(np.full(100, 2.5))
    assert not locked and longest == 100


@pytest.mark.parametrize("bad", [[], [0.0, float("nan")], [[1.0, 2.0]]])
def test_unlocked_run_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        study.longest_unlocked(bad)


def test_peaking_without_drift_matches_the_model():
    _, expected = model.bandwidth_and_peaking(latency=3.17)
    assert abs(study.peaking_with_drift(0.0, 3.17) - expected) < 0.02


def test_peaking_grows_with_the_drift_gain():
    low = study.peaking_with_drift(1 / 128, 3.17)
    high = study.peaking_with_drift(1 / 32, 3.17)
    assert 1.2 < low < 1.5
    assert high > low + 1.0


@pytest.mark.parametrize("gain, latency", [(-0.1, 2.5), (float("nan"), 2.5), (0.01, 9.0)])
def test_peaking_rejects_bad_input(gain, latency):
    with pytest.raises(ValueError):
        study.peaking_with_drift(gain, latency)
