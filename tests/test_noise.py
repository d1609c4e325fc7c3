# Noise budget tests

import math
from pathlib import Path

import numpy as np
import pytest

from letfa import model, noise

CASES = Path(__file__).parent / "cases"


def test_first_order_loop_bandwidth():
    # Kp alone, no latency: H = g/(z - 1 + g), whose -3 dB point is known in closed form.
    gain = 6 * 0.05
    cosine = 1 - gain**2 / (2 * (1 - gain))
    expected = math.acos(cosine) / (2 * math.pi) * 100e6
    bandwidth, peaking = model.bandwidth_and_peaking(kp=0.05, ki=0.0, latency=0.0)
    assert bandwidth == pytest.approx(expected, rel=5e-3)
    assert peaking < 0.01


def test_high_pass_is_one_minus_closed_loop():
    frequency = np.array([1e4, 3e6, 40e6])
    closed = model.closed_loop(frequency, latency=2.5)
    assert np.allclose(noise.loop_high_pass(frequency, 2.5), np.abs(1 - closed) ** 2)
    assert noise.loop_high_pass(frequency[:1], 2.5)[0] < 1e-4


def test_white_density_integrates_to_known_rms():
    frequency = np.geomspace(1e3, 1e9, 50)
    level = 4e-30
    assert noise.band_rms(frequency, np.full(50, level), 1e4, 50e6) == pytest.approx(
        math.sqrt(level * (50e6 - 1e4)), rel=1e-3)

    # a 1/f^2 density: integral of a/f^2 from f1 to f2 is a (1/f1 - 1/f2)
    assert noise.band_rms(frequency, 1e-18 / frequency**2, 1e4, 1e6) == pytest.approx(
        math.sqrt(1e-18 * (1e-4 - 1e-6)), rel=1e-3)


def test_band_outside_grid_fails():
    frequency = np.geomspace(1e5, 1e9, 20)
    with pytest.raises(ValueError):
        noise.band_rms(frequency, np.ones(20), 1e4, 1e6)
    with pytest.raises(ValueError):
        noise.band_rms(frequency, np.ones(20), 1e6, 1e5)


def test_periodogram_of_white_samples():
    rng = np.random.default_rng(3)
    rate = 100e6
    samples = rng.normal(0, 2e-12, 1 << 14)
    frequency, density = noise.periodogram(samples, rate)
    assert np.mean(density[1:-1]) == pytest.approx(2 * (2e-12) ** 2 / rate, rel=0.05)
    assert noise.periodogram_rms(frequency, density, 0, rate / 2) == pytest.approx(2e-12, rel=0.05)
    assert noise.periodogram_rms(frequency, density, rate / 4, rate / 2) == pytest.approx(
        2e-12 / math.sqrt(2), rel=0.05)


def test_periodogram_of_a_tone():
    rate = 100e6
    time = np.arange(1 << 13) / rate
    frequency, density = noise.periodogram(3e-12 * np.sin(2 * np.pi * 1.2e6 * time), rate)
    assert noise.periodogram_rms(frequency, density, 1e6, 1.5e6) == pytest.approx(
        3e-12 / math.sqrt(2), rel=0.02)
    assert noise.periodogram_rms(frequency, density, 2e6, 50e6) < 1e-13


def test_kick_sensitivity_known_shifts():
    period = 1.8e-9
    kicks = 10e-9 + (3 + 1 / 8) * period * np.arange(8)
    phases = (kicks / period) % 1
    shifts = 1e-12 * np.array([0.5, -1.0, 2.0, 0.0, -0.25, 1.5, -2.0, 0.75])
    rises = period * np.arange(40)
    offset = np.zeros(40)
    for kick, shift in zip(kicks, shifts):
        offset[rises > kick] += shift
    found_phase, found, fitted = noise.kick_sensitivity(rises + offset, kicks, -2e-15, period)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert np.allclose(found, shifts / -2e-15, atol=1e-3 / 2e-15 * 1e-12)
    assert np.allclose(found_phase, phases, atol=0.02)


def test_kick_sensitivity_with_several_kinds_of_crossing():
    # kicks a little over a period apart, read from rises and from falls half a period later
    period = 2.0e-9
    kicks = 9.3e-9 + (1 + 1 / 10) * period * np.arange(10)
    shifts = 1e-12 * np.linspace(-2, 3, 10)
    rises = period * np.arange(30)
    falls = rises + 0.5 * period
    moved = []
    for times in (rises, falls):
        offset = np.zeros(times.size)
        for kick, shift in zip(kicks, shifts):
            offset[times > kick] += shift
        moved.append(times + offset)
    phases, found, fitted = noise.kick_sensitivity(moved, kicks, 1e-15, period, settle=0.3)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert np.allclose(found * 1e-15, shifts, atol=1e-15)
    assert np.allclose(phases, (kicks / period) % 1, atol=0.01)

    # rises alone leave windows with no crossing
    with pytest.raises(ValueError):
        noise.kick_sensitivity(moved[:1], kicks, 1e-15, period, settle=0.3)


def test_kick_sensitivity_rejects_missing_rises():
    period = 1.8e-9
    rises = period * np.arange(40)
    kicks = 10e-9 + 3.1 * period * np.arange(8)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(np.delete(rises, 20), kicks, 1e-15, period)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(rises[:10], kicks, 1e-15, period)


def test_ring_density_white_and_slow_sources():
    frequency = np.array([1e4, 1e6, 1e9])
    sensitivity = np.array([1e3, -1e3, 3e3, 1e3])
    white = np.full((4, 3), 1e-24)
    density = noise.ring_time_psd(frequency, sensitivity, white, 1e9, nodes=1)
    # white: mean of h^2 S over the cycle
    assert density * (2 * np.pi * frequency) ** 2 == pytest.approx(np.full(3, 3e6 * 1e-24))

    # the same source with a flicker part only counts the cycle mean of h sqrt(S)
    flicker = white * np.array([1e4, 1e2, 1])
    density = noise.ring_time_psd(frequency, sensitivity, flicker, 1e9, nodes=32)
    expected = 32 * (1e6 * 1e-24 * np.array([1e4, 1e2, 1]) + 2e6 * 1e-24)
    assert density * (2 * np.pi * frequency) ** 2 == pytest.approx(expected)


def test_read_noise_case():
    frequency, density = noise.read_noise(CASES / "noise_white.txt")
    assert frequency[0] == 1e3 and frequency.size == 12
    assert np.allclose(density, 4e-24)


def test_read_noise_garbled_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "noise_white.txt").read_text().replace("2e-12", "nan", 1))
    with pytest.raises(ValueError):
        noise.read_noise(path)
    path.write_text("frequency onoise_spectrum\n1e3 2e-12\n")
    with pytest.raises(ValueError):
        noise.read_noise(path)
    with pytest.raises(ValueError):
        noise.read_noise(tmp_path / "missing.txt")


def test_measured_tdc_ideal_and_moved():
    ideal = noise.MeasuredTdc(np.zeros(64))
    for position in np.random.default_rng(5).uniform(0, 4000, 3000):
        assert ideal(position) == model.tdc_sample(position)

    # a boundary moved late by 0.2 tap keeps the lower reading longer
    offsets = np.zeros(64)
    offsets[7] = 0.2 * 64 / 63
    moved = noise.MeasuredTdc(offsets)
    shift = offsets.mean()
    assert moved(32 * 5 + 3.5 + 0.1 - shift) == (64 * 5 + 6) % 4096
    assert moved(32 * 5 + 3.5 + 0.25) == (64 * 5 + 7) % 4096
    with pytest.raises(ValueError):
        noise.MeasuredTdc(np.zeros(63))


def test_boundary_offsets_place_each_flop():
    flops = np.zeros((32, 2))
    flops[0] = (0.1, -0.2)
    flops[16] = (0.3, 0.4)
    offsets = noise.boundary_offsets(flops)
    assert offsets[0] == 0.1 and offsets[32] == -0.2
    assert offsets[1] == 0.3 and offsets[33] == 0.4
    assert np.count_nonzero(offsets) == 4


def test_tdc_wander_halves_with_half_taps():
    # Whole-tap boundaries (half-tap flops read like their neighbours) double the worst wander
    # over the fraction of N, which lies near whole and half N. At one fraction the ratio swings
    # with the loop gain.
    delta = 70e-12
    whole_offsets = np.zeros(64)
    whole_offsets[1::2] = -0.5
    low = high = 0.0
    for taps in (182.003, 182.01, 182.497, 182.27):
        half = noise.tdc_wander(taps, delta, cycles=3000)
        whole = noise.tdc_wander(taps, delta, cycles=3000,
                                 tdc_reading=noise.MeasuredTdc(whole_offsets))
        low = max(low, noise.periodogram_rms(half["frequency"], half["density"], 1e4, 50e6))
        high = max(high, noise.periodogram_rms(whole["frequency"], whole["density"], 1e4, 50e6))
    assert high > 1.5 * low
    # the fraction pattern and the sigma-delta stay within a tap and an eighth
    assert delta / 2 < half["dj_pp_s"] <= (1 + 2 / 16) * delta + 1e-15
    assert set(np.unique(half["periods_taps"])) <= {60.0, 61.0}


def test_lock_time_counts_the_sequencer():
    cycles = noise.lock_time_cycles(182.3, [3.1, 17.9])
    assert all(value is not None for value in cycles)
    # ring start, measurement and the 32 locked samples at the least
    assert min(cycles) >= 8 + 9 + 32
    assert max(cycles) < 200


def test_period_histogram_spread():
    counts, wide = noise.period_histogram([60.0, 61.0, 60.0, 61.0])
    assert counts == {60: 2, 61: 2} and not wide
    assert noise.period_histogram([61.0, 60.0, 62.0])[1]
    with pytest.raises(ValueError):
        noise.period_histogram([60.0, 60.5])


def test_cycle_weights_in_any_order():
    assert np.allclose(noise.cycle_weights([0, 0.25, 0.5, 0.75]), 0.25)
    assert np.allclose(noise.cycle_weights([0, 0.1, 0.5]), [0.3, 0.25, 0.45])
    assert np.allclose(noise.cycle_weights([0.5, 0.1, 0]), [0.45, 0.25, 0.3])


def test_bias_points_follow_the_cycle():
    time = np.linspace(0, 4e-9, 401)
    points = noise.bias_points(time, {"ramp": time * 1e9}, 1e-9, 2e-9, [0, 0.25, 0.5])
    assert np.allclose(points["ramp"], [1.0, 1.5, 2.0])
    with pytest.raises(ValueError):
        noise.bias_points(time, {"ramp": time}, 3e-9, 2e-9, [0.75])


def test_ring_density_weights_pick_the_points():
    frequency = np.array([1e6])
    sensitivity = np.array([2e3, 0.0])
    psd = np.array([[1e-24], [9e-24]])
    density = noise.ring_time_psd(frequency, sensitivity, psd, 1e6, nodes=1, weights=[3, 1])
    assert density[0] * (2 * np.pi * 1e6) ** 2 == pytest.approx(0.75 * 4e6 * 1e-24)
    with pytest.raises(ValueError):
        noise.ring_time_psd(frequency, sensitivity, psd, 1e6, weights=[1, -1])
