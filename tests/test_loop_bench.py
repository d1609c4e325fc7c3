# Loop bench analysis on waveforms with known answers

import argparse
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from letfa import tdc, waveform

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

DELTA = 56.4e-12
VDD = 1.8
WORD = 29.5625


def arguments(**changes):
    values = dict(vdd=VDD, reference_delay=1.0, locked_cycles=4, step_locked_cycles=0,
                  after_cycles=7, step=0.02, correction_cycles=3, measure_settle_ns=3.0,
                  product_mode=True)
    values.update(changes)
    return argparse.Namespace(**values)


def square(time, rises, falls):
    """Logic level with 20 ps ramps at the given rise and fall times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1)
    return VDD * level


# the flops decide this long after ref_int, and their outputs change later still
DECISION = 0.15e-9
OUTPUT = 0.3e-9
LAP_OFFSET = 41


def tdc_columns(time, ref, tap0, off=None):
    """Code and lap counter waveforms of an ideal TDC, each sample moved by off[i] taps."""
    ring = 32 * (ref + DECISION - tap0[0]) / (tap0[1] - tap0[0])
    ring = np.where(ref + DECISION > tap0[0], ring, 0.0)
    if off:
        for index, taps in off.items():
            if index < ring.size:
                ring[index] += taps
    codes = [tdc.ideal_code(p) for p in ring]
    counters = [tdc.ideal_counters(p + 32 * LAP_OFFSET) for p in ring]
    changes = ref + OUTPUT
    columns = {}
    for name, words, bits in (("code", codes, 32), ("lap0_", [c[0] for c in counters], 6),
                              ("lap16_", [c[1] for c in counters], 6)):
        for bit in range(bits):
            level = np.zeros_like(time)
            previous = 0
            for word, change in zip(words, changes):
                value = (word >> bit) & 1
                level += (value - previous) * np.clip((time - change) / 20e-12, 0, 1)
                previous = value
            columns[f"v({name}{bit})"] = VDD * level
    return columns


def deck_errors(args, data, off=None):
    """Reference rises of one deck that the bench keeps, and the ideal TDC's error at each: its
    half-tap floor at the decision instant."""
    time = data["time"]
    ref = waveform.crossings(time, data["v(ref_int)"], VDD / 2)
    falls = waveform.crossings(time, data["v(ref_int)"], VDD / 2, rising=False)
    tap0 = waveform.crossings(time, data["v(tap0)"], VDD / 2)
    release = waveform.crossings(time, data["v(pd)"], VDD / 2, rising=False)[0]
    ring = 32 * (ref - tap0[0]) / (tap0[1] - tap0[0])
    seen = ring + 32 * DECISION / (tap0[1] - tap0[0])
    for index, taps in (off or {}).items():
        if index < seen.size:
            seen[index] += taps
    errors = np.floor(2 * seen) / 2 - ring
    kept = (ref > release + args.measure_settle_ns * 1e-9) & (ref < tap0[-1]) & (ref < falls[-1])
    return ref[kept], errors[kept]


def expected_tdc_pp(args, lock, step, off=None):
    """Peak-to-peak error over the lock deck's samples and the step deck's after them."""
    lock_ref, lock_errors = deck_errors(args, lock, off)
    step_ref, step_errors = deck_errors(args, step, off)
    errors = np.concatenate((lock_errors, step_errors[step_ref > lock_ref[-1]]))
    return float(np.ptp(errors)), errors.size


def table(args, follow=True, slower=False, drop=None, current=-5e-3, tdc_off=None, locked=None,
          after=None, status_delay=0.5e-9, status_off=None):
    """A locked run: three clk rises in every reference cycle, CN after its edge, so the period
    follows the step at once. Otherwise clk keeps a period of 2*CN taps, or grows by 2%. The
    status pin rises status_delay after the first clk rise and is low over status_off, a pair
    of reference rises counted from the first locked one."""
    rises, step_edge, _ = loop.reference_edges(args, locked, after)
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
    status = square(time, [edges[0] + status_delay], [stop + 1])
    if status_off is not None:
        low = (time >= ref[first + status_off[0]]) & (time < ref[first + status_off[1]])
        status = np.where(low, 0.0, status)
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
        "v(enhanced_on)": status,
        "i(vsupply)": np.full_like(time, current),
    }
    crossing = 10e-12
    columns.update(tdc_columns(time, ref + crossing, tap0 + crossing, tdc_off))
    return waveform.Table(columns), rises, step_edge


def decks(args, **changes):
    """The lock deck and the step deck of one run, with the step deck's reference."""
    lock, _, _ = table(args, after=0, **changes)
    step, rises, step_edge = table(args, locked=args.step_locked_cycles, **changes)
    return lock, step, rises, step_edge


def analyse(args, **changes):
    return loop.analyse_pair(args, *decks(args, **changes))


def test_locked_run_known_answers():
    args = arguments()
    figures, phases, _ = analyse(args)
    assert figures["count_ok"] == 1 and figures["count_q_ok"] == 1
    assert figures["locked_cycles_before_step"] == 4
    assert figures["cycles_after_step"] == 7
    assert figures["start_release_to_window_ns"] == pytest.approx(35.0, abs=0.1)
    assert figures["delta_ps"] == pytest.approx(DELTA * 1e12, rel=1e-3)

    # a third of each reference period: 59.10 taps, then 2% shorter
    period = 10e-9 / 3 / DELTA
    assert figures["period_taps"] == pytest.approx(period, abs=0.01)
    assert figures["period_change_taps"] == pytest.approx(period * (1 / 1.02 - 1), abs=0.01)
    assert figures["correction_ok"] == 1
    assert figures["dj_pp_taps"] == pytest.approx(0.0, abs=0.02)
    assert figures["supply_power_mw"] == pytest.approx(9.0, rel=1e-3)

    # the edges walk 27.1 taps a period, so the 12 rises of four cycles end on 12 taps
    assert figures["dj_taps_reached"] == 12
    assert phases[0] == pytest.approx(WORD * period / (2 * WORD), abs=0.05)


def test_status_high_over_the_locked_cycles():
    args = arguments()
    figures, _, _ = analyse(args)
    assert figures["product_mode"] == 1
    assert figures["status_low_ns"] == 0.0
    assert "status_first_low_ns" not in figures


def test_status_low_for_a_cycle_fails():
    # low from the second to the third locked reference rise of the lock deck: 10 ns
    args = arguments()
    lock, step, rises, step_edge = decks(args)
    lock, _, _ = table(args, after=0, status_off=(2, 3))
    figures, _, _ = loop.analyse_pair(args, lock, step, rises, step_edge)
    first = waveform.crossings(lock["time"], lock["v(ref_int)"], VDD / 2)[loop.FIRST_LOCKED_EDGE + 2]
    assert figures["product_mode"] == 0
    assert figures["status_low_ns"] == pytest.approx(10.0, abs=0.05)
    assert figures["status_first_low_ns"] == pytest.approx(first * 1e9, abs=0.05)


def test_status_rising_late_fails():
    # 3 ns after the first clk rise against the 1 ns allowed: 2 ns low
    args = arguments()
    figures, _, _ = analyse(args, status_delay=3e-9)
    assert figures["product_mode"] == 0
    assert figures["status_low_ns"] == pytest.approx(2.0, abs=0.05)
    figures, _, _ = analyse(args, status_delay=0.9e-9)
    assert figures["product_mode"] == 1


def test_status_in_the_step_deck_before_its_step():
    # The step comes at the step deck's first locked edge by default, so only a step deck with
    # locked cycles before its step is checked, and only up to the step.
    args = arguments(step_locked_cycles=3)
    lock, _, _ = table(args, after=0)
    for status_off, expected in (((1, 2), 0), ((4, 6), 1)):
        step, rises, step_edge = table(args, locked=3, status_off=status_off)
        figures, _, _ = loop.analyse_pair(args, lock, step, rises, step_edge)
        assert figures["product_mode"] == expected


def test_missing_status_pin_fails():
    args = arguments()
    for index in (0, 1):
        pair = list(decks(args))
        del pair[index]["v(enhanced_on)"]
        with pytest.raises(SystemExit):
            loop.analyse_pair(args, *pair)


def test_no_correction_and_a_wrong_sign_fail():
    args = arguments()
    for slower in (False, True):
        figures, _, _ = analyse(args, follow=False, slower=slower)
        assert figures["correction_ok"] == 0
        assert figures["period_change_taps"] == pytest.approx(
            2 * WORD * (0.02 if slower else 0.0), abs=0.01)


def test_missing_edge_fails_the_count():
    args = arguments()
    figures, _, _ = analyse(args, drop=10)
    assert figures["count_ok"] == 0
    assert figures["count_q_ok"] == 1


def test_power_scales_with_current():
    args = arguments()
    figures, _, _ = analyse(args, current=-2.5e-3)
    assert figures["supply_power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_missing_start_fails():
    args = arguments()
    for index in (0, 1):
        pair = list(decks(args))
        pair[index]["v(run)"] = np.zeros_like(pair[index]["time"])
        with pytest.raises(SystemExit):
            loop.analyse_pair(args, *pair)


def test_tdc_error_of_an_ideal_tdc():
    args = arguments()
    lock, step, rises, step_edge = decks(args)
    figures, _, samples = loop.analyse_pair(args, lock, step, rises, step_edge)
    pp, count = expected_tdc_pp(args, lock, step)
    assert figures["tdc_error_samples"] == count == 10
    assert figures["tdc_error_pp_taps"] == pytest.approx(pp, abs=0.01)
    assert 0.2 < pp <= 0.5
    assert figures["tdc_unclean_codes"] == 0

    # readings sit a fixed offset from the ring, in taps, across the counter wrap
    offset = (samples["reading"] - samples["ring"]) % 2048
    assert np.ptp(offset) == pytest.approx(pp, abs=0.01)


def test_tdc_error_with_readings_off():
    args = arguments()
    # samples at reference rises 3 to 9 of the lock deck and 10 to 12 of the step deck
    for off in ({8: 2.0}, {8: -2.0}, {3: 1.0, 12: -1.5}, {3: -1.5, 12: 1.0}, {11: 2.0}):
        lock, step, rises, step_edge = decks(args, tdc_off=off)
        figures, _, _ = loop.analyse_pair(args, lock, step, rises, step_edge)
        pp, _ = expected_tdc_pp(args, lock, step, off)
        assert figures["tdc_error_pp_taps"] == pytest.approx(pp, abs=0.01)
        assert figures["tdc_error_pp_taps"] > 1.9


def test_tdc_bubble_is_counted():
    args = arguments()
    lock, step, rises, step_edge = decks(args)
    time = lock["time"]
    ref = waveform.crossings(time, lock["v(ref_int)"], VDD / 2)
    flip = (time > ref[9] + 1e-9) & (time < ref[10])
    lock["v(code5)"] = np.where(flip, VDD - lock["v(code5)"], lock["v(code5)"])
    figures, _, _ = loop.analyse_pair(args, lock, step, rises, step_edge)
    assert figures["tdc_unclean_codes"] == 1


def test_missing_tdc_output_fails():
    args = arguments()
    for index in (0, 1):
        pair = list(decks(args))
        del pair[index]["v(lap16_3)"]
        with pytest.raises((KeyError, ValueError, SystemExit)):
            loop.analyse_pair(args, *pair)


def test_report_keeps_the_tdc_record(tmp_path, capsys):
    args = arguments()
    lock, step, rises, step_edge = decks(args)
    figures, phases, samples = loop.analyse_pair(args, lock, step, rises, step_edge)
    loop.report(args, figures, phases, samples, tmp_path)
    record = np.loadtxt(tmp_path / "tdc.txt")
    assert record.shape == (10, 7)
    assert np.ptp(record[:, 3]) == pytest.approx(expected_tdc_pp(args, lock, step)[0], abs=0.01)
    assert all(tdc.half_taps(int(code)) >= 0 for code in record[:, 4])
    assert "tdc_error_pp_taps = " in capsys.readouterr().out


POWER_REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.5716e-03 3.0702e-04 5.0454e-09 4.8786e-03  70.1%
----------------------------------------------------------------
Total                5.5360e-03 1.4199e-03 1.4296e-08 6.9559e-03 100.0%
Total                4.3145e-03 3.2400e-06 1.4296e-08 4.3178e-03 100.0%
"""


def test_logic_power_reads_the_first_total():
    assert loop.total_power_mw(POWER_REPORT) == pytest.approx(6.9559, rel=1e-6)


def test_logic_power_in_milliwatts_not_watts():
    assert loop.total_power_mw(POWER_REPORT.replace("6.9559e-03", "6.9559e-04")) == pytest.approx(0.69559)


@pytest.mark.parametrize("text", ["", "Total 1.0e-03 2.0e-03\n", "Total a b c d\n",
                                  POWER_REPORT.split("Total")[0]])
def test_logic_power_missing_or_garbled_fails(text):
    with pytest.raises(SystemExit):
        loop.total_power_mw(text)


def test_report_fails_without_the_product_mode(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(loop, "logic_power_mw", lambda folder: 1.0)
    args = arguments()
    for delay, status, mode in ((0.5e-9, 0, 1), (3e-9, 1, 0)):
        figures, phases, samples = analyse(args, status_delay=delay)
        assert loop.report(args, figures, phases, samples, tmp_path, settled=True) == status
        out = capsys.readouterr().out
        assert f"product_mode = {mode}" in out
        assert f"locked = {mode}" in out
        assert ("FAIL the word rule" in out) == (not mode)


def test_report_of_the_pi_loop_is_not_judged_on_the_status_pin(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(loop, "logic_power_mw", lambda folder: 1.0)
    args = arguments(product_mode=False)
    figures, phases, samples = analyse(args, status_delay=3e-9)
    assert loop.report(args, figures, phases, samples, tmp_path, settled=True) == 0
    out = capsys.readouterr().out
    assert "product_mode = 0" in out
    assert "locked = 1" in out
    assert "FAIL the word rule" not in out


def test_deck_pins_follow_the_cosim_top():
    from letfa.cosim import INPUTS, OUTPUTS

    text = (ROOT / "benches" / "loop.sp").read_text().replace("\n+", " ")
    line = next(row for row in text.splitlines() if row.startswith("actrl "))
    inputs, outputs = (part.split("]")[0].split() for part in line.split("[")[1:3])
    assert inputs == [f"d_{name}" for name in INPUTS]
    assert outputs == [f"d_{name}" for name in OUTPUTS]
    assert "v(enhanced_on)" in text.split("set probes")[1].splitlines()[0]


def test_deck_takes_the_preset_start_in_the_product_mode(tmp_path):
    for mode, level in ((True, "high"), (False, "low")):
        args = arguments(preset=29.5625, taps=177.3, stop_ns=None, report_ns=5.0, product_mode=mode)
        loop.write_whole_deck(args, tmp_path, 4, 0)
        preset = (tmp_path / "preset.spice").read_text().splitlines()
        assert f"a_preset_lock d_preset_lock {level}" in preset
    assert "a_cfg_word0 d_cfg_word0 high" in preset and "a_cfg_word1 d_cfg_word1 low" in preset
    assert "a_cfg_n0 d_cfg_n0 high" in preset and "a_cfg_n1 d_cfg_n1 low" in preset
