#!/usr/bin/env python3
"""Tuning curve of the flying adder"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROW = re.compile(r"^\s*(\d+\.\d{4})\s+(\d+)/(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CORNER = re.compile(r"^corner:\s*(\w+)", re.I)
DELTA = re.compile(r"^delta_ps = (\S+)$")


def read_run(path):
    """Return (corner, delta_ps, rows) of a recorded range run.

    Each row is (word, periods measured, periods planned, mean period in ps). A file without
    its corner line, tap spacing or word table is refused.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    corner, delta, rows = None, None, []
    for line in lines:
        if corner is None and (match := CORNER.match(line)):
            corner = match.group(1).lower()
        elif match := DELTA.match(line.strip()):
            delta = float(match.group(1))
        elif match := ROW.match(line):
            word, measured, planned = float(match.group(1)), int(match.group(2)), int(match.group(3))
            frequency = float(match.group(8))
            if not np.isfinite(frequency) or frequency <= 0 or measured > planned:
                raise ValueError(f"{path}: bad word row {line.strip()!r}")
            rows.append((word, measured, planned, 1e6 / frequency))
    if corner is None:
        raise ValueError(f"{path}: no corner line")
    if delta is None or not delta > 0:
        raise ValueError(f"{path}: no tap spacing (delta_ps)")
    if not rows:
        raise ValueError(f"{path}: no word table")
    return corner, delta, rows


def gains(words, periods):
    """Return the fitted gain and the gains between neighbouring words, in ps per sixteenth."""
    words = np.asarray(words, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if words.size < 2 or words.size != periods.size or np.unique(words).size != words.size:
        raise ValueError("need periods at two or more different words")
    order = np.argsort(words)
    codes, periods = words[order] * 16, periods[order]
    slope = np.polyfit(codes, periods, 1)[0]
    return float(slope), np.diff(periods) / np.diff(codes)


def spread(values):
    """Return (max - min) / mean of positive values."""
    values = np.asarray(values, dtype=float)
    if values.size < 1 or np.any(values <= 0):
        raise ValueError("spread needs positive values")
    return float(np.ptp(values) / np.mean(values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="recorded range runs (runs/dco_*.txt)")
    parser.add_argument("--plot", help="PNG of period against word")
    args = parser.parse_args()

    # words whose periods all came before the run ended, by corner
    curves = {}
    for path in args.runs:
        corner, delta, rows = read_run(path)
        curve = curves.setdefault(corner, {"delta": delta, "points": {}, "failed": []})
        for word, measured, planned, period in rows:
            if measured < planned:
                curve["failed"].append(word)
                print(f"{corner}: word {word:.4f} made {measured} of {planned} periods "
                      f"({path}), left out of the fit")
            else:
                curve["points"][word] = period

    # gain against the ideal 2·delta/16 at each corner
    fitted = {}
    for corner, curve in sorted(curves.items()):
        words = sorted(curve["points"])
        periods = [curve["points"][word] for word in words]
        ideal = 2 * curve["delta"] / 16
        print(f"{corner}: {len(words)} words, tap spacing {curve['delta']:.3f} ps, "
              f"ideal gain {ideal:.4f} ps per sixteenth")
        for word, period in zip(words, periods):
            print(f"  word {word:8.4f}  period {period:8.1f} ps  {period / curve['delta']:8.3f} taps")
        if len(words) < 2:
            print(f"{corner}: too few words for a gain")
            continue
        slope, local = gains(words, periods)
        fitted[corner] = slope
        residual = np.asarray(periods) - np.polyval(np.polyfit(np.asarray(words) * 16, periods, 1),
                                                    np.asarray(words) * 16)
        print(f"gain_{corner}_ps = {slope:.4f}")
        print(f"gain_{corner}_over_ideal = {slope / ideal:.4f}")
        if local.size > 1:
            print(f"gain_{corner}_spread_words = {spread(local):.4f}")
        print(f"nonlinearity_{corner}_ps = {np.max(np.abs(residual)):.2f}")
    if len(fitted) > 1:
        print(f"gain_spread_corners = {spread(list(fitted.values())):.4f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(5, 3.4), dpi=120)
        for corner, curve in sorted(curves.items()):
            words = sorted(curve["points"])
            line, = axes.plot(words, [curve["points"][w] / 1e3 for w in words], "o-", label=corner)
            for k, word in enumerate(curve["failed"]):
                axes.axvline(word, color=line.get_color(), linestyle=":", linewidth=1,
                             label=f"{corner}: periods missing" if k == 0 else None)
        axes.set_xlabel("word CN (taps)")
        axes.set_ylabel("clk_core period (ns)")
        axes.grid(True, linewidth=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(args.plot)
        print(f"plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
