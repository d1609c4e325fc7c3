"""Waveform reader tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from letfa.waveform import MissingColumnError, crossings, read_table

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(in)           v(out)         \n"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ngspice output

def test_reads_ngspice_rc_pulse():
    table = read_table(CASES / "rc_pulse.txt", columns=["v(in)", "out"])
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(8e-9)
    assert np.all(np.diff(table["time"]) > 0)
    assert table["in"] is table["v(in)"]
    assert table["v(in)"].max() == pytest.approx(1.8)


def test_pulse_crossings_of_ngspice_file():
    table = read_table(CASES / "rc_pulse.txt")

    # Linear 50 ps edges starting at 1 ns and 3.05 ns, period 4 ns
    rises = crossings(table["time"], table["in"], 0.9)
    falls = crossings(table["time"], table["in"], 0.9, rising=False)
    np.testing.assert_allclose(rises, [1.025e-9, 5.025e-9], atol=1e-15)
    np.testing.assert_allclose(falls, [3.075e-9, 7.075e-9], atol=1e-15)


def test_rc_crossing_of_ngspice_file():
    table = read_table(CASES / "rc_pulse.txt")

    # RC of 1 ns after a 50 ps ramp to 1.8 V crosses 0.9 V at 1 ns + tau ln(2 (e^(tr/tau) - 1) tau/tr)
    tau, ramp = 1e-9, 50e-12
    expected = 1e-9 + tau * math.log(2 * (math.exp(ramp / tau) - 1) * tau / ramp)
    rises = crossings(table["time"], table["out"], 0.9)
    assert rises[0] == pytest.approx(expected, abs=1e-12)


# garbled and missing files

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, ""))
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "\n  \n"))


def test_header_only_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, HEADER))


def test_missing_header_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, " 0.0 1.0 2.0\n 1.0 1.0 2.0\n"))


def test_short_row_fails(tmp_path):
    text = HEADER + " 0.0 0.0 0.0\n 1e-12 0.5\n"
    with pytest.raises(ValueError, match=":3:"):
        read_table(write(tmp_path, text))


def test_long_row_fails(tmp_path):
    text = HEADER + " 0.0 0.0 0.0\n 1e-12 0.5 0.5 0.5\n"
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


@pytest.mark.parametrize("token", ["nan", "-nan", "NaN", "inf", "1.0e-9x", "--"])
def test_bad_number_fails(tmp_path, token):
    text = HEADER + " 0.0 0.0 0.0\n 1e-12 " + token + " 0.5\n"
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


def test_repeated_time_columns_fail(tmp_path):
    # Without wr_singlescale ngspice repeats the time column for every vector.
    text = " time  v(in)  time  v(out)\n 0.0 0.0 0.0 0.0\n 1e-12 1.0 1e-12 0.5\n"
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_table(write(tmp_path, text))


def test_time_going_backwards_fails(tmp_path):
    text = HEADER + " 0.0 0.0 0.0\n 2e-12 1.0 1.0\n 1e-12 1.0 1.0\n"
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, HEADER + " 0.0 0.0 0.0\n 1e-12 1.0 1.0\n")
    with pytest.raises(ValueError):
        read_table(path, columns=["v(clk)"])
    table = read_table(path)
    with pytest.raises(MissingColumnError):
        table["clk"]
    with pytest.raises(KeyError):
        table["v(clk)"]
    assert "clk" not in table
    assert "out" in table and "V(OUT)" in table


# crossings

def test_crossings_interpolate_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(crossings(time, values, 0.25), [1.25])
    np.testing.assert_allclose(crossings(time, values, 0.25, rising=False), [3.75])


def test_crossings_of_sine_against_closed_form():
    time = np.linspace(0.0, 3e-9, 3001)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rises = crossings(time, values, 0.9 + 0.45)
    falls = crossings(time, values, 0.9 + 0.45, rising=False)

    # sin = 0.5 at 1/12 and 5/12 of each period
    np.testing.assert_allclose(rises, (np.arange(3) + 1 / 12) * 1e-9, atol=1e-14)
    np.testing.assert_allclose(falls, (np.arange(3) + 5 / 12) * 1e-9, atol=1e-14)


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    time = np.arange(7.0)
    values = np.array([0.0, 0.5, 0.0, 0.5, 1.0, 0.5, 0.0])
    rises = crossings(time, values, 0.5)
    falls = crossings(time, values, 0.5, rising=False)
    np.testing.assert_allclose(rises, [1.0, 3.0])
    np.testing.assert_allclose(falls, [1.0, 5.0])


def test_crossings_none():
    assert crossings([0.0, 1.0], [0.0, 0.1], 0.5).size == 0


@pytest.mark.parametrize(
    "time, values",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0], [0.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ],
)
def test_crossings_reject_bad_input(time, values):
    with pytest.raises(ValueError):
        crossings(time, values, 0.5)
