# Tuning-curve reader and gains

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("dco_curve", ROOT / "tools" / "dco_curve.py")
curve = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curve)

CASE = ROOT / "tests" / "cases" / "dco_curve_tt.txt"


def test_read_run():
    corner, delta, rows = curve.read_run(CASE)
    assert corner == "tt" and delta == 56.0
    assert [row[0] for row in rows] == [38.8125, 33.6875, 28.5, 23.375]
    assert rows[0][3] == pytest.approx(1e6 / 230.03)
    assert rows[3][1:3] == (2, 4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Corner: tt\n", ""),
    lambda text: text.replace("delta_ps = 56.000\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "/" not in line or ":" in line),
    lambda text: text.replace("230.03", "-230.03"),
    lambda text: text.replace("2/4", "6/4"),
])
def test_read_run_refuses_garbled(tmp_path, change):
    path = tmp_path / "run.txt"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(ValueError):
        curve.read_run(path)
    with pytest.raises(ValueError):
        curve.read_run(tmp_path / "missing.txt")


def test_gains_of_an_ideal_curve():
    delta = 56.0
    words = np.array([23.375, 28.5, 33.6875, 38.8125])
    slope, local = curve.gains(words, 2 * words * delta)
    assert slope == pytest.approx(delta / 8)
    assert np.allclose(local, delta / 8)

    # order of the words does not matter, and a bent curve shows in the neighbouring gains
    periods = 2 * words * delta + np.array([0, 0, 30.0, 0])
    slope, local = curve.gains(words[::-1], periods[::-1])
    assert local[1] > delta / 8 > local[2]
    with pytest.raises(ValueError):
        curve.gains([23.375], [2618.0])
    with pytest.raises(ValueError):
        curve.gains([23.375, 23.375], [2618.0, 2620.0])


def test_spread():
    assert curve.spread([6.0, 7.0, 8.0]) == pytest.approx(2 / 7)
    assert curve.spread([8.0, 6.0, 7.0]) == pytest.approx(2 / 7)
    with pytest.raises(ValueError):
        curve.spread([])
    with pytest.raises(ValueError):
        curve.spread([7.0, -1.0])
