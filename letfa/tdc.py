"""TDC decode"""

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
        code[16 + k] = tap k above tap (k+17) mod 32, 1 for p mod 32 in [k + 1/2, k + 16 + 1/2)

    because tap k+17 falls one tap after tap k rises, and the two cross halfway between.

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
