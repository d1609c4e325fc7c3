"""TDC decode"""

import numpy as np

CODE_BITS = 32
LAP_BITS = 6
POSITION_MODULUS = 2048


class CodeError(ValueError):
    """A TDC code that no single wavefront gives."""


def interleave(code):
    """Bits b[0..31] of the half-tap thermometer from the 32-bit code word."""
    if not 0 <= code < (1 << CODE_BITS):
        raise CodeError("code 0x%x does not fit in 32 bits" % code)
    bits = []
    for m in range(CODE_BITS):
        k = m // 2 if m % 2 == 0 else 16 + (m - 1) // 2
        bits.append((code >> k) & 1)
    return bits


def thermometer(h):
    """Bits b[0..31] that a clean sample at half-tap position h gives."""
    return [1 if (h - m) % 64 < 32 else 0 for m in range(CODE_BITS)]


def half_taps(code):
    """Half-tap phase h = 2*f (0 to 63) of a clean code; raises CodeError otherwise.

    Ring position p counts taps, and tap k rises at p = 32*L + k. At the sampling edge the
    flops decide

        code[k]      = tap k above tap k+16,          1 for p mod 32 in [k, k+16)
        code[16 + k] = taps k and k+1 above taps k+16 and (k+17) mod 32,
                       1 for p mod 32 in [k + 1/2, k + 16 + 1/2)

    because the sums of the two pairs cross halfway between the crossings of flops k and k+1.

    Half-tap convention: the phase f is p mod 32 rounded down to the half tap, so f = 3.5 covers
    3.5 <= p mod 32 < 4. In half taps, h = 2*f (0 to 63), and the bits interleaved as

        b[m] = code[m/2] for even m,  code[16 + (m-1)/2] for odd m

    form one circular thermometer: b[m] = 1 for h in [m, m+32) modulo 64. Exactly 64 codes are
    clean, one per value of h, and any other code has no single wavefront.
    """
    bits = interleave(code)
    ones = sum(bits)

    # locate the wavefront
    h = ones - 1 if bits[0] == 1 else 63 - ones

    # reject bubbles and second wavefronts
    if bits != thermometer(h):
        raise CodeError("code 0x%08x is not a clean thermometer (nearest h %d)" % (code, h))
    return h


def tolerant_half_taps(code):
    """Half-tap phase h (0 to 63) of any code, as the loop logic decodes it.

    The ones count n places the wavefront at h = n - 1 if the ones start at b[0], or at
    h = 63 - n if they end at b[31]. A majority vote over b[0..w-1] against b[32-w..31], the
    bits where the two candidates differ and one more each side (w = min(n, 32 - n) + 1, at most
    16), chooses between them, so one wrong flop never moves the reading by half a lap as a
    wrong b[0] would. A tie, which only a garbled code or n of 0 or 32 gives, falls back on b[0].
    """
    bits = interleave(code)
    ones = sum(bits)
    width = min(min(ones, CODE_BITS - ones) + 1, 16)
    low_votes = sum(bits[:width])
    high_votes = sum(bits[CODE_BITS - width:])
    if low_votes > high_votes or (low_votes == high_votes and bits[0] == 1):
        return (ones - 1) % 64
    return 63 - ones


def decode_position(code, lap0, lap16):
    """Ring position in half taps modulo 2048 taps, {laps, h}, exactly as the loop logic holds it."""
    if not (0 <= lap0 < 64 and 0 <= lap16 < 64):
        raise CodeError("lap counters %r, %r do not fit in 6 bits" % (lap0, lap16))
    h = tolerant_half_taps(code)
    return (64 * laps(h / 2, lap0, lap16) + h) % (2 * POSITION_MODULUS)


def phase(code):
    """Ring phase f in taps (0 to 31.5) of a clean code."""
    return half_taps(code) / 2


def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def binary_to_gray(binary):
    return binary ^ (binary >> 1)


def laps(f, lap0, lap16):
    """Lap count at phase f from the captured Gray counters (read rule)."""
    if 12 <= f < 28:
        return gray_to_binary(lap0)
    if f < 12:
        return (gray_to_binary(lap16) + 1) % (1 << LAP_BITS)
    return gray_to_binary(lap16)


def position(code, lap0, lap16):
    """Ring position R = 32*laps + f modulo 2048 taps, in taps with half-tap steps."""
    f = phase(code)
    return (32 * laps(f, lap0, lap16) + f) % POSITION_MODULUS


def position_half_taps(code, lap0, lap16):
    """The same position as an integer in half taps (0 to 4095), as the loop logic holds it."""
    return int(round(2 * position(code, lap0, lap16)))


def ideal_code(p):
    """Code word of an ideal sample at ring position p (any real number)."""
    phase_taps = p % 32
    code = 0
    for k in range(16):
        if (phase_taps - k) % 32 < 16:
            code |= 1 << k
        if (phase_taps - k - 0.5) % 32 < 16:
            code |= 1 << (16 + k)
    return code


def ideal_counters(p):
    """Settled Gray counters (cnt0, cnt16) at ring position p."""
    lap = int(p // 32)
    return (binary_to_gray(lap % 64), binary_to_gray((lap - 1 if p % 32 < 16 else lap) % 64))


def code_from_bits(bits):
    """32-bit code word from the list of code[0..31] decisions."""
    if len(bits) != CODE_BITS:
        raise CodeError("expected 32 code bits, got %d" % len(bits))
    return sum((1 << k) for k, bit in enumerate(bits) if bit)


def word_from_bits(bits):
    """Integer from a list of bits, bit 0 first."""
    return sum((1 << i) for i, bit in enumerate(bits) if bit)


def ideal_boundaries(flop):
    """Ring phases (taps) where flop 0 to 31 rises to 1 and falls to 0 in an ideal TDC."""
    if not 0 <= flop < CODE_BITS:
        raise ValueError("no flop %r" % (flop,))
    rise = flop if flop < 16 else flop - 16 + 0.5
    return rise, (rise + 16) % 32


def decision_boundary(phases, bits, ideal, rising, window=2.0):
    """Measured boundary of one flop edge, as an offset in taps from the ideal boundary.

    phases are the true ring positions of the samples and bits what the flop read. Samples within
    window taps of the ideal boundary are sorted by their distance to it, and the threshold that
    misclassifies the fewest of them is returned with the gap between the samples around it.
    """
    phases = np.asarray(phases, dtype=float)
    bits = np.asarray(bits)
    if phases.shape != bits.shape or not np.all(np.isfinite(phases)):
        raise ValueError("phases and bits must be finite and of one length")
    distance = (phases - ideal + 16) % 32 - 16
    near = np.abs(distance) <= window
    distance, bits = distance[near], bits[near]
    before, after = (0, 1) if rising else (1, 0)
    order = np.argsort(distance)
    distance, bits = distance[order], bits[order]
    if not (np.any(bits == before) and np.any(bits == after)):
        raise ValueError("no sample on one side of the boundary at %.2f" % ideal)

    # count the misclassified samples for a threshold between each neighbouring pair
    wrong_before = np.concatenate(([0], np.cumsum(bits != before)))
    wrong_after = np.concatenate((np.cumsum((bits != after)[::-1])[::-1], [0]))
    cost = wrong_before + wrong_after
    best = np.flatnonzero(cost == cost.min())
    edges = np.concatenate(([-window], distance, [window]))
    lows, highs = edges[best], edges[best + 1]
    return float((lows.mean() + highs.mean()) / 2), float(np.max(highs - lows)), int(cost.min())


def position_errors(readings, ring):
    """Reading minus true position in taps, modulo 2048 taps, less its mean.

    readings are TDC positions in taps and ring the true positions of the same samples.
    """
    readings = np.asarray(readings, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if readings.shape != ring.shape or readings.size == 0 or not np.all(np.isfinite(ring)):
        raise ValueError("readings and ring positions must be finite and of one length")
    difference = (readings - ring) % POSITION_MODULUS
    difference = (difference - difference[0] + POSITION_MODULUS / 2) % POSITION_MODULUS - POSITION_MODULUS / 2
    return difference - difference.mean()


def step_errors(readings, ring):
    """Each difference of R less the ring's own step, in taps."""
    readings = np.asarray(readings, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if readings.shape != ring.shape or readings.size < 2:
        raise ValueError("need two or more readings and as many ring positions")
    step = np.diff(readings) - np.diff(ring)
    return (step + POSITION_MODULUS / 2) % POSITION_MODULUS - POSITION_MODULUS / 2


def sampled_words(time, columns, instants, level):
    """Words that a logic input bus holds at each instant, bit 0 first, each column above level a 1.

    columns are the waveforms of the bus's bits on the time axis.
    """
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite, increasing and at least two samples long")
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a finite, non-empty 1-D array")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError("an instant lies outside the waveforms")
    if len(columns) == 0 or len(columns) > 62:
        raise ValueError("a bus of %d bits" % len(columns))
    words = np.zeros(instants.size, dtype=np.int64)
    for bit, column in enumerate(columns):
        column = np.asarray(column, dtype=float)
        if column.shape != time.shape or not np.all(np.isfinite(column)):
            raise ValueError("bit %d is not a finite waveform on the time axis" % bit)
        words |= (np.interp(instants, time, column) >= level).astype(np.int64) << bit
    return words


def decoded_positions(codes, laps0, laps16):
    """Positions in taps modulo 2048 that the loop logic decodes from held codes and counters."""
    if not len(codes) == len(laps0) == len(laps16) or len(codes) == 0:
        raise ValueError("need as many codes as lap counter pairs, and at least one")
    return np.array([decode_position(int(code), int(lap0), int(lap16)) / 2
                     for code, lap0, lap16 in zip(codes, laps0, laps16)])


def reading_error_pp(readings, ring):
    """Peak-to-peak spread of the readings less the true positions, in taps."""
    return float(np.ptp(position_errors(readings, ring)))


def unclean_codes(codes):
    """Number of codes that no single wavefront gives."""
    count = 0
    for code in codes:
        try:
            half_taps(int(code))
        except CodeError:
            count += 1
    return count


def sampling_offset(readings, ring):
    """Taps to add to the ring position at the reference edge to get the phase that the flops see.

    The flops decide a fixed time after the reference edge, so readings lead the ring position
    there by a constant. The half-tap floor takes a quarter tap off on average, and it is put back.
    """
    readings = np.asarray(readings, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if readings.shape != ring.shape or readings.size == 0 or not np.all(np.isfinite(ring)):
        raise ValueError("readings and ring positions must be finite and of one length")
    raw = (readings - ring) % 32
    spread = (raw - raw[0] + 16) % 32 - 16
    return float((raw[0] + np.median(spread) + 0.25) % 32)


def boundaries_from_taps(rising, falling):
    """Boundary offsets (rise, fall) in taps of each flop that its own taps set.

    rising[k] and falling[k] are how late tap k crosses mid-rail on its rising and falling edges,
    in taps. A side of a flop crosses the other at the mean of the crossings that it sums, so a
    full-tap flop takes the mean of two taps and a half-tap flop the mean of four.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.shape != (CODE_BITS,) or falling.shape != (CODE_BITS,):
        raise ValueError("need 32 rising and 32 falling tap offsets")
    result = []
    for flop in range(CODE_BITS):
        k = flop % 16
        taps = [k] if flop < 16 else [k, k + 1]
        up = [rising[t % 32] for t in taps] + [falling[(t + 16) % 32] for t in taps]
        down = [falling[t % 32] for t in taps] + [rising[(t + 16) % 32] for t in taps]
        result.append((float(np.mean(up)), float(np.mean(down))))
    return result


def boundary_summary(rise, fall):
    """Mean rise and fall boundary offsets of the full-tap (0 to 15) and half-tap (16 to 31) flops.

    split is the mean rise offset less the mean fall offset over all 32 flops, the part of the
    offsets that the decode turns into a step between the two halves of the lap.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != (CODE_BITS,) or fall.shape != (CODE_BITS,) or not (
            np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("need 32 finite rise and 32 finite fall offsets")
    return {
        "full_rise": float(rise[:16].mean()),
        "full_fall": float(fall[:16].mean()),
        "half_rise": float(rise[16:].mean()),
        "half_fall": float(fall[16:].mean()),
        "split": float(rise.mean() - fall.mean()),
    }


def half_lap_split(phases, errors):
    """Mean reading error at ring phases 16 to 32 less that at phases 0 to 16, in taps.

    The decode reads phases 0 to 16 through the flops' rising boundaries and 16 to 32 through
    their falling ones, so rising boundaries late and falling ones early give a positive split.
    """
    phases = np.asarray(phases, dtype=float) % 32
    errors = np.asarray(errors, dtype=float)
    if phases.shape != errors.shape or not (np.all(np.isfinite(phases)) and np.all(np.isfinite(errors))):
        raise ValueError("phases and errors must be finite and of one length")
    lower = phases < 16
    if lower.all() or not lower.any():
        raise ValueError("no sample in one half of the lap")
    return float(errors[~lower].mean() - errors[lower].mean())
