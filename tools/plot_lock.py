#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("phase", help="phase.txt of a whole-deck loop run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Closed loop on transistors, tt")
    args = parser.parse_args()

    # read the phase record
    phases = np.loadtxt(args.phase, ndmin=1)
    if phases.size < 2:
        sys.exit(f"{args.phase} holds {phases.size} phases")

    # plot phase against reference cycle
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(np.arange(phases.size), phases, marker="o", markersize=3)
    axes.set_xlabel("reference cycle after the first clock edge")
    axes.set_ylabel("clk phase after ref_int (taps)")
    axes.set_title(args.title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
