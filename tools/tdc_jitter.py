#!/usr/bin/env python3
"""TDC share of random jitter from measured boundaries"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from letfa import noise  # noqa: E402


def worst_wander(taps, delta, reading, edge_delay):
    """Worst TDC wander in s rms over the model bench's fractions of N, and the N that gives it."""
    fractions = np.concatenate([centre + sign * model_bench.FRACTION_OFFSETS for centre in (0.0, 0.5, 1.0)
                                for sign in (-1, 1)] + [np.array([0.25, 0.75])])
    fractions = np.unique(fractions[(fractions > 0) & (fractions < 1)])
    worst = (0.0, None)
    for trial in np.concatenate(([taps], np.floor(taps) + fractions)):
        result = noise.tdc_wander(trial, delta, tdc_reading=reading, edge_delay=edge_delay)
        value = noise.periodogram_rms(result["frequency"], result["density"], *model_bench.BAND)
        if value > worst[0]:
            worst = (value, trial)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="tdc_samples.txt of a TDC bench run")
    parser.add_argument("--delta-ps", type=float, required=True)
    parser.add_argument("--taps", type=float, required=True, help="taps per reference period, N")
    parser.add_argument("--edge-delay", type=float, required=True, help="tree delay in taps")
    parser.add_argument("--ring-ps", type=float, default=None, help="ring share of random jitter to add")
    args = parser.parse_args()

    # boundaries of the run, then the same TDC with ideal boundaries
    offsets = model_bench.flop_offsets(Path(args.samples))
    delta = args.delta_ps * 1e-12
    for name, flops in (("measured", offsets), ("ideal", np.zeros_like(offsets))):
        print("%s boundaries: full-tap rise %+.3f fall %+.3f, half-tap rise %+.3f fall %+.3f tap" % (
            name, *flops[:16].mean(axis=0), *flops[16:].mean(axis=0)), flush=True)
        reading = noise.MeasuredTdc(noise.boundary_offsets(flops))
        value, trial = worst_wander(args.taps, delta, reading, args.edge_delay)
        print("rj_tdc_%s_ps = %.3f at N = %.4f" % (name, value * 1e12, trial), flush=True)
        if args.ring_ps is not None:
            print("rj_%s_ps = %.3f with %.3f ps of ring" % (name, np.hypot(value * 1e12, args.ring_ps), args.ring_ps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
