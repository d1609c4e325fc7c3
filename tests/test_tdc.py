# TDC decoder tests

import random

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
