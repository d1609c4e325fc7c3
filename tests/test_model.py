# Bit-true loop model tests

import math

import numpy as np
import pytest

from letfa import model, tdc


def test_tdc_sample_matches_decoder():
    rng = np.random.default_rng(7)
    for p in rng.uniform(0, 4096, 400):
        code = tdc.ideal_code(p)
        lap0, lap16 = tdc.ideal_counters(p)
        assert model.tdc_sample(p) == tdc.position_half_taps(code, lap0, lap16)


def test_quarter_offsets():
    # 2*CN whole: a whole-tap offset of round(CN/2)
    assert model.quarter(19 * 16 + 8) == 10 * 16
    assert model.quarter(19 * 16) == 10 * 16
    assert model.quarter(18 * 16) == 9 * 16
    assert model.quarter(18 * 16 + 8) == 9 * 16

    # otherwise CN/2 on the sixteenth grid, rounded up at a half
    assert model.quarter(30 * 16 + 5) == 15 * 16 + 3
    assert model.quarter(30 * 16 + 6) == 15 * 16 + 3
    for word in range(15 * 16, 66 * 16):
        assert abs(model.quarter(word) - word / 2) <= (8 if word % 8 == 0 else 0.5)


def test_word_bounds():
    low, high = model.word_bounds(182)
    assert abs(low / 16 - 182 / 7.6) < 1 / 16
    assert abs(high / 16 - 182 / 4.5) < 1 / 16


def test_first_target_follows_a_reference_edge_by_cn():
    for taps, start in ((100.0, 0.0), (182.0, 77.3), (294.0, 3.7), (340.0, 1000.55)):
        preset = int(round(16 * taps / 6))
        ring = model.ring_cycles(taps, 60)
        loop = model.Loop(ring, preset, int(taps), start)
        run = loop.run(20)

        # CN after the reference edge less whole periods, less the TDC's half tap, after run
        periods = model.start_periods(int(taps), preset)
        lead = run.edge[0] / 16 - loop.ring.rising[model.START_DELAY] + 2 * periods * preset / 16
        assert preset / 16 - 0.5 < lead <= preset / 16
        after_run = run.edge[0] / 16 - loop.ring.falling[model.RUN_HALF_CYCLES // 2]
        assert 72.0 <= after_run + 0.5 and after_run < 249.0
        assert after_run == pytest.approx(model.start_lead(int(taps), preset), abs=0.5)


def test_start_lead():
    # N/2 + CN from run at tt's N = 176 and the preset 29.4375
    assert model.start_periods(176, 471) == 0
    assert model.start_lead(176, 471) == pytest.approx(88 + 29.4375)

    # one period more at N = 100, two with the clamp's smallest word there
    assert model.start_periods(100, 267) == -1
    assert model.start_lead(100, 267) == pytest.approx(50 + 3 * 267 / 16)
    assert model.start_periods(100, 210) == -2
    assert model.start_lead(100, 210) == pytest.approx(50 + 5 * 210 / 16)

    # one period less at CN 64.5 from N = 273
    assert model.start_periods(272, 1032) == 0
    assert model.start_periods(273, 1032) == 1
    assert model.start_lead(294, 1032) == pytest.approx(147 - 64.5)

    # the least leads themselves, and one sixteenth under them
    assert model.start_periods(200, 448) == 1 and model.start_lead(200, 448) == 72.0
    assert model.start_periods(200, 449) == 0
    assert model.start_periods(130, 320) == 0 and model.start_lead(130, 320) + 2 * 320 / 16 == 125.0
    assert model.start_periods(130, 319) == -1


def test_first_targets_keep_the_start_pulse_and_second_sub_paths_their_time():
    # every N and word of the clamp: the adder after the start pulse, and each second
    # sub-path's first gate flop 62 taps after the start pulse
    for taps in range(100, 341):
        low, high = model.word_bounds(taps)
        for word in range(low, high + 1):
            lead = model.start_lead(taps, word)
            assert lead >= 72
            assert lead + 2 * word / 16 >= 125


@pytest.mark.xfail(strict=True, reason="listed miss: at N = 239 to 258 and CN 51.5 to 57.3, the "
                   "top of the clamp, 72 taps to 252 less 1.5 CN is narrower than an output "
                   "period, so QA's first target lies up to 272 taps after run (review Q2)")
def test_first_targets_stay_inside_one_register_turn_over_the_clamp():
    for taps in range(100, 341):
        low, high = model.word_bounds(taps)
        for word in range(low, high + 1):
            qa = model.start_lead(taps, word) + (word + model.quarter(word)) / 16
            assert qa < 252, f"N {taps}, CN {word / 16}"


def test_first_targets_stay_inside_one_register_turn():
    # QA's first target at the largest word, CN 64.5 at fast, against 252 taps after run
    for taps, start in ((294.0, 3.7), (340.0, 1000.55)):
        preset = 16 * 64 + 8
        loop = model.Loop(model.ring_cycles(taps, 60), preset, int(taps), start)
        loop.start()
        run_position = loop.ring.falling[model.RUN_HALF_CYCLES // 2]
        qa = loop.target["qa"] / 16 - run_position
        assert qa < 252


@pytest.mark.parametrize("taps", [100.0, 117.0, 179.0, 182.0, 224.0, 250.0, 294.0, 340.0])
def test_start_at_lock_point(taps):
    preset = int(round(16 * taps / 6))
    for start in (0.0, 77.3, 1000.55):
        ring = model.ring_cycles(taps, 60)
        loop = model.Loop(ring, preset, int(taps), start)
        run = loop.run(200)

        # A first target 3 CN after the reference edge lies past its falling edge at N/6, so the
        # first sample takes the next edge. The samples read the preset's rounding once for each
        # reference cycle after START_DELAY, and lock opens at the first.
        periods = model.start_periods(int(taps), preset)
        assert run.sample_cycle[0] == model.START_DELAY + (periods < 0)
        for n in range(3):
            cycles = run.sample_cycle[n] - model.START_DELAY
            assert run.sample_cycle[n] == run.sample_cycle[0] + n
            assert run.phase[n] == pytest.approx(cycles * (taps - 6 * preset / 16))
        assert model.lock_cycle(run, hold=20) == run.sample_cycle[0]


def test_start_with_fractional_n():
    # cfg_n is whole, so the start carries 3*(N - cfg_n) besides the TDC's half tap
    for taps in (117.4, 181.7137, 182.3, 294.49):
        preset = int(round(16 * taps / 6))
        run = model.simulate(taps, cycles=60, preset=preset, start_position=41.2)
        bound = abs(taps - 6 * preset / 16) + 3 * abs(taps - round(taps)) + 0.5
        assert abs(run.phase[0]) <= bound


def test_start_with_low_preset():
    # the first sample still reads zero, and the second the whole word error
    run = model.simulate(182.0, cycles=60, preset=465, start_position=0.3)
    assert run.sample_cycle[0] == model.START_DELAY
    assert run.phase[0] == 0.0
    assert run.phase[1] == pytest.approx(182 - 6 * 465 / 16)


def test_locks_at_exact_n():
    run = model.simulate(182.0, cycles=400, start_position=1000.3)
    lock = model.lock_cycle(run)
    assert lock is not None and lock < 150
    settled = run.word[-600:] / 16
    assert abs(settled.mean() - 182 / 6) < 0.005
    assert set(np.unique(run.word[-600:])) <= {485, 486}
    assert np.abs(run.phase[-100:]).max() <= 1.0


def test_locks_from_two_percent_word_error():
    for sign in (-1, 1):
        preset = int(round(16 * 182 / 6 * (1 + 0.02 * sign)))
        run = model.simulate(182.0, cycles=400, preset=preset, start_position=517.8)
        assert model.lock_cycle(run) is not None
        assert abs(run.word[-600:].mean() / 16 - 182 / 6) < 0.005


def test_frequency_step_settles():
    run = model.simulate(182.0, cycles=600, step=0.02, step_cycle=200, start_position=77.1)
    cycles = np.asarray(run.sample_cycle[:run.phase.size])
    before = run.phase[(cycles > 150) & (cycles < 200)]
    assert np.abs(before).max() <= 2.0

    # The ring speeds up, so the phase error goes positive. Its peak stays inside the wrap
    # at CN, and the slow closed-loop pole (about 70 cycles) sets the tail.
    transient = run.phase[(cycles > 200) & (cycles < 260)]
    assert 15.0 < transient.max() < 182 * 1.02 / 6
    assert np.abs(run.phase[cycles > 470]).max() <= 1.5
    assert abs(run.word[-300:].mean() / 16 - 182 * 1.02 / 6) < 0.005


def test_drift_leaves_static_error():
    # The PI loop: a ramp in N leaves phi = drift / (6 Ki) in lock.
    drift = 0.001
    run = model.simulate(182.0, cycles=600, drift=drift, start_position=3.0)
    expected = drift / (6 * model.KI)
    assert abs(run.phase[-150:].mean() - expected) < 0.25
    assert not run.rule_on.any() and not run.drift.any()


def test_drift_integrator_takes_out_the_ramp():
    # The drift register ends where its term alone ramps the word, 16 drift / (6 Ki g).
    drift = 0.001
    run = model.simulate(182.0, cycles=900, drift=drift, start_position=3.0, enhanced=True)
    assert abs(run.phase[-150:].mean()) < 0.1
    expected = model.FRACTION * drift / (6 * model.KI * model.DRIFT)
    assert run.drift[-1] == pytest.approx(expected, rel=0.05)
    assert run.locked[-300:].all()


def test_lock_flag_drift_and_rule_in_register_order():
    runs = [model.simulate(182.0, cycles=200, start_position=1000.3, enhanced=enhanced)
            for enhanced in (False, True)]
    for run in runs:
        # the flag rises with the 32nd sample in a row within 2 taps
        flag = int(np.argmax(run.locked))
        opening = model.lock_cycle(run)
        assert run.locked[flag] and not run.locked[:flag].any()
        assert run.sample_cycle[flag] == opening + model.LOCK_HOLD - 1
    pi, enhanced = runs
    assert not pi.rule_on.any() and not pi.drift.any()

    # the drift runs from the sample after the flag, and the rule one sample after the flag
    flag = int(np.argmax(enhanced.locked))
    assert not enhanced.drift[:flag + 1].any()
    assert enhanced.drift[flag + 1] == round(enhanced.phase[flag + 1] * model.FRACTION)
    assert not enhanced.rule_on[:flag + 1].any() and enhanced.rule_on[flag + 1:].all()

    # the word rule holds two adjacent codes in lock
    words = set(np.unique(enhanced.word[-600:]))
    assert words <= {485, 486}


def test_drift_register_saturates_and_freezes_out_of_lock():
    loop = model.Loop(model.ring_cycles(182.0, 20), 485, 182, enhanced=True)
    loop.reset()
    loop.integral, loop.control, loop.residue = 485 << 12, 485 << 8, 0
    loop.locked, loop.drift = True, model.DRIFT_LIMIT - 100
    loop.lock_and_rule(300)
    assert loop.drift == model.DRIFT_LIMIT - 1
    loop.drift = -model.DRIFT_LIMIT + 100
    loop.lock_and_rule(-300)
    assert loop.drift == -model.DRIFT_LIMIT
    loop.locked, loop.drift = False, 1234
    loop.lock_and_rule(-300)
    assert loop.drift == 1234


def test_word_rule_moves_the_base_toward_the_residue():
    loop = model.Loop(model.ring_cycles(182.0, 20), 485, 182, enhanced=True)
    loop.reset()
    loop.integral, loop.locked, loop.rule_on, loop.base = 485 << 12, True, True, 485

    # With the control's code in the window, the base moves a code toward a residue beyond
    # 767 (three codes) or below -512, else it stays; a move that would leave the control's
    # code outside the window is not made.
    for code, residue, base in ((486, 768, 486), (485, 768, 485), (486, 767, 485),
                                (485, -513, 484), (486, -513, 485), (485, -512, 485)):
        loop.base, loop.residue, loop.control = 485, residue, (code << 8) + 100
        loop.lock_and_rule(0)
        assert loop.base == base


def test_word_rule_follows_a_control_that_leaves_the_window():
    loop = model.Loop(model.ring_cycles(182.0, 20), 485, 182, enhanced=True)
    loop.reset()
    loop.integral, loop.locked, loop.rule_on = 485 << 12, True, True

    # the base goes at once to the control's code below the window, or to the code under it
    # above the window, whatever the residue holds
    for code, residue, base in ((483, 0, 483), (484, 600, 484), (487, 0, 486), (490, -300, 489)):
        loop.base, loop.residue, loop.control = 485, residue, (code << 8) + 17
        loop.lock_and_rule(0)
        assert loop.base == base


def transfer_response(count, latency, drift, ramp=False, points=8192):
    """Phase error of the linear loop after a unit phase step (or a unit frequency step), from
    the z-domain transfer 1 / (1 + G) sampled off the pole at z = 1."""
    omega = 2 * np.pi * (np.arange(points) + 0.5) / points
    z = np.exp(1j * omega)
    error = 1 / (1 + model.open_loop(z, latency=latency, drift=drift))
    impulse = np.real(np.exp(1j * np.outer(np.arange(count), omega)) @ error) / points
    response = np.cumsum(impulse)
    return np.cumsum(response) if ramp else response


def step_response(size, ramp, drift_gain=model.DRIFT_GAIN, cycles=700, step_cycle=400):
    """Locked phase error of the bit-true loop in the product's mode after a ring phase step
    (or a frequency step) at step_cycle, averaged over eight values of N and start phases."""
    responses, latencies = [], []
    for index in range(8):
        taps = 182.0 + 0.1 * index
        ring = model.ring_cycles(taps, cycles + 2)
        if ramp:
            ring[step_cycle:] += size
        else:
            ring[step_cycle] += size
        loop = model.Loop(ring, int(round(16 * taps / 6)), 182, 11.3 + 7.1 * index,
                          enhanced=True, drift_gain=drift_gain)
        run = loop.run(4 * cycles)
        first = int(np.searchsorted(run.sample_cycle[:run.phase.size], step_cycle + 1))
        assert run.rule_on[first - 100:].all()
        responses.append(run.phase[first:first + 250] - run.phase[first - 50:first].mean())
        latencies.append(model.latency_cycles(run)[first - 100:first].mean())
    return np.mean(responses, axis=0), float(np.mean(latencies))


def test_phase_step_follows_the_z_domain():
    # At the product's drift gain the step shows the PI terms and the latency.
    response, latency = step_response(4.0, ramp=False)
    assert 2.83 <= latency <= 3.33
    predicted = 4.0 * transfer_response(response.size, latency, model.DRIFT)
    assert np.sqrt(np.mean((response - predicted) ** 2)) < 0.12
    assert response.min() == pytest.approx(predicted.min(), abs=0.15)

    # Eight times the drift gain shows the drift term, its order and its sign.
    gain = 8 * model.DRIFT_GAIN
    response, latency = step_response(4.0, ramp=False, drift_gain=gain)
    scale = gain * 2.0**-model.DRIFT_SHIFT
    errors = [np.sqrt(np.mean((response - 4.0 * transfer_response(response.size, latency,
                                                                  drift)) ** 2))
              for drift in (scale, 0.0, 2 * scale)]
    assert errors[0] < 0.15
    assert errors[1] > 3 * errors[0] and errors[2] > 3 * errors[0]


def test_frequency_step_follows_the_z_domain_with_the_drift_term():
    # A small frequency step: the drift term turns the PI loop's tail into an undershoot.
    response, latency = step_response(0.3, ramp=True)
    errors = [np.sqrt(np.mean((response - 0.3 * transfer_response(response.size, latency, drift,
                                                                  ramp=True)) ** 2))
              for drift in (model.DRIFT, 0.0, 2 * model.DRIFT)]
    assert errors[0] < 0.08
    assert errors[1] > 5 * errors[0] and errors[2] > 5 * errors[0]
    assert response.min() < -0.5


def test_latency_in_lock():
    run = model.simulate(182.0, cycles=300, start_position=41.6)
    latency = model.latency_cycles(run)[-100:]
    # two periods to decide the word, one for the retiming and one for the target running ahead
    assert np.all((latency >= 2.67) & (latency <= 3.33))
    assert abs(latency.mean() - 3.17) < 0.05
    assert run.hold_margin.min() > 10


def test_latency_follows_update_edges():
    means = []
    for edges in (1, 2, 3):
        run = model.simulate(182.0, cycles=300, start_position=41.6, update_edges=edges)
        assert model.lock_cycle(run) is not None
        means.append(model.latency_cycles(run)[-100:].mean())
    assert np.allclose(np.diff(means), 1 / 3, atol=0.03)


def test_first_order_bandwidth_known_answer():
    gain = 6 * model.KP
    cosine = (1 + (1 - gain) ** 2 - 2 * gain**2) / (2 * (1 - gain))
    expected = math.acos(cosine) / (2 * math.pi) * 100e6
    bandwidth, peaking = model.bandwidth_and_peaking(model.KP, 0.0, 0.0)
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peaking < 0.01


def test_loop_bandwidth_and_peaking():
    bandwidth, peaking = model.bandwidth_and_peaking(latency=3.17)
    assert 2.1e6 < bandwidth < 3.9e6
    assert abs(bandwidth - 3.0e6) < 0.05e6
    assert peaking < 1.5

    # more latency, more bandwidth and peaking; a doubled Kp must show
    longer = model.bandwidth_and_peaking(latency=3.5)
    shorter = model.bandwidth_and_peaking(latency=2.83)
    assert shorter[0] < bandwidth < longer[0]
    assert shorter[1] < peaking < longer[1]
    assert model.bandwidth_and_peaking(kp=2 * model.KP, latency=3.17)[0] > 1.5 * bandwidth


def test_peaking_with_the_drift_integrator():
    # the product's mode stays at or under 1.4 dB over every corner's latency
    values = [model.bandwidth_and_peaking(latency=latency, drift=model.DRIFT)
              for latency in (2.83, 3.0, 3.16, 3.33)]
    for (bandwidth, peaking), latency in zip(values, (2.83, 3.0, 3.16, 3.33)):
        plain = model.bandwidth_and_peaking(latency=latency)
        assert peaking <= 1.4
        assert peaking > plain[1] + 0.2
        assert abs(bandwidth - plain[0]) < 0.02e6
    assert values[0][1] < values[-1][1]

    # 3/256 of Ki at 3.16 cycles against the independent bit-true check, 1.65 dB
    assert model.bandwidth_and_peaking(latency=3.16, drift=3 / 256)[1] == pytest.approx(1.65,
                                                                                         abs=0.01)


@pytest.mark.parametrize("arguments", [
    {"taps": float("nan")},
    {"taps": 40.0},
    {"taps": 182.0, "cycles": 3},
    {"taps": 182.0, "preset": 0},
    {"taps": 182.0, "preset": 4096},
    {"taps": 182.0, "drift": float("inf")},
    {"taps": 182.0, "start_position": -5.0},
    {"taps": 182.0, "edge_delay": float("nan")},
    {"taps": 182.0, "update_edges": 0},
])
def test_garbled_run_inputs_raise(arguments):
    with pytest.raises(ValueError):
        model.simulate(**arguments)


def test_garbled_transfer_inputs_raise():
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(latency=float("nan"))
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(latency=-1.0)
    with pytest.raises(ValueError):
        model.closed_loop([1e6, 60e6])
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(latency=3.16, drift=-model.DRIFT)
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(latency=3.16, drift=float("nan"))
    with pytest.raises(ValueError):
        model.Ring([182.0, float("nan")] * 8, 0.0)
