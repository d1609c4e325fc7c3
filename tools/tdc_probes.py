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


def trimmed(text, loads=2):
    """Full-tap flops on branches 0 and 1, half-tap flops on branches 2 and 3, which carry extra
    inverter inputs to clock the half-tap flops later."""
    def branch(match):
        flop = int(match.group(1)[5:])
        return "%s %s %s %s %s ref_clk%d %s %s vdd vss letfa_saff" % (
            match.group(1), match.group(2), match.group(3), match.group(4), match.group(5), flop // 8,
            match.group(7), match.group(8))
    text, count = FLOP.subn(branch, text)
    if count != 32:
        raise SystemExit("found %d flops, expected 32" % count)
    extra = "\n".join("Xtrim%d_%d ref_clk%d vss vss vdd vdd trim%d_%d sky130_fd_sc_hd__inv_2" % (j, i, j, j, i)
                      for j in (2, 3) for i in range(loads))
    return text.replace(".ends letfa_tdc", "* half-tap clock trim\n" + extra + "\n\n.ends letfa_tdc")


VARIANTS = {"swapped": swapped, "trimmed": trimmed}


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
