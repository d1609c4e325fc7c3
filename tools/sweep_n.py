#!/usr/bin/env python3
"""Period histogram of the bit-true loop across multiples of 3"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from letfa import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--centres", default="117,180,228",
                        help="multiples of 3, comma separated (near N at slow, tt and fast)")
    parser.add_argument("--span", type=float, default=0.02, help="taps each side of a centre")
    parser.add_argument("--step", type=float, default=0.002)
    parser.add_argument("--cycles", type=int, default=2000)
    parser.add_argument("--window", type=int, default=32,
                        help="consecutive periods whose spread is counted as one window")
    parser.add_argument("--delta-ps", type=float, default=56.13, help="tap spacing for ps figures")
    parser.add_argument("--enhanced", action="store_true",
                        help="the product's mode, with the drift integrator and the word rule")
    args = parser.parse_args()
    centres = [int(value) for value in args.centres.split(",")]
    if any(centre % 3 for centre in centres):
        raise SystemExit(f"centres {centres} must be multiples of 3")

    count = int(round(2 * args.span / args.step)) + 1
    wide_cases, window_cases, wide_total, windows, total = 0, 0, 0, 0, 0
    mode = "product's mode" if args.enhanced else "PI loop"
    print(f"bit-true model, {mode}, ideal TDC, {args.cycles} reference cycles a case, the first "
          f"400 left out; periods between physical B edges in whole taps", flush=True)
    for centre in centres:
        for taps in centre - args.span + args.step * np.arange(count):
            result = noise.tdc_wander(float(taps), args.delta_ps * 1e-12, cycles=args.cycles,
                                      enhanced=args.enhanced)
            counts, wide = noise.period_histogram(result["periods_taps"])
            wide_runs = noise.wide_windows(result["periods_taps"], args.window)
            wide_cases += wide
            window_cases += wide_runs > 0
            wide_total += wide_runs
            windows += result["periods_taps"].size - args.window + 1
            total += 1
            histogram = " ".join(f"{period}:{number}" for period, number in counts.items())
            print(f"N {taps:8.3f}  periods {histogram:<32} spread "
                  f"{max(counts) - min(counts)} taps{'  2-tap spread' if wide else ''}"
                  f"{f', {wide_runs} windows of {args.window}' if wide_runs else ''}", flush=True)
    print(f"cases = {total}")
    print(f"cases_with_2_tap_spread = {wide_cases}")
    print(f"cases_with_a_2_tap_window_of_{args.window} = {window_cases}")
    print(f"windows_of_{args.window}_with_2_tap_spread = {wide_total} of {windows}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
