# TDC decoder tests

import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from letfa import tdc


def unsettled_counters(p, rng):
    """Counters as the lap registers may capture them: random while a counter settles.

    Counter 0 changes up to 10 taps after tap 0 and counter 16 up to 10 taps after tap 16.
    """
    cnt0, cnt16 = tdc.ideal_counters(p)
    phase_taps = p % 32
    if phase_taps < 10:
        cnt0 = rng.randrange(64)
    if 16 <= phase_taps < 26:
        cnt16 = rng.randrange(64)
    return cnt0, cnt16


def test_every_half_tap_position():
    for h in range(64):
        for offset in (0.0, 0.2, 0.45):
            p = 32 * 5 + h / 2 + offset
            code = tdc.ideal_code(p)
            assert tdc.half_taps(code) == h
            assert tdc.phase(code) == h / 2


def test_known_codes():
    # position 0: only tap 0 has risen, taps 17 to 31 are still high
    assert tdc.ideal_code(0.0) == 0x00000001
    assert tdc.phase(0x00000001) == 0.0
    assert tdc.phase(0x00010001) == 0.5
    assert tdc.phase(0x00010003) == 1.0
    assert tdc.phase(0xFFFFFFFF) == 15.5
    assert tdc.phase(0xFFFFFFFE) == 16.0
    assert tdc.phase(0x80000000) == 31.0
    assert tdc.phase(0x00000000) == 31.5


def test_clean_codes_are_exactly_sixty_four():
    clean = {tdc.ideal_code(h / 2) for h in range(64)}
    assert len(clean) == 64
    rng = random.Random(7)
    for _ in range(5000):
        code = rng.getrandbits(32)
        if code in clean:
            assert tdc.half_taps(code) >= 0
        else:
            with pytest.raises(tdc.CodeError):
                tdc.half_taps(code)


def test_garbled_codes_raise():
    good = tdc.ideal_code(7.25)
    for bit in (0, 5, 16, 23, 31):
        with pytest.raises(tdc.CodeError):
            tdc.half_taps(good ^ (1 << bit) ^ (1 << ((bit + 9) % 32)))
    # one flipped bit away from the wavefront is a bubble
    with pytest.raises(tdc.CodeError):
        tdc.half_taps(good ^ (1 << 12))
    # two wavefronts, as a ring in a higher mode gives
    with pytest.raises(tdc.CodeError):
        tdc.half_taps(0x0F0F0F0F)
    with pytest.raises(tdc.CodeError):
        tdc.half_taps(1 << 32)


def test_gray_round_trip():
    for n in range(64):
        assert tdc.gray_to_binary(tdc.binary_to_gray(n)) == n
        assert bin(tdc.binary_to_gray(n) ^ tdc.binary_to_gray((n + 1) % 64)).count("1") == 1


def test_read_rule_branches():
    # f < 12 reads counter 16 plus one, counter 0 still settling
    p = 32 * 9 + 3.0
    code = tdc.ideal_code(p)
    assert tdc.position(code, tdc.binary_to_gray(40), tdc.binary_to_gray(8)) == 32 * 9 + 3.0

    # 12 <= f < 28 reads counter 0, counter 16 still settling
    p = 32 * 9 + 20.5
    code = tdc.ideal_code(p)
    assert tdc.position(code, tdc.binary_to_gray(9), tdc.binary_to_gray(33)) == 32 * 9 + 20.5

    # f >= 28 reads counter 16 as it is
    p = 32 * 9 + 30.0
    code = tdc.ideal_code(p)
    assert tdc.position(code, tdc.binary_to_gray(9), tdc.binary_to_gray(9)) == 32 * 9 + 30.0

    # lap 0 with counter 16 at 63 wraps to position 2.5
    code = tdc.ideal_code(2.5)
    assert tdc.position(code, tdc.binary_to_gray(0), tdc.binary_to_gray(63)) == 2.5


def test_quarter_tap_sweep_over_two_laps():
    rng = random.Random(11)
    start = 32 * 62 + 0.125
    previous = None
    for i in range(257):
        p = start + i / 4
        cnt0, cnt16 = unsettled_counters(p, rng)
        r = tdc.position(tdc.ideal_code(p), cnt0, cnt16)
        assert r == (int(2 * p) / 2) % 2048
        if previous is not None:
            step = (r - previous) % 2048
            assert step in (0.0, 0.5)
        previous = r


def test_position_in_half_taps():
    code = tdc.ideal_code(32 * 63 + 31.5)
    cnt0, cnt16 = tdc.ideal_counters(32 * 63 + 31.5)
    assert tdc.position_half_taps(code, cnt0, cnt16) == 4095


def test_wrong_lap_register_is_caught_by_the_rule():
    # reading counter 0 at f = 3 would give the previous lap while it settles
    p = 32 * 20 + 3.0
    code = tdc.ideal_code(p)
    stale_cnt0 = tdc.binary_to_gray(19)
    cnt16 = tdc.binary_to_gray(19)
    assert tdc.position(code, stale_cnt0, cnt16) == p


def with_flops_wrong(code, *positions):
    """Flip the flops that hold thermometer bits b[m] for each m given."""
    for m in positions:
        code ^= 1 << (m // 2 if m % 2 == 0 else 16 + m // 2)
    return code


def half_tap_distance(a, b):
    return min((a - b) % 64, (b - a) % 64)


def test_tolerant_decode_agrees_on_clean_codes():
    for h in range(64):
        code = tdc.ideal_code(h / 2)
        assert tdc.tolerant_half_taps(code) == tdc.half_taps(code) == h


def test_wrong_bit_zero_far_from_the_wavefront():
    # h = 16 has b[0..16] set; bit 0 alone would put the reading at h = 47, half a lap away
    code = with_flops_wrong(tdc.ideal_code(8.0), 0)
    assert tdc.tolerant_half_taps(code) == 15
    code = with_flops_wrong(tdc.ideal_code(24.0), 0)
    assert tdc.tolerant_half_taps(code) == 47


def near_front(h, reach):
    """Thermometer bits whose boundary lies within reach half taps of state h."""
    return [m for m in range(32) if min(half_tap_distance(h, m), half_tap_distance(h, m + 32)) <= reach]


def test_one_wrong_flop_never_moves_the_reading_far():
    # Some single flips are ambiguous (b = 0100...0 is h = 1 with b[0] wrong or h = 63 with
    # b[1] wrong), so the bound is three half taps, against up to 32 for the bit-0 rule.
    for h in range(64):
        clean = tdc.ideal_code(h / 2)
        for m in range(32):
            decoded = tdc.tolerant_half_taps(with_flops_wrong(clean, m))
            assert half_tap_distance(decoded, h) <= 3, (h, m)
        for m in near_front(h, 1):
            decoded = tdc.tolerant_half_taps(with_flops_wrong(clean, m))
            assert half_tap_distance(decoded, h) <= 2, (h, m)


def test_two_wrong_flops_near_the_wavefront():
    for h in range(64):
        clean = tdc.ideal_code(h / 2)
        near = near_front(h, 2)
        for i, first in enumerate(near):
            for second in near[i + 1:]:
                code = with_flops_wrong(clean, first, second)
                assert half_tap_distance(tdc.tolerant_half_taps(code), h) <= 4, (h, first, second)


def test_decode_position_matches_the_read_rule():
    rng = random.Random(5)
    for i in range(512):
        p = 32 * 40 + i / 4 + 0.1
        cnt0, cnt16 = unsettled_counters(p, rng)
        code = tdc.ideal_code(p)
        assert tdc.decode_position(code, cnt0, cnt16) == tdc.position_half_taps(code, cnt0, cnt16)
    assert tdc.decode_position(0x00000000, 0, tdc.binary_to_gray(63)) == 64 * 63 + 63
    with pytest.raises(tdc.CodeError):
        tdc.decode_position(0x1, 64, 0)
    with pytest.raises(tdc.CodeError):
        tdc.decode_position(1 << 32, 0, 0)


def test_decision_boundary_finds_offset_and_sign():
    phases = np.arange(0, 32, 0.05) + 0.013
    for flop, shift in ((3, 0.3), (20, -0.2)):
        rise, fall = tdc.ideal_boundaries(flop)
        bits = [1 if (p - rise - shift) % 32 < 16 else 0 for p in phases]
        offset, gap, wrong = tdc.decision_boundary(phases, bits, rise, True)
        assert abs(offset - shift) <= gap / 2 + 1e-9 and gap < 0.06 and wrong == 0
        offset, gap, wrong = tdc.decision_boundary(phases, bits, fall, False)
        assert abs(offset - shift) <= gap / 2 + 1e-9 and wrong == 0
    # a swapped edge misreads every sample in the window
    offset, gap, wrong = tdc.decision_boundary(phases, bits, fall, True)
    assert wrong > 30


def test_decision_boundary_rejects_bad_input():
    assert tdc.ideal_boundaries(0) == (0, 16)
    assert tdc.ideal_boundaries(31) == (15.5, 31.5)
    with pytest.raises(ValueError):
        tdc.ideal_boundaries(32)
    phases = np.linspace(0, 32, 200)
    with pytest.raises(ValueError):
        tdc.decision_boundary(phases, np.ones(200, dtype=int), 5.0, True)
    with pytest.raises(ValueError):
        tdc.decision_boundary(phases, np.ones(199, dtype=int), 5.0, True)
    with pytest.raises(ValueError):
        tdc.decision_boundary(np.full(200, np.nan), np.ones(200, dtype=int), 5.0, True)


def test_position_errors_of_a_half_tap_quantizer():
    ring = 32 * 63 + np.arange(0, 64, 0.23)
    readings = (np.floor(2 * ring) / 2) % 2048
    errors = tdc.position_errors(readings, ring)
    assert 0.23 < np.max(np.abs(errors)) < 0.27
    readings[40] += 1.0
    errors = tdc.position_errors(readings, ring)
    assert 0.95 < errors[40] < 1.3
    with pytest.raises(ValueError):
        tdc.position_errors(readings[:-1], ring)
    with pytest.raises(ValueError):
        tdc.position_errors(readings, ring * np.nan)


def test_step_errors_sign_and_wrap():
    ring = np.array([2040.0, 2056.25, 2072.5])
    readings = np.array([2040.0, 8.0, 25.0])
    assert np.allclose(tdc.step_errors(readings, ring), [-0.25, 0.75])
    assert np.allclose(tdc.step_errors(readings[::-1], ring[::-1]), [-0.75, 0.25])
    with pytest.raises(ValueError):
        tdc.step_errors(readings[:1], ring[:1])


def test_rtl_decode_is_bit_identical(tmp_path):
    root = Path(__file__).resolve().parents[1]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not installed" % tool)
    vectors = tmp_path / "vectors.txt"
    binary = tmp_path / "decode_tb.vvp"
    subprocess.run([sys.executable, str(root / "tests/rtl/letfa_tdc_decode_vectors.py"), str(vectors)],
                   check=True)
    assert vectors.read_text() == (root / "tests/cases/tdc_decode_vectors.txt").read_text()
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "rtl/letfa_tdc_decode.sv"),
                    str(root / "tests/rtl/letfa_tdc_decode_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+vectors=%s" % vectors],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert " 0 mismatches" in result.stdout


def test_sampling_offset_of_a_late_quantizer():
    ring = 32 * 10 + np.arange(0, 64, 0.23)
    for delay in (8.1, 31.9, 0.3):
        readings = (np.floor(2 * (ring + delay)) / 2) % 2048
        offset = tdc.sampling_offset(readings, ring)
        assert abs((offset - delay + 16) % 32 - 16) < 0.05, delay
    with pytest.raises(ValueError):
        tdc.sampling_offset(readings[:3], ring)


def test_boundaries_from_taps():
    rising = np.zeros(32)
    falling = np.zeros(32)
    rising[5] = 1.0
    falling[21] = 0.2
    expected = tdc.boundaries_from_taps(rising, falling)
    assert expected[5] == (0.6, 0.0)
    assert expected[16 + 5] == (pytest.approx(0.3), 0.0)
    assert expected[16 + 6] == (0.0, 0.0)
    assert expected[16 + 4] == (pytest.approx(0.3), 0.0)
    assert expected[16 + 3] == (0.0, 0.0)
    rising[0] = -0.4
    falling[16] = 0.8
    expected = tdc.boundaries_from_taps(rising, falling)
    assert expected[0] == (pytest.approx(0.2), 0.0)
    assert expected[16] == (pytest.approx(0.1), 0.0)
    assert expected[31] == (0.0, pytest.approx(0.1))
    with pytest.raises(ValueError):
        tdc.boundaries_from_taps(rising[:31], falling)


def code_with_boundaries(p, rise, fall):
    """Code of a TDC whose flop k turns on at rise[k] and off at fall[k] (ring phases in taps)."""
    code = 0
    for k in range(32):
        if (p - rise[k]) % 32 < (fall[k] - rise[k]) % 32:
            code |= 1 << k
    return code


def split_of(delta_rise, delta_fall):
    ideal = [tdc.ideal_boundaries(k) for k in range(32)]
    rise = [r + delta_rise for r, _ in ideal]
    fall = [f + delta_fall for _, f in ideal]
    ring = 32 * 3 + np.arange(0, 64, 1 / 32)
    readings = np.array([tdc.tolerant_half_taps(code_with_boundaries(p, rise, fall)) / 2 + 32 * 3 for p in ring])
    readings = readings + 32 * np.round((ring - readings) / 32)
    return tdc.half_lap_split(ring, tdc.position_errors(readings, ring))


def test_half_lap_split_known_answer():
    # Rising boundaries 0.15 tap late and falling ones 0.15 early read 0.30 tap higher on 16 to 32,
    # less 0.03 because phases just under 16 and 32 are already read through the other boundary.
    assert split_of(0.15, -0.15) == pytest.approx(0.27, abs=0.015)
    assert split_of(-0.15, 0.15) == pytest.approx(-0.27, abs=0.015)
    # a common shift is no split
    assert split_of(0.2, 0.2) == pytest.approx(0.0, abs=0.02)


def test_half_lap_split_needs_both_halves():
    with pytest.raises(ValueError):
        tdc.half_lap_split([1.0, 2.0, 15.9], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        tdc.half_lap_split([1.0, 20.0], [0.1])
    with pytest.raises(ValueError):
        tdc.half_lap_split([1.0, float("nan")], [0.1, 0.2])


def test_boundary_summary_known_answer():
    rise = [0.1] * 16 + [0.3] * 16
    fall = [-0.2] * 16 + [0.0] * 16
    summary = tdc.boundary_summary(rise, fall)
    assert summary["full_rise"] == pytest.approx(0.1)
    assert summary["full_fall"] == pytest.approx(-0.2)
    assert summary["half_rise"] == pytest.approx(0.3)
    assert summary["half_fall"] == pytest.approx(0.0)
    assert summary["split"] == pytest.approx(0.3)
    # the two kinds are not swapped
    swapped = tdc.boundary_summary(rise[16:] + rise[:16], fall[16:] + fall[:16])
    assert swapped["full_rise"] == pytest.approx(0.3) and swapped["half_fall"] == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        tdc.boundary_summary(rise[:31], fall)
    with pytest.raises(ValueError):
        tdc.boundary_summary(rise, fall[:-1] + [float("nan")])


# readings taken from waveforms

def bus(time, words, changes, bits, high=1.8):
    """Bit waveforms of a bus that takes each word at its change time, with 10 ps ramps."""
    columns = []
    for bit in range(bits):
        level = np.zeros_like(time)
        previous = 0
        for word, change in zip(words, changes):
            value = (word >> bit) & 1
            level += (value - previous) * np.clip((time - change) / 10e-12, 0, 1)
            previous = value
        columns.append(high * level)
    return columns


def samples_at(ring, lap_offset=37, off=None):
    """Codes and Gray counters that an ideal TDC gives at the ring positions, one of them moved."""
    moved = np.array(ring, dtype=float)
    if off is not None:
        for index, taps in off.items():
            moved[index] += taps
    codes = [tdc.ideal_code(p) for p in moved]
    counters = [tdc.ideal_counters(p + 32 * lap_offset) for p in moved]
    return codes, [c[0] for c in counters], [c[1] for c in counters]


def test_sampled_words_known():
    time = np.arange(0, 4e-9, 5e-12)
    columns = bus(time, [0b001, 0b110, 0b100], [0.5e-9, 1.5e-9, 2.5e-9], 3)
    words = tdc.sampled_words(time, columns, [1e-9, 2e-9, 3e-9, 0.2e-9], 0.9)
    assert words.tolist() == [0b001, 0b110, 0b100, 0]
    # read just before a change, the old word
    assert tdc.sampled_words(time, columns, [1.5e-9 - 1e-12], 0.9).tolist() == [0b001]


@pytest.mark.parametrize("change", ["late", "nan", "short", "none", "backwards"])
def test_sampled_words_bad_input_fails(change):
    time = np.arange(0, 4e-9, 5e-12)
    columns = bus(time, [0b01, 0b10], [0.5e-9, 1.5e-9], 2)
    instants = [1e-9]
    if change == "late":
        instants = [5e-9]
    elif change == "nan":
        columns[1][100] = np.nan
    elif change == "short":
        columns[0] = columns[0][:-1]
    elif change == "none":
        columns = []
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        tdc.sampled_words(time, columns, instants, 0.9)


def test_decoded_positions_in_taps():
    # lap 5 of the counters and 7.5 taps: 167.5 taps, not half taps
    p = 32 * 5 + 7.5 + 0.25
    codes, laps0, laps16 = samples_at([p], lap_offset=0)
    assert tdc.decoded_positions(codes, laps0, laps16).tolist() == [167.5]
    # counter 16 serves the early phases, a lap behind
    codes, laps0, laps16 = samples_at([32 * 9 + 3.0], lap_offset=0)
    assert tdc.decoded_positions(codes, laps0, laps16).tolist() == [32 * 9 + 3.0]
    with pytest.raises(ValueError):
        tdc.decoded_positions(codes, laps0, [])
    with pytest.raises(tdc.CodeError):
        tdc.decoded_positions(codes, [64], laps16)


def test_reading_error_pp_known():
    # a quarter tap past each half tap, so that every clean reading is 0.25 tap low
    ring = 32 * 60 + 13.25 + 177.0 * np.arange(12)
    codes, laps0, laps16 = samples_at(ring)
    readings = tdc.decoded_positions(codes, laps0, laps16)
    assert tdc.reading_error_pp(readings, ring) == pytest.approx(0.0, abs=1e-9)

    # one reading 1.5 taps off, first or last, either sign
    for index in (0, 11):
        for taps in (1.5, -1.5):
            readings = tdc.decoded_positions(*samples_at(ring, off={index: taps}))
            assert tdc.reading_error_pp(readings, ring) == pytest.approx(1.5, abs=1e-9)

    # two unequal errors in both orders
    for off in ({2: 1.0, 7: -0.5}, {2: -0.5, 7: 1.0}):
        readings = tdc.decoded_positions(*samples_at(ring, off=off))
        assert tdc.reading_error_pp(readings, ring) == pytest.approx(1.5, abs=1e-9)
    readings = tdc.decoded_positions(*samples_at(ring, off={4: 1.0}))
    assert tdc.reading_error_pp(readings, ring) == pytest.approx(1.0, abs=1e-9)


def test_reading_error_across_the_counter_wrap():
    # the readings wrap at 2048 taps while the ring keeps counting
    ring = 32 * 63 + 0.25 + 177.0 * np.arange(12)
    readings = tdc.decoded_positions(*samples_at(ring, lap_offset=0))
    assert readings.max() < 2048 and readings[-1] < readings[0]
    assert tdc.reading_error_pp(readings, ring) == pytest.approx(0.0, abs=1e-9)


def test_unclean_codes_counted():
    codes = [tdc.ideal_code(3.0), 0x0000F0F0, tdc.ideal_code(20.5), tdc.ideal_code(3.0) ^ (1 << 10)]
    assert tdc.unclean_codes(codes) == 2
