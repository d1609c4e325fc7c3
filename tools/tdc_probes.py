#!/usr/bin/env python3
"""TDC probe netlists"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOP = re.compile(r"^(Xflop\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) vdd vss letfa_saff$", re.MULTILINE)


def swapped(text):
    """Every flop with its two sides and its two outputs exchanged, same logic function."""
    text, count = FLOP.subn(r"\1 \4 \5 \2 \3 \6 \8 \7 vdd vss letfa_saff", text)
    if count != 32:
        raise SystemExit("found %d flops, expected 32" % count)
    return text


VARIANTS = {"swapped": swapped}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=sorted(VARIANTS))
    parser.add_argument("output")
    args = parser.parse_args()

    # write the variant beside the bench's work folder
    text = (ROOT / "spice" / "letfa_tdc.spice").read_text()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(VARIANTS[args.variant](text))
    print("wrote %s (%s)" % (args.output, args.variant))


if __name__ == "__main__":
    sys.exit(main())
