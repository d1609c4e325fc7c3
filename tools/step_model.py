#!/usr/bin/env python3
"""Period of the bit-true loop in each reference cycle around a 2% reference step

Runs the PI loop and the preset start that the transistor deck uses (lock state loaded, drift
integrator and word rule on from the first update) at the transistor deck's taps per reference
cycle and preset word, and prints the mean period of path B's targets in each reference cycle, with
the change over the last cycles of the deck's window against the cycle before the step, as the loop
bench measures it on transistors.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from letfa import model  # noqa: E402


def periods_by_cycle(run, per_cycle, cycles):
    """Mean period in taps of the B targets that end in each reference cycle."""
    edges = run.edge / model.FRACTION
    periods = np.diff(edges)
    rising = np.concatenate(([0.0], np.cumsum(per_cycle)))
    means = np.full(cycles, np.nan)
    for k in range(cycles):
        inside = (edges[1:] >= rising[k]) & (edges[1:] < rising[k + 1])
        if inside.any():
            means[k] = periods[inside].mean()
    return means


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--taps", type=float, required=True, help="taps per reference cycle")
    parser.add_argument("--preset", type=int, required=True, help="preset word, sixteenths")
    parser.add_argument("--cfg-n", type=int, required=True)
    parser.add_argument("--step", type=float, default=0.02,
                        help="relative step of the reference frequency")
    parser.add_argument("--step-cycle", type=int, default=4,
                        help="reference cycle of the step, counted from the start sample")
    parser.add_argument("--after", type=int, default=7, help="cycles after the step (deck: 7)")
    parser.add_argument("--correction-cycles", type=int, default=3,
                        help="last cycles of the window whose mean period shows the correction")
    parser.add_argument("--cycles", type=int, default=24)
    args = parser.parse_args()

    # a faster reference gives fewer taps a reference cycle
    ratio = 1.0 / (1.0 + args.step) - 1.0
    per_cycle = model.ring_cycles(args.taps, args.cycles + 2, 0.0, ratio, args.step_cycle)
    print(f"N {args.taps:.3f} taps, preset word {args.preset / model.FRACTION:.4f}, cfg_n "
          f"{args.cfg_n}, reference {args.step * 100:.1f}% faster from cycle {args.step_cycle}")
    last = args.step_cycle + args.after
    for name, options in (("pi", {}), ("product_mode", {"lock_start": True})):
        run = model.simulate(args.taps, cycles=args.cycles, preset=args.preset,
                             cfg_n=args.cfg_n, step=ratio, step_cycle=args.step_cycle,
                             **options)
        means = periods_by_cycle(run, per_cycle, args.cycles)
        change = np.mean(means[last - args.correction_cycles:last]) \
            - means[args.step_cycle - 1]
        print(f"{name}: mean period in each reference cycle, taps: "
              + " ".join("-" if np.isnan(value) else f"{value:.3f}" for value in means))
        print(f"{name}: phase at each update, taps: "
              + " ".join(f"{value:.1f}" for value in run.phase))
        print(f"{name}_period_change_taps = {change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
