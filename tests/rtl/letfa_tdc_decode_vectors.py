#!/usr/bin/env python3
"""TDC decode vectors for the Icarus test"""

import argparse
import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from letfa import tdc  # noqa: E402

SEED = 2048
NEAR = 4


def interleaved_index(m):
    """Code bit that holds thermometer bit b[m]."""
    return m // 2 if m % 2 == 0 else 16 + m // 2


def codes(rng):
    """Every clean code, codes with one and two wrong flops, and garbled codes."""
    for h in range(64):
        clean = tdc.ideal_code(h / 2)
        yield "clean", clean

        # one wrong flop anywhere
        for bit in range(32):
            yield "one", clean ^ (1 << bit)

        # two wrong flops, both within a few half taps of the wavefront
        front = h % 32
        near = sorted({(front + d) % 32 for d in range(-NEAR, NEAR + 1)})
        for i, first in enumerate(near):
            for second in near[i + 1:]:
                yield "two", clean ^ (1 << interleaved_index(first)) ^ (1 << interleaved_index(second))

    # garbled words and the corners
    for _ in range(2000):
        yield "garbled", rng.getrandbits(32)
    for word in (0x00000000, 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA, 0x0000FFFF, 0xFFFF0000, 0x0F0F0F0F):
        yield "garbled", word


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args()

    rng = random.Random(SEED)
    counts = {}
    lines = []
    for kind, code in codes(rng):
        lap0, lap16 = rng.randrange(64), rng.randrange(64)
        position = tdc.decode_position(code, lap0, lap16)
        lines.append("%08x %02x %02x %03x" % (code, lap0, lap16, position))
        counts[kind] = counts.get(kind, 0) + 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("wrote %d vectors to %s (%s)" % (
        len(lines), args.output, ", ".join("%d %s" % (n, kind) for kind, n in counts.items())))


if __name__ == "__main__":
    main()
