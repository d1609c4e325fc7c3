"""Measurement reader tests."""

from pathlib import Path

import numpy as np
import pytest

from letfa.measure import (
    charge_before_edges,
    duty_cycle,
    edge_latency,
    edges_per_cycle,
    window_margin,
    lock_decision,
    mean_period_taps,
    period_change_taps,
    period_jitter_pp_taps,
    periods,
    placed_edges,
    quadrature_degrees,
    quadrature_phases_degrees,
    reference_phase_taps,
    ring_positions,
    tap_offsets,
    tap_spacing,
    taps_reached,
    worst_offset,
)
from letfa.waveform import crossings, read_table

CASES = Path(__file__).parent / "cases"
DELTA = 55e-12


def ring_edges(delta=DELTA, laps=5, start=0.3e-9, offsets=None, taps=32):
    """Return rising times of each tap of an ideal ring with optional per-tap offsets in taps."""
    offsets = np.zeros(taps) if offsets is None else np.asarray(offsets)
    lap_starts = start + taps * delta * np.arange(laps)
    return [lap_starts + (k + offsets[k]) * delta for k in range(taps)]


# tap spacing

def test_tap_spacing_of_ideal_ring():
    delta, errors = tap_spacing(ring_edges())
    assert delta == pytest.approx(DELTA, rel=1e-12)
    np.testing.assert_allclose(errors, 0.0, atol=1e-9)
    assert errors.shape == (32,)


def test_tap_spacing_errors_have_sign_and_size():
    offsets = np.zeros(32)
    offsets[5] = 0.3
    offsets[20] = -0.2
    offsets[31] = 0.45
    delta, errors = tap_spacing(ring_edges(offsets=offsets))
    assert delta == pytest.approx(DELTA, rel=1e-12)
    np.testing.assert_allclose(errors, offsets, atol=1e-9)


def test_tap_spacing_averages_laps_and_ignores_partial_ones():
    # Tap 0 period alternates 1.70 ns and 1.82 ns, mean 1.76 ns, and tap edges start before tap 0's.
    periods_ring = np.array([1.70e-9, 1.82e-9, 1.70e-9, 1.82e-9])
    lap_starts = 1e-9 + np.concatenate([[0.0], np.cumsum(periods_ring)])
    taps = [lap_starts]
    for k in range(1, 32):
        times = lap_starts[:-1] + k * periods_ring / 32 + 0.1 * DELTA
        taps.append(np.concatenate([[times[0] - periods_ring[0]], times]))
    delta, errors = tap_spacing(taps)
    assert delta == pytest.approx(1.76e-9 / 32, rel=1e-12)

    # Each lap's own period spreads its taps, so the error in mean Delta cancels over the laps.
    np.testing.assert_allclose(errors[1:], 0.1, atol=1e-9)


def test_tap_spacing_of_ngspice_pulse_as_a_two_tap_ring():
    # The 4 ns pulse rises at 1.025 ns and falls at 3.075 ns, so its complement sits 0.025 taps late.
    table = read_table(CASES / "rc_pulse.txt")
    rises = crossings(table["time"], table["in"], 0.9)
    falls = crossings(table["time"], table["in"], 0.9, rising=False)
    delta, errors = tap_spacing([rises, falls])
    assert delta == pytest.approx(2e-9, rel=1e-6)
    np.testing.assert_allclose(errors, [0.0, 0.025], atol=1e-6)
    with pytest.raises(ValueError):
        tap_spacing([rises[:1], falls])


def test_tap_spacing_missing_edge_fails():
    taps = ring_edges()
    taps[7] = np.delete(taps[7], 2)
    with pytest.raises(ValueError, match="tap 7"):
        tap_spacing(taps)


# tap offsets from a uniform ring

def test_tap_offsets_of_one_late_fall():
    # Tap 16 falls 0.16 tap late, every rise is in place and every fall sits 0.3 tap late.
    fall_offsets = np.full(32, 0.3)
    fall_offsets[16] += 0.16
    rises = ring_edges()
    falls = [times + 16 * DELTA for times in ring_edges(offsets=np.roll(fall_offsets, 16))]
    delta, rise_errors, fall_errors = tap_offsets(rises, np.roll(falls, -16, axis=0))
    assert delta == pytest.approx(DELTA, rel=1e-12)
    np.testing.assert_allclose(rise_errors, 0.0, atol=1e-9)
    expected = np.full(32, -0.005)
    expected[16] = 0.155
    np.testing.assert_allclose(fall_errors, expected, atol=1e-9)


def test_tap_offsets_early_tap_zero_moves_the_others():
    offsets = np.zeros(32)
    offsets[0] = -0.32
    delta, rise_errors, _ = tap_offsets(ring_edges(offsets=offsets), ring_edges())
    assert rise_errors[0] == pytest.approx(-0.31, abs=1e-6)
    np.testing.assert_allclose(rise_errors[1:], 0.01, atol=1e-6)


def test_tap_offsets_missing_fall_fails():
    falls = ring_edges()
    falls[9] = falls[9][:0]
    with pytest.raises(ValueError, match="tap 9"):
        tap_offsets(ring_edges(), falls)


def test_worst_offset_picks_largest_magnitude_in_either_order():
    small = (3, np.array([0.01, -0.02]), np.array([0.0, 0.015]))
    large = (7, np.array([0.0, 0.03]), np.array([-0.04, 0.0]))
    assert worst_offset([small, large]) == (pytest.approx(-0.04), 7, 0, "fall")
    assert worst_offset([large, small]) == (pytest.approx(-0.04), 7, 0, "fall")
    rise_first = (1, np.array([0.0, 0.05]), np.array([0.02, 0.0]))
    assert worst_offset([rise_first]) == (pytest.approx(0.05), 1, 1, "rise")


def test_worst_offset_refuses_garbled_input():
    with pytest.raises(ValueError):
        worst_offset([])
    with pytest.raises(ValueError, match="case 2"):
        worst_offset([(2, np.array([0.01, np.nan]), np.array([0.0, 0.0]))])
    with pytest.raises(ValueError, match="case 4"):
        worst_offset([(4, np.array([]), np.array([0.0]))])


def test_tap_spacing_bad_input_fails():
    taps = ring_edges()
    with pytest.raises(ValueError):
        tap_spacing(taps[:1])
    with pytest.raises(ValueError):
        tap_spacing([taps[0][:1]] + taps[1:])
    bad = list(taps)
    bad[3] = np.array([])
    with pytest.raises(ValueError):
        tap_spacing(bad)
    bad[3] = taps[3].copy()
    bad[3][1] = np.nan
    with pytest.raises(ValueError):
        tap_spacing(bad)


# periods and period jitter

def test_periods_known():
    np.testing.assert_allclose(periods([1.0, 3.0, 6.0]), [2.0, 3.0])


@pytest.mark.parametrize(
    "steps",
    [
        [60, 61, 60, 62.5, 59, 60],
        [59, 60, 61, 60, 60, 62.5],
        [62.5, 60, 61, 60, 60, 59],
    ],
)
def test_period_jitter_peak_to_peak_in_both_orders(steps):
    # periods in taps, spread 62.5 - 59 = 3.5 taps wherever the extremes fall
    edges = 2e-9 + np.concatenate([[0.0], np.cumsum(steps)]) * DELTA
    assert period_jitter_pp_taps(edges, DELTA) == pytest.approx(3.5, rel=1e-9)


def test_period_jitter_of_steady_clock_is_zero():
    edges = np.arange(20) * 60 * DELTA
    assert period_jitter_pp_taps(edges, DELTA) == pytest.approx(0.0, abs=1e-9)


def test_period_jitter_scales_with_delta():
    edges = np.concatenate([[0.0], np.cumsum([60, 61, 60])]) * DELTA
    assert period_jitter_pp_taps(edges, DELTA) == pytest.approx(1.0)
    assert period_jitter_pp_taps(edges, 2 * DELTA) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "edges, delta",
    [
        ([0.0, 1.0], DELTA),
        ([0.0, 2.0, 1.0, 3.0], DELTA),
        ([0.0, 1.0, 1.0, 2.0], DELTA),
        ([0.0, 1.0, np.nan, 3.0], DELTA),
        ([0.0, 1.0, 2.0], 0.0),
        ([0.0, 1.0, 2.0], -DELTA),
        ([[0.0, 1.0, 2.0]], DELTA),
    ],
)
def test_period_jitter_bad_input_fails(edges, delta):
    with pytest.raises(ValueError):
        period_jitter_pp_taps(edges, delta)


# duty cycle

def test_duty_cycle_known():
    period = 10 / 3 * 1e-9
    rises = 1e-9 + period * np.arange(8)
    falls = rises + 0.3 * period
    assert duty_cycle(rises, falls) == pytest.approx(30.0, rel=1e-9)

    # swapped edges give the complement
    assert duty_cycle(falls, rises) == pytest.approx(70.0, rel=1e-9)


def test_duty_cycle_weights_by_time():
    # Periods of 60 and 62 taps high for 30 and 32 taps, so 62 of 122 taps are high.
    rises = np.array([0.0, 60.0, 122.0, 182.0, 244.0]) * DELTA
    falls = np.array([30.0, 92.0, 152.0, 214.0]) * DELTA
    assert duty_cycle(rises, falls) == pytest.approx(100 * 124 / 244, rel=1e-9)


def test_duty_cycle_ignores_edges_outside_whole_cycles():
    rises = np.array([1.0, 3.0, 5.0])
    falls = np.array([0.5, 1.5, 3.5, 5.5])
    assert duty_cycle(rises, falls) == pytest.approx(25.0)


def test_duty_cycle_of_ngspice_pulse():
    table = read_table(CASES / "rc_pulse.txt")
    rises = crossings(table["time"], table["in"], 0.9)
    falls = crossings(table["time"], table["in"], 0.9, rising=False)
    assert duty_cycle(rises, falls) == pytest.approx(51.25, abs=1e-5)


@pytest.mark.parametrize(
    "rises, falls",
    [
        ([1.0, 3.0, 5.0], [1.5, 1.7, 3.5]),
        ([1.0, 3.0, 5.0], [1.5]),
        ([1.0, 3.0, 5.0], [0.5]),
        ([1.0], [1.5]),
        ([1.0, 3.0], []),
        ([1.0, 3.0, 5.0], [1.5, np.nan]),
    ],
)
def test_duty_cycle_bad_input_fails(rises, falls):
    with pytest.raises(ValueError):
        duty_cycle(rises, falls)


# quadrature

def test_quadrature_known():
    period = 10 / 3 * 1e-9
    clk = 0.5e-9 + period * np.arange(10)
    assert quadrature_degrees(clk, clk + period / 4) == pytest.approx(90.0, rel=1e-9)
    assert quadrature_degrees(clk, clk + period / 8) == pytest.approx(45.0, rel=1e-9)

    # swapped clocks give the other side of the circle
    assert quadrature_degrees(clk + period / 4, clk) == pytest.approx(270.0, rel=1e-9)


def test_quadrature_uses_local_period():
    steps = np.array([60.0, 61.0] * 6)
    clk = np.concatenate([[0.0], np.cumsum(steps)]) * DELTA
    clkq = clk[:-1] + steps * DELTA * 0.25
    phases = quadrature_phases_degrees(clk, clkq)
    np.testing.assert_allclose(phases, 90.0, rtol=1e-9)
    assert quadrature_degrees(clk, clkq) == pytest.approx(90.0, rel=1e-9)


def test_quadrature_mean_of_unequal_phases():
    period = 1.0
    clk = np.arange(5) * period
    clkq = clk[:-1] + np.array([0.20, 0.30, 0.25, 0.25])
    assert quadrature_degrees(clk, clkq) == pytest.approx(90.0)


def test_quadrature_ignores_clkq_outside_clk():
    clk = np.array([1.0, 2.0, 3.0])
    clkq = np.array([0.25, 1.25, 2.25, 3.25])
    assert quadrature_degrees(clk, clkq) == pytest.approx(90.0)


@pytest.mark.parametrize(
    "clk, clkq",
    [
        ([0.0, 1.0, 2.0, 3.0], [0.25, 0.5, 1.25]),
        ([0.0, 1.0, 2.0, 3.0], [0.25, 2.25]),
        ([0.0, 1.0, 2.0], [2.5]),
        ([0.0], [0.25]),
        ([0.0, 1.0, 2.0], [np.nan, 1.25]),
    ],
)
def test_quadrature_bad_input_fails(clk, clkq):
    with pytest.raises(ValueError):
        quadrature_degrees(clk, clkq)


# reference phase

def test_reference_phase_known():
    period = 10 / 3 * 1e-9
    clk = period * np.arange(40)
    ref = 0.5e-9 + 10e-9 * np.arange(12)
    phases = reference_phase_taps(ref, clk, DELTA)
    np.testing.assert_allclose(phases, (period - 0.5e-9) / DELTA, rtol=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_phase_unwraps_drift(sign):
    # The clock runs 10 ps a period slow or fast, so each reference cycle moves the phase 30 ps.
    period = 10 / 3 * 1e-9 + sign * 10e-12
    clk = 0.2e-9 + period * np.arange(700)
    ref = 20e-9 + 10e-9 * np.arange(220)
    phases = reference_phase_taps(ref, clk, DELTA)
    assert phases.size == ref.size
    first = clk[np.searchsorted(clk, ref[0])] - ref[0]
    assert phases[0] == pytest.approx(first / DELTA, rel=1e-9)
    np.testing.assert_allclose(np.diff(phases), sign * 30e-12 / DELTA, rtol=1e-6)

    # 219 steps move 6.57 ns, about two output periods
    assert phases[-1] - phases[0] == pytest.approx(sign * 219 * 30e-12 / DELTA, rel=1e-6)


def test_reference_phase_unwraps_alternating_periods():
    # Output periods of 60 and 61 taps average 181.5 taps in three, so the phase falls 0.5 taps a cycle.
    steps = np.array([60.0, 61.0] * 400) * DELTA
    clk = np.concatenate([[0.0], np.cumsum(steps)])
    ref = 1e-9 + np.arange(200) * 182.0 * DELTA
    phases = reference_phase_taps(ref, clk, DELTA)
    assert phases.size == ref.size
    assert np.max(np.abs(np.diff(phases))) < 2.0
    assert phases[-1] - phases[0] == pytest.approx(-199 * 0.5, abs=1.0)


def test_reference_phase_drops_rises_past_the_clock():
    clk = np.arange(10) * 1.0
    ref = np.array([0.5, 3.5, 6.5, 9.5, 12.5])
    phases = reference_phase_taps(ref, clk, 0.25)
    np.testing.assert_allclose(phases, [2.0, 2.0, 2.0])


@pytest.mark.parametrize(
    "ref, clk, delta",
    [
        ([5.0], [0.0, 1.0], 0.1),
        ([0.5, 0.2], [0.0, 1.0, 2.0], 0.1),
        ([0.5], [0.0], 0.1),
        ([0.5], [0.0, 1.0, 2.0], 0.0),
        ([np.nan], [0.0, 1.0, 2.0], 0.1),
    ],
)
def test_reference_phase_bad_input_fails(ref, clk, delta):
    with pytest.raises(ValueError):
        reference_phase_taps(ref, clk, delta)


# lock decision

def test_lock_decision_steady_phase_locks():
    phases = 40.0 + 0.5 * np.sin(np.arange(40))
    locked, details = lock_decision(phases)
    assert locked
    assert details["mean_taps"] == pytest.approx(phases[-16:].mean())
    assert details["spread_taps"] < 1.0
    assert details["window"] == 16


def test_lock_decision_judges_only_the_last_window():
    phases = np.concatenate([np.linspace(0.0, 40.0, 30), np.full(16, 40.0)])
    locked, details = lock_decision(phases)
    assert locked
    locked, details = lock_decision(phases, window=20)
    assert not locked


@pytest.mark.parametrize("position", [0, 15])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_decision_outlier_anywhere_unlocks(position, sign):
    phases = np.full(16, 20.0)
    phases[position] += sign * 3.5
    locked, details = lock_decision(phases, drift=2.0)
    assert not locked
    assert details["worst_index"] == position
    assert details["spread_taps"] == pytest.approx(3.5 * 15 / 16)


def test_lock_decision_spread_limit_is_inclusive():
    phases = np.full(16, 20.0)
    phases[6], phases[9] = 24.0, 16.0
    locked, details = lock_decision(phases, spread=4.0)
    assert details["spread_taps"] == pytest.approx(4.0)
    assert details["drift_taps"] == pytest.approx(0.0)
    assert locked
    locked, _ = lock_decision(phases, spread=3.99)
    assert not locked


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_lock_decision_drift_sign_and_size(slope):
    # last quarter mean minus first quarter mean of a ramp is 12 cycles of slope
    phases = 30.0 + slope * np.arange(16)
    locked, details = lock_decision(phases)
    assert details["drift_taps"] == pytest.approx(12 * slope)
    assert not locked
    locked, _ = lock_decision(phases, drift=1.3)
    assert locked


def test_lock_decision_too_few_phases_fails():
    with pytest.raises(ValueError):
        lock_decision(np.zeros(15))
    with pytest.raises(ValueError):
        lock_decision(np.zeros(40), window=3)
    with pytest.raises(ValueError):
        lock_decision(np.concatenate([np.zeros(20), [np.nan]]))
    with pytest.raises(ValueError):
        lock_decision(np.zeros((4, 16)))


# edges per reference cycle

def test_edges_per_cycle_counts_three():
    ref = 1e-9 + 10e-9 * np.arange(5)
    clk = 2.6e-9 + 3.3333e-9 * np.arange(12)
    assert edges_per_cycle(ref, clk).tolist() == [3, 3, 3, 3]


def test_edges_per_cycle_sees_a_missing_and_an_extra_edge():
    ref = 1e-9 + 10e-9 * np.arange(4)
    clk = 2.6e-9 + 3.3333e-9 * np.arange(9)
    missing = np.delete(clk, 4)
    assert edges_per_cycle(ref, missing).tolist() == [3, 2, 3]
    extra = np.sort(np.append(clk, 19.5e-9))
    assert edges_per_cycle(ref, extra).tolist() == [3, 4, 3]


def test_edges_per_cycle_counts_an_edge_on_the_reference_rise_in_its_cycle():
    assert edges_per_cycle([0.0, 1.0, 2.0], [1.0, 1.5]).tolist() == [0, 2]


@pytest.mark.parametrize("ref, clk", [([1.0], [0.5]), ([1.0, 0.5], [0.7]), ([0.0, 1.0], [0.6, 0.2]),
                                      ([0.0, 1.0], [np.nan])])
def test_edges_per_cycle_bad_input_fails(ref, clk):
    with pytest.raises(ValueError):
        edges_per_cycle(ref, clk)


def test_edges_per_cycle_offset_keeps_aligned_edges_off_the_boundaries():
    # clk rises 0.1 ns before each reference rise: a window starting at the reference rise
    # loses the last one when the phase moves, a window half an output period on keeps it
    ref = 10e-9 * np.arange(5)
    clk = -0.1e-9 + 10e-9 / 3 * np.arange(1, 16)
    late = clk + 0.2e-9 * (clk > 20e-9)
    assert edges_per_cycle(ref, late).tolist() == [3, 3, 2, 3]
    half = 10e-9 / 6
    assert edges_per_cycle(ref, late, offset=half).tolist() == [3, 3, 3, 3]
    assert edges_per_cycle(ref, late, offset=-half).tolist() == [2, 3, 3, 3]


def test_edges_per_cycle_offset_moves_the_windows_the_right_way():
    # one rise at 1.2: in the second window [1.0, 2.0) with no offset, in the first [0.5, 1.5)
    # for +0.5, and in the second [0.5, 1.5) for -0.5, whose first window is [-0.5, 0.5)
    assert edges_per_cycle([0.0, 1.0, 2.0], [1.2]).tolist() == [0, 1]
    assert edges_per_cycle([0.0, 1.0, 2.0], [1.2], offset=0.5).tolist() == [1, 0]
    assert edges_per_cycle([0.0, 1.0, 2.0], [1.2], offset=-0.5).tolist() == [0, 1]


@pytest.mark.parametrize("offset", [1.0, -1.5, np.nan, np.inf])
def test_edges_per_cycle_offset_outside_a_cycle_fails(offset):
    with pytest.raises(ValueError):
        edges_per_cycle([0.0, 1.0, 2.0], [0.5], offset=offset)


def test_window_margin_known_answer():
    ref = [0.0, 1.0, 2.0]
    assert window_margin(ref, [0.3, 1.9]) == pytest.approx(0.1)
    assert window_margin(ref, [0.45, 1.2], offset=0.4) == pytest.approx(0.05)
    assert window_margin(ref, [0.8, 1.2], offset=0.4) == pytest.approx(0.2)
    assert window_margin(ref, [0.7, 1.0], offset=0.4) == pytest.approx(0.3)


def test_window_margin_bad_input_fails():
    with pytest.raises(ValueError):
        window_margin([0.0, 1.0], [1.5])
    with pytest.raises(ValueError):
        window_margin([0.0, 1.0], [0.5, 0.2])


# period change after a step

def clock(periods_taps, start=0.0, delta=DELTA):
    return start + delta * np.concatenate(([0.0], np.cumsum(periods_taps)))


def test_mean_period_known():
    edges = clock([59.0, 59.25, 59.125, 59.5])
    assert mean_period_taps(edges, DELTA, -1.0, 1.0) == pytest.approx(59.21875)
    assert mean_period_taps(edges, DELTA, edges[1], edges[3]) == pytest.approx(59.1875)
    assert mean_period_taps(edges, 2 * DELTA, -1.0, 1.0) == pytest.approx(59.21875 / 2)


@pytest.mark.parametrize("after, sign", [(58.5, -1), (59.75, 1)])
def test_period_change_sign_and_size(after, sign):
    edges = clock([59.125] * 12 + [after] * 9)
    split = edges[12]
    change = period_change_taps(edges, DELTA, (0.0, split), (split, edges[-1]))
    assert change == pytest.approx(after - 59.125)
    assert np.sign(change) == sign


def test_period_change_of_a_steady_clock_is_zero():
    edges = clock([59.0, 59.125] * 10)
    change = period_change_taps(edges, DELTA, (0.0, edges[8]), (edges[10], edges[18]))
    assert change == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("window", [(0.0, 0.0), (5.0, 4.0), (1.0, 1.0 + 1e-12)])
def test_mean_period_empty_window_fails(window):
    with pytest.raises(ValueError):
        mean_period_taps(clock([59.0] * 4), DELTA, *window)


# taps that edges end on

def test_taps_reached_known():
    tap0 = 0.2e-9 + 32 * DELTA * np.arange(8)
    wanted = [3, 10, 17, 24, 31, 6, 13]
    edges = tap0[1] + (np.array(wanted) + 32 * np.array([0, 0, 0, 0, 0, 1, 1]) + 8.37) * DELTA
    assert taps_reached(edges, tap0).tolist() == [(tap + 8) % 32 for tap in wanted]
    assert len(set(taps_reached(edges, tap0).tolist())) == 7


def test_taps_reached_with_a_latency_near_half_a_tap():
    tap0 = 32 * DELTA * np.arange(6)
    rng = np.random.default_rng(5)
    wanted = np.array([2, 9, 16, 23, 30, 37, 44, 51])
    edges = tap0[0] + (wanted + 4.5 + rng.uniform(-0.05, 0.05, wanted.size)) * DELTA
    reached = taps_reached(edges, tap0)
    assert np.all(np.diff(reached) % 32 == 7)
    assert len(set(reached.tolist())) == 8


def test_taps_reached_same_tap_counts_once():
    tap0 = 32 * DELTA * np.arange(6)
    edges = tap0[:4] + 12.2 * DELTA
    assert len(set(taps_reached(edges, tap0).tolist())) == 1


def test_taps_reached_follows_each_lap():
    # a slower lap must not move the taps of its edges
    tap0 = np.cumsum([0.0, 32 * DELTA, 32 * 1.1 * DELTA, 32 * DELTA])
    edges = np.array([tap0[0] + 5 * DELTA, tap0[1] + 5 * 1.1 * DELTA, tap0[2] + 5 * DELTA])
    assert taps_reached(edges, tap0).tolist() == [5, 5, 5]


@pytest.mark.parametrize("edges, tap0", [([0.5e-9], [1e-9, 3e-9]), ([5e-9], [1e-9, 3e-9]),
                                         ([2e-9], [1e-9]), ([2e-9, 1.5e-9], [1e-9, 3e-9])])
def test_taps_reached_bad_input_fails(edges, tap0):
    with pytest.raises(ValueError):
        taps_reached(edges, tap0)


# ring position from tap 0

def test_ring_positions_known():
    tap0 = 0.3e-9 + 32 * DELTA * np.arange(5)
    instants = tap0[0] + np.array([0.0, 10.25, 74.25, 127.5]) * DELTA
    assert ring_positions(instants, tap0) == pytest.approx([0.0, 10.25, 74.25, 127.5], abs=1e-9)


def test_ring_positions_follow_each_lap():
    # the second lap is 10% slower, so a quarter of it is 8 taps, not 8.8
    tap0 = np.cumsum([0.5e-9, 32 * DELTA, 32 * 1.1 * DELTA, 32 * DELTA])
    instants = np.array([tap0[1] + 8 * 1.1 * DELTA, tap0[2] + 8 * DELTA])
    assert ring_positions(instants, tap0) == pytest.approx([40.0, 72.0], abs=1e-9)


def test_ring_positions_in_any_order():
    tap0 = 32 * DELTA * np.arange(4)
    instants = np.array([70.0, 3.5]) * DELTA
    assert ring_positions(instants, tap0) == pytest.approx([70.0, 3.5], abs=1e-9)


@pytest.mark.parametrize("instants, tap0", [([0.5e-9], [1e-9, 3e-9]), ([3e-9], [1e-9, 3e-9]),
                                            ([2e-9], [1e-9]), ([2e-9], [1e-9, 3e-9, 2e-9]),
                                            ([np.nan], [1e-9, 3e-9]), ([], [1e-9, 3e-9])])
def test_ring_positions_bad_input_fails(instants, tap0):
    with pytest.raises(ValueError):
        ring_positions(instants, tap0)


# edges placed on the ring

def test_placed_edges_known():
    errors = np.zeros(32)
    errors[3], errors[5] = 0.25, -0.5
    placed = placed_edges(np.array([3, 35, 37, 64]), errors, 9.5)
    np.testing.assert_allclose(placed, [12.75, 44.75, 46.0, 73.5])


def test_placed_edges_take_each_tap_by_position():
    # a ring of two taps with unequal errors, in both orders
    assert list(placed_edges(np.array([0, 1]), [0.1, 0.3])) == pytest.approx([0.1, 1.3])
    assert list(placed_edges(np.array([0, 1]), [0.3, 0.1])) == pytest.approx([0.3, 1.1])


def test_placed_edges_give_quadrature_and_duty():
    # B and QB 15 taps apart in 60-tap periods, A 30 taps after B, QA 29 after QB
    errors = np.zeros(32)
    rises = np.arange(0, 600, 60)
    clk = placed_edges(rises, errors)
    clkq = placed_edges(rises + 15, errors, 0.5)
    assert quadrature_degrees(clk, clkq) == pytest.approx(93.0)
    assert duty_cycle(clkq, placed_edges(rises[:-1] + 44, errors, 0.5)) == pytest.approx(100 * 29 / 60)


@pytest.mark.parametrize(
    "positions, errors, latency",
    [
        (np.array([1.5, 2.5]), np.zeros(32), 0.0),
        (np.array([3, 2]), np.zeros(32), 0.0),
        (np.array([], dtype=int), np.zeros(32), 0.0),
        (np.array([1, 2]), np.zeros(1), 0.0),
        (np.array([1, 2]), np.full(32, np.nan), 0.0),
        (np.array([1, 2]), np.zeros(32), np.inf),
    ],
)
def test_placed_edges_bad_input_fails(positions, errors, latency):
    with pytest.raises(ValueError):
        placed_edges(positions, errors, latency)


# latency of an output edge after its reference

def test_edge_latency_takes_the_edge_before_not_the_nearest():
    references = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert edge_latency(references[1:] - 0.1e-9, references) == pytest.approx(0.9e-9)
    assert edge_latency(references + 0.3e-9, references) == pytest.approx(0.3e-9)


def test_edge_latency_skips_outputs_before_the_first_reference():
    references = np.array([1.0, 2.0, 3.0]) * 1e-9
    outputs = np.array([0.5, 1.2, 2.4]) * 1e-9
    assert edge_latency(outputs, references) == pytest.approx(0.3e-9)


def test_edge_latency_needs_an_output_after_a_reference():
    assert edge_latency(np.array([0.5e-9, 0.7e-9]), np.array([0.6e-9])) == pytest.approx(0.1e-9)
    with pytest.raises(ValueError, match="no output edge"):
        edge_latency(np.array([0.5e-9, 0.55e-9]), np.array([0.6e-9]))
    with pytest.raises(ValueError):
        edge_latency(np.array([]), np.array([0.6e-9]))
    with pytest.raises(ValueError):
        edge_latency(np.array([0.5e-9, np.nan]), np.array([0.1e-9]))
    with pytest.raises(ValueError):
        edge_latency(np.array([0.5e-9, 0.7e-9]), np.array([]))


def test_charge_before_edges_takes_the_lead_before_each_edge():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.array([3e-9, 7e-9])

    # 1 mA for 200 ps before each edge and 3 mA for 200 ps after it
    current = np.zeros_like(time)
    for edge in edges:
        current[(time >= edge - 200e-12) & (time < edge)] = 1e-3
        current[(time >= edge) & (time < edge + 200e-12)] = 3e-3
    assert charge_before_edges(time, current, edges, 100e-12) == pytest.approx(0.1e-12, rel=1e-3)
    assert charge_before_edges(time, -current, edges, 100e-12) == pytest.approx(-0.1e-12, rel=1e-3)


def test_charge_before_edges_averages_unequal_edges():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, 2e-3, 4e-3)
    assert charge_before_edges(time, current, [3e-9, 8e-9], 100e-12) == pytest.approx(0.3e-12, rel=1e-3)
    with pytest.raises(ValueError):
        charge_before_edges(time, current, [8e-9, 3e-9], 100e-12)


def test_charge_before_edges_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        charge_before_edges(time, np.zeros(11), [], 100e-12)
    with pytest.raises(ValueError):
        charge_before_edges(time, np.zeros(10), [0.5e-9], 100e-12)
    with pytest.raises(ValueError):
        charge_before_edges(time, np.full(11, np.nan), [0.5e-9], 100e-12)
    with pytest.raises(ValueError):
        charge_before_edges(time, np.zeros(11), [0.05e-9], 100e-12)
