"""Ring bench figure tests."""

import numpy as np
import pytest

from letfa.ring import (
    _edge_time,
    _mean_over,
    buffer_figures,
    prepare_deck,
    ring_figures,
    rising_events,
    single_wavefront,
    spacing_errors,
)
from letfa.waveform import Table

VDD = 1.8
STEP = 1e-12
DELTA = 55e-12
RING_PERIOD = 32 * DELTA
RING_FIRST = 1.2e-9
RING_STOP = 19e-9
RING_SETTLE = 5e-9
RING_CURRENT = 1.5e-3
TAPS_CURRENT = 0.8e-3
HELD_CURRENT = 5e-6
CLOCK_PERIOD = 10e-9 / 3
BLOCK_CURRENT = 2.5e-3


def trapezoid(time, rises, falls, rise_edge, fall_edge=None, start_high=False):
    """Return a 0 to VDD waveform with linear edges centred on the given rise and fall times."""
    fall_edge = rise_edge if fall_edge is None else fall_edge
    points = [(r - rise_edge / 2, 0.0) for r in rises] + [(r + rise_edge / 2, VDD) for r in rises]
    points += [(f - fall_edge / 2, VDD) for f in falls] + [(f + fall_edge / 2, 0.0) for f in falls]
    points.sort()
    corner_times = np.array([p[0] for p in points])
    corner_values = np.array([p[1] for p in points])
    return np.interp(time, corner_times, corner_values, left=VDD if start_high else 0.0)


def tap_rises(k, offsets, laps=11):
    """Return the ideal rise times of tap k shifted by its offset in taps."""
    return RING_FIRST + (k + offsets.get(k, 0.0)) * DELTA + RING_PERIOD * np.arange(laps)


def ring_table(offsets=None, lap_offsets=None, edit=None, high=RING_PERIOD / 2, rise_edge=20e-12,
               fall_edge=20e-12):
    """Return a ring bench table of trapezoid taps, lap taps and supply currents."""
    offsets = offsets or {}
    lap_offsets = lap_offsets or {}
    time = np.arange(0.0, RING_STOP, STEP)
    table = Table(time=time, supply=np.full(time.size, VDD))

    # build taps and lap taps
    rises = [tap_rises(k, offsets) for k in range(32)]
    if edit:
        edit(rises)
    for k in range(32):
        table[f"v(tap{k})"] = trapezoid(time, rises[k], rises[k] + high, rise_edge, fall_edge)
    for j in range(8):
        laps = rises[4 * j] + lap_offsets.get(j, 0.0) * DELTA
        table[f"v(lt{j})"] = trapezoid(time, laps, laps + high, 20e-12)

    # Ripple the currents at the lap rate with zeros on tap 0's rises, so only whole laps average out.
    ripple = np.sin(2 * np.pi * (time - RING_FIRST) / RING_PERIOD)
    running = time >= 1e-9
    table["ring_current"] = np.where(running, RING_CURRENT + 1e-3 * ripple, HELD_CURRENT)
    table["taps_current"] = np.where(running, TAPS_CURRENT + 0.6e-3 * ripple, 0.0)
    return table


def buffer_table(rise_delay=120e-12, fall_delay=90e-12, rise_edge=50e-12, fall_edge=80e-12,
                 input_high=0.45, stop=23.8e-9):
    """Return a driver bench table of a trapezoid clock, its delayed output and the block current."""
    time = np.arange(0.0, stop, STEP)
    input_rises = 0.52e-9 + CLOCK_PERIOD * np.arange(8)
    input_falls = input_rises + input_high * CLOCK_PERIOD
    output_rises = input_rises + rise_delay
    table = Table(time=time, supply=np.full(time.size, VDD))
    table["v(in)"] = trapezoid(time, input_rises, input_falls, 40e-12)
    table["v(out)"] = trapezoid(time, output_rises, input_falls + fall_delay, rise_edge, fall_edge)

    # Ripple the current at the clock rate with zeros on the output rises, and draw far more before them.
    ripple = np.sin(2 * np.pi * (time - output_rises[0]) / CLOCK_PERIOD)
    table["block_current"] = np.where(time >= 3e-9, BLOCK_CURRENT + 2e-3 * ripple, 50e-3)
    return table


# mean over a window

def test_mean_over_ramp_is_window_midpoint():
    time = np.linspace(0.0, 10e-9, 101)
    assert _mean_over(time, 3.0 * time, 1.95e-9, 8.05e-9) == pytest.approx(3.0 * 5e-9, rel=1e-9)


def test_mean_over_step_weights_by_time():
    # 1 for 3 ns and 4 for 1 ns of the window, with the step one 0.01 ns sample wide
    time = np.arange(0, 1001) * 1e-11
    values = np.where(time < 5e-9, 1.0, 4.0)
    assert _mean_over(time, values, 2e-9, 6e-9) == pytest.approx((3 * 1.0 + 1 * 4.0) / 4, abs=0.01)


def test_mean_over_keeps_sign():
    time = np.linspace(0.0, 1e-9, 11)
    assert _mean_over(time, np.full(11, -2e-3), 0.0, 1e-9) == pytest.approx(-2e-3, rel=1e-12)


@pytest.mark.parametrize(
    "time, start, stop",
    [
        (np.array([]), 0.0, 1.0),
        (np.linspace(0.0, 1.0, 11), 0.31, 0.49),
        (np.linspace(0.0, 1.0, 11), 0.8, 0.2),
        (np.linspace(0.0, 1.0, 11), 2.0, 3.0),
    ],
)
def test_mean_over_too_few_samples_fails(time, start, stop):
    with pytest.raises(ValueError):
        _mean_over(time, np.ones_like(time), start, stop)


# 20 to 80 percent edge time

def test_edge_time_known():
    starts = np.array([1.0, 5.0, 9.0])
    assert _edge_time(starts, starts + 0.6) == pytest.approx(0.6, rel=1e-12)


def test_edge_time_pairs_each_end_with_nearest_earlier_start():
    # the end at 0.5 has no start yet, the others take 0.6 and 0.8
    assert _edge_time(np.array([1.0, 5.0]), np.array([0.5, 1.6, 5.8])) == pytest.approx(0.7, rel=1e-12)


def test_edge_time_swapped_levels_differ():
    starts = np.array([1.0, 5.0, 9.0])
    ends = starts + 0.6
    assert _edge_time(ends, starts) == pytest.approx(4.0 - 0.6, rel=1e-12)


@pytest.mark.parametrize(
    "starts, ends",
    [
        (np.array([]), np.array([1.0, 2.0])),
        (np.array([1.0, 2.0]), np.array([])),
        (np.array([5.0, 6.0]), np.array([1.0, 2.0])),
    ],
)
def test_edge_time_without_edges_fails(starts, ends):
    with pytest.raises(ValueError):
        _edge_time(starts, ends)


# merged tap rises

def test_rising_events_merge_in_time_order():
    times, taps = rising_events([np.array([0.0, 10.0]), np.array([5.0]), np.array([2.0, 7.0])])
    np.testing.assert_array_equal(times, [0.0, 2.0, 5.0, 7.0, 10.0])
    np.testing.assert_array_equal(taps, [0, 2, 1, 2, 0])
    assert taps.dtype.kind == "i"


def test_rising_events_of_no_edges_are_empty():
    times, taps = rising_events([np.array([]), np.array([])])
    assert times.size == 0 and taps.size == 0


# single wavefront

def test_single_wavefront_accepts_two_laps_from_any_tap():
    assert single_wavefront((np.arange(64) + 5) % 32)


@pytest.mark.parametrize(
    "taps",
    [
        np.arange(63) % 32,
        np.array([], dtype=int),
        np.concatenate([np.arange(4), [5, 4], np.arange(6, 70)]) % 32,
        np.delete(np.arange(70), 40) % 32,
        (-np.arange(70)) % 32,
        (3 * np.arange(70)) % 32,
    ],
    ids=["short", "empty", "swapped", "missing", "backwards", "three_wavefronts"],
)
def test_single_wavefront_rejects(taps):
    assert not single_wavefront(taps)


# spacing errors

def test_spacing_errors_known():
    offsets = {9: 0.3, 10: -0.3}
    rises = [tap_rises(k, offsets, laps=3) for k in range(32)]
    times, taps = rising_events(rises)
    errors = spacing_errors(times, taps, DELTA)
    expected = np.zeros(times.size - 1)
    expected[8::32] = 0.3
    expected[9::32] = -0.6
    expected[10::32] = 0.3
    np.testing.assert_allclose(errors, expected, atol=1e-9)
    np.testing.assert_allclose(spacing_errors(times, taps, 2 * DELTA), (expected + 1) / 2 - 1, atol=1e-9)


def test_spacing_errors_of_broken_wavefront_fail():
    rises = [tap_rises(k, {}, laps=3) for k in range(32)]
    rises[12] = rises[12][[0, 2]]
    with pytest.raises(ValueError, match="wavefront"):
        spacing_errors(*rising_events(rises), DELTA)


# ring bench figures

def test_ring_figures_of_ideal_ring():
    figures = ring_figures(ring_table(), RING_SETTLE)
    print("ideal ring measured")
    assert figures["delta_ps"] == pytest.approx(55.0, rel=1e-6)
    assert figures["ring_period_ns"] == pytest.approx(1.76, rel=1e-6)
    assert figures["ring_mhz"] == pytest.approx(1e3 / 1.76, rel=1e-6)
    assert figures["period_over_32_delta"] == pytest.approx(1.0, rel=1e-9)
    assert figures["spacing_error_max_taps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["position_error_max_taps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lap_tap_error_max_taps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["laps_measured"] == 7
    assert figures["first_edge_ns"] == pytest.approx(1.2, rel=1e-6)
    assert figures["start_fundamental"] == 1


def test_ring_figures_power_over_whole_laps():
    figures = ring_figures(ring_table(), RING_SETTLE)
    assert figures["power_ring_mw"] == pytest.approx(VDD * RING_CURRENT * 1e3, rel=1e-4)
    assert figures["power_taps_mw"] == pytest.approx(VDD * TAPS_CURRENT * 1e3, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(VDD * (RING_CURRENT + TAPS_CURRENT) * 1e3, rel=1e-4)
    assert figures["powerdown_ring_uw"] == pytest.approx(VDD * HELD_CURRENT * 1e6, rel=1e-9)


@pytest.mark.parametrize(
    "offsets, position, spacing",
    [
        ({5: 0.35, 20: -0.15}, 0.35, 0.35),
        ({5: -0.15, 20: 0.35}, 0.35, 0.35),
        ({5: -0.35, 20: 0.15}, 0.35, 0.35),
        ({9: 0.3, 10: -0.3}, 0.3, 0.6),
        ({9: -0.1, 10: 0.2}, 0.2, 0.3),
    ],
)
def test_ring_figures_worst_tap_errors(offsets, position, spacing):
    figures = ring_figures(ring_table(offsets=offsets), RING_SETTLE)
    assert figures["delta_ps"] == pytest.approx(55.0, rel=1e-6)
    assert figures["position_error_max_taps"] == pytest.approx(position, abs=1e-5)
    assert figures["spacing_error_max_taps"] == pytest.approx(spacing, abs=1e-5)


@pytest.mark.parametrize(
    "lap_offsets, worst",
    [
        ({2: 0.4, 6: -0.1}, 0.4),
        ({2: -0.1, 6: 0.4}, 0.4),
        ({2: -0.4, 6: 0.1}, 0.4),
        ({7: 1.0}, 1.0),
    ],
)
def test_ring_figures_worst_lap_tap_error(lap_offsets, worst):
    figures = ring_figures(ring_table(lap_offsets=lap_offsets), RING_SETTLE)
    assert figures["lap_tap_error_max_taps"] == pytest.approx(worst, abs=1e-5)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_ring_figures_lap_tap_offset_keeps_sign(offset):
    figures = ring_figures(ring_table(lap_offsets={j: offset for j in range(8)}), RING_SETTLE)
    assert figures["lap_tap_offset_mean_taps"] == pytest.approx(offset, abs=1e-5)
    assert figures["lap_tap_error_max_taps"] == pytest.approx(abs(offset), abs=1e-5)


@pytest.mark.parametrize("rise_edge, fall_edge", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_ring_figures_tap_edges(rise_edge, fall_edge):
    # a linear edge spends 60 percent of its length between 20 and 80 percent
    figures = ring_figures(ring_table(rise_edge=rise_edge, fall_edge=fall_edge), RING_SETTLE)
    assert figures["tap_rise_20_80_ps"] == pytest.approx(0.6 * rise_edge * 1e12, abs=0.05)
    assert figures["tap_fall_80_20_ps"] == pytest.approx(0.6 * fall_edge * 1e12, abs=0.05)


@pytest.mark.parametrize("slow_tap", [3, 20])
def test_ring_figures_tap_edges_take_the_slowest_tap(slow_tap):
    table = ring_table()
    rises = tap_rises(slow_tap, {})
    table[f"v(tap{slow_tap})"] = trapezoid(table["time"], rises, rises + RING_PERIOD / 2, 100e-12, 60e-12)
    figures = ring_figures(table, RING_SETTLE)
    assert figures["tap_rise_20_80_ps"] == pytest.approx(60.0, abs=0.05)
    assert figures["tap_fall_80_20_ps"] == pytest.approx(36.0, abs=0.05)


def test_ring_figures_lap_taps_follow_actual_taps():
    # tap 8 runs 0.3 taps late and lap tap 2 follows it
    figures = ring_figures(ring_table(offsets={8: 0.3}), RING_SETTLE)
    assert figures["position_error_max_taps"] == pytest.approx(0.3, abs=1e-5)
    assert figures["lap_tap_error_max_taps"] == pytest.approx(0.0, abs=1e-5)


def test_ring_figures_count_laps_after_settle():
    figures = ring_figures(ring_table(), 10.5e-9)
    assert figures["laps_measured"] == 4
    assert figures["delta_ps"] == pytest.approx(55.0, rel=1e-6)


def test_ring_figures_forgive_disordered_first_lap():
    def swap_first_lap(rises):
        rises[3][0], rises[4][0] = rises[4][0], rises[3][0]

    figures = ring_figures(ring_table(edit=swap_first_lap), RING_SETTLE)
    assert figures["start_fundamental"] == 1
    assert figures["first_edge_ns"] == pytest.approx(1.2, rel=1e-6)


def test_ring_figures_flag_broken_second_lap():
    def drop_second_lap_edge(rises):
        rises[7] = np.delete(rises[7], 1)

    figures = ring_figures(ring_table(edit=drop_second_lap_edge), RING_SETTLE)
    assert figures["start_fundamental"] == 0
    assert figures["delta_ps"] == pytest.approx(55.0, rel=1e-6)


def test_ring_figures_first_edge_is_earliest_tap():
    def early_tap(rises):
        rises[30] = np.concatenate([[0.4e-9], rises[30]])

    figures = ring_figures(ring_table(edit=early_tap), RING_SETTLE)
    assert figures["first_edge_ns"] == pytest.approx(0.4, rel=1e-6)


def test_ring_figures_of_three_wavefronts_fail():
    def three_wavefronts(rises):
        for k in range(32):
            rises[k] = RING_FIRST + k * DELTA + RING_PERIOD / 3 * np.arange(33)

    with pytest.raises(ValueError):
        ring_figures(ring_table(edit=three_wavefronts, high=RING_PERIOD / 6), RING_SETTLE)


def flatten(table, column):
    table[column] = np.zeros_like(table["time"])


def poison(table, column):
    table[column][table["time"].size // 2] = np.nan


@pytest.mark.parametrize(
    "damage, error",
    [
        (lambda t: t.pop("v(lt5)"), KeyError),
        (lambda t: t.pop("ring_current"), KeyError),
        (lambda t: t.pop("supply"), KeyError),
        (lambda t: [flatten(t, f"v(tap{k})") for k in range(32)], ValueError),
        (lambda t: flatten(t, "v(tap0)"), ValueError),
        (lambda t: flatten(t, "v(lt3)"), ValueError),
        (lambda t: poison(t, "v(tap17)"), ValueError),
        (lambda t: t.update(time=t["time"][::-1].copy()), ValueError),
    ],
    ids=["no_lap_tap", "no_ring_current", "no_supply", "not_started", "dead_tap",
         "dead_lap_tap", "nan_tap", "time_backwards"],
)
def test_ring_figures_of_bad_table_fail(damage, error):
    table = ring_table()
    damage(table)
    with pytest.raises(error):
        ring_figures(table, RING_SETTLE)


def test_ring_figures_settle_past_end_fails():
    with pytest.raises(ValueError):
        ring_figures(ring_table(), 18e-9)


@pytest.mark.parametrize("column", ["ring_current", "taps_current"])
def test_ring_figures_nan_current_fails(column):
    table = ring_table()
    poison(table, column)
    with pytest.raises(ValueError):
        ring_figures(table, RING_SETTLE)


# buffer bench figures

@pytest.mark.parametrize(
    "rise_delay, fall_delay, rise_edge, fall_edge",
    [
        (120e-12, 90e-12, 50e-12, 80e-12),
        (90e-12, 120e-12, 80e-12, 50e-12),
    ],
)
def test_buffer_figures_known(rise_delay, fall_delay, rise_edge, fall_edge):
    figures = buffer_figures(buffer_table(rise_delay, fall_delay, rise_edge, fall_edge), 3e-9)
    print("buffer measured")
    assert figures["frequency_mhz"] == pytest.approx(300.0, rel=1e-6)
    assert figures["delay_rise_ps"] == pytest.approx(rise_delay * 1e12, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(fall_delay * 1e12, abs=0.01)
    assert figures["rise_20_80_ps"] == pytest.approx(0.6 * rise_edge * 1e12, abs=0.01)
    assert figures["fall_80_20_ps"] == pytest.approx(0.6 * fall_edge * 1e12, abs=0.01)
    assert figures["input_duty_percent"] == pytest.approx(45.0, abs=1e-4)
    duty = 45.0 + 100 * (fall_delay - rise_delay) / CLOCK_PERIOD
    assert figures["duty_percent"] == pytest.approx(duty, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(VDD * BLOCK_CURRENT * 1e3, rel=1e-4)


@pytest.mark.parametrize("settle", [3e-9, 3.9e-9, 3.965e-9, 4.3e-9])
def test_buffer_figures_ignore_edges_cut_by_settle(settle):
    # 3.9 ns cuts an input rise from its output rise, 3.965 ns cuts the output rise between 20 and 80 percent
    figures = buffer_figures(buffer_table(), settle)
    assert figures["delay_rise_ps"] == pytest.approx(120.0, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(90.0, abs=0.01)
    assert figures["rise_20_80_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["fall_80_20_ps"] == pytest.approx(48.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(VDD * BLOCK_CURRENT * 1e3, rel=1e-4)


@pytest.mark.parametrize(
    "damage, error",
    [
        (lambda t: t.pop("v(out)"), KeyError),
        (lambda t: t.pop("v(in)"), KeyError),
        (lambda t: t.pop("block_current"), KeyError),
        (lambda t: flatten(t, "v(out)"), ValueError),
        (lambda t: flatten(t, "v(in)"), ValueError),
        (lambda t: poison(t, "v(out)"), ValueError),
        (lambda t: t.update(time=t["time"][::-1].copy()), ValueError),
    ],
    ids=["no_output", "no_input", "no_current", "dead_output", "dead_input", "nan_output", "time_backwards"],
)
def test_buffer_figures_of_bad_table_fail(damage, error):
    table = buffer_table()
    damage(table)
    with pytest.raises(error):
        buffer_figures(table, 3e-9)


def test_buffer_figures_of_two_cycles_fail():
    with pytest.raises(ValueError, match="fewer than 3"):
        buffer_figures(buffer_table(stop=9.5e-9), 3e-9)


def test_buffer_figures_settle_past_end_fails():
    with pytest.raises(ValueError):
        buffer_figures(buffer_table(), 30e-9)


def test_buffer_figures_nan_current_fails():
    table = buffer_table()
    poison(table, "block_current")
    with pytest.raises(ValueError):
        buffer_figures(table, 3e-9)


# deck preparation

def test_prepare_deck_swaps_every_tap_load(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text("".join(f"xtapload{k} tap{k} vddload 0 tapload\n" for k in range(32)) + "xlapload0 lt0 vddload 0 lapload\n")
    text = prepare_deck(deck, "header.spice", "", tmp_path / "table.txt", "tapload_open")
    assert text.count(" tapload_open\n") == 32
    assert "xlapload0 lt0 vddload 0 lapload" in text
    assert prepare_deck(deck, "header.spice", "", tmp_path / "table.txt").count(" tapload\n") == 32


def test_prepare_deck_without_tap_loads_fails(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text("".join(f"xtapload{k} tap{k} vddload 0 tapload\n" for k in range(31)))
    with pytest.raises(ValueError, match="31 tap loads"):
        prepare_deck(deck, "header.spice", "", tmp_path / "table.txt", "tapload_open")
