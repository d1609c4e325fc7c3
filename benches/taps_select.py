#!/usr/bin/env python3
"""Tap positions under every select of the gated trees"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from letfa.measure import edge_latency, tap_offsets, worst_offset  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402
from tdc_bench import BenchError, prepare, run_ngspice, supply_voltage  # noqa: E402

DECK = "taps_select.sp"
SELECTS = 32
TREES = 8
SETTLE = 1e-9
LIMIT = 0.05
LATENCY_SPREAD = 0.5

# Each select is held for the settling time and at least two ring periods at the corner.
HOLD_NS = {"slow": 6.0, "tt": 5.0, "fast": 4.5}


def deck_time(deck, name):
    match = re.search(r"\b%s=([0-9.]+)n\b" % name, Path(deck).read_text())
    if not match:
        raise BenchError("%s sets no %s" % (deck, name))
    return float(match.group(1)) * 1e-9


def mean_over(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise BenchError("fewer than 3 samples between %.3f and %.3f ns" % (begin * 1e9, end * 1e9))
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measured(text, name):
    match = re.search(r"^%s\s*=\s*([0-9.eE+-]+)" % name, text, re.MULTILINE)
    if not match:
        raise BenchError("measurement %s missing" % name)
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=None)
    parser.add_argument("--hold", type=float, default=None, help="ns each select is held")
    parser.add_argument("--reuse", action="store_true", help="read the last run in the work folder again")
    args = parser.parse_args()

    header = (ROOT / "build" / ("header_%s.spice" % args.corner)).resolve()
    if not header.is_file():
        raise BenchError("missing %s (run make header)" % header)
    work = Path(args.work or ROOT / "build" / "taps" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    vdd = supply_voltage(header)

    # run the deck
    if args.reuse:
        log_path = work / DECK.replace(".sp", ".log")
        if not log_path.is_file():
            raise BenchError("no earlier run in %s" % work)
        print("reading the earlier run in %s" % work, flush=True)
        log = log_path.read_text()
    else:
        hold_ns = args.hold or HOLD_NS.get(args.corner)
        if hold_ns is None:
            raise BenchError("no hold time for corner %s, give --hold" % args.corner)
        deck = prepare(DECK, work, header, None, deck_time(ROOT / "benches" / DECK, "tstart") * 1e9 +
                       SELECTS * hold_ns)
        text, count = re.subn(r"\bhold=[0-9.]+n\b", "hold=%.3fn" % hold_ns, deck.read_text())
        if count != 1:
            raise BenchError("%s sets hold %d times" % (DECK, count))
        deck.write_text(text)
        log = run_ngspice(deck)
    tree_current = measured(log, "tree_current")
    ring_current = measured(log, "ring_current")

    # read the taps
    print("reading waveforms", flush=True)
    names = ["tap%d" % k for k in range(32)]
    table = read_table(work / DECK.replace(".sp", ".txt"),
                       names + ["row0_b0", "col0_b0", "s0_b0", "treeb0", "vtree#branch"])
    time = table["time"]
    level = vdd / 2
    rises = [crossings(time, table[name], level, rising=True) for name in names]
    falls = [crossings(time, table[name], level, rising=False) for name in names]
    tree_rises = crossings(time, table["treeb0"], level, rising=True)
    tree_falls = crossings(time, table["treeb0"], level, rising=False)

    # check that the select lines stepped as planned
    start, hold = deck_time(work / DECK, "tstart"), deck_time(work / DECK, "hold")
    if time[-1] < start + SELECTS * hold - 1e-12:
        raise BenchError("run ends at %.2f ns, before the last select" % (time[-1] * 1e9))
    for name, select in (("row0_b0", 0), ("col0_b0", 0), ("s0_b0", 1)):
        middle = start + (select + 0.5) * hold
        if np.interp(middle, time, table[name]) < 0.9 * vdd:
            raise BenchError("%s is not high at select %d" % (name, select))

    # place the taps in each select's window
    cases = []
    deltas = []
    held = []
    latencies = []
    current = -table["vtree#branch"]
    for select in range(SELECTS):
        begin = start + select * hold + SETTLE
        end = start + (select + 1) * hold
        inside = lambda edges: edges[(edges >= begin) & (edges <= end)]
        try:
            delta, rise_offsets, fall_offsets = tap_offsets([inside(r) for r in rises],
                                                            [inside(f) for f in falls])
        except ValueError as error:
            raise BenchError("select %d: %s" % (select, error))
        deltas.append(delta)
        cases.append((select, rise_offsets, fall_offsets))
        held.append(mean_over(time, current, begin, end))
        offset, _, tap, edge = worst_offset([cases[-1]])
        # Take only tree edges that follow a tap edge inside the window, because at slow an edge
        # already in the tree when the selects change comes out early.
        try:
            rise_latency = edge_latency(inside(tree_rises), inside(rises[select])) / delta
            fall_latency = edge_latency(inside(tree_falls), inside(falls[select])) / delta
        except ValueError as error:
            raise BenchError("select %d, tree B0: %s" % (select, error))
        latencies.append((rise_latency, fall_latency))
        print("select %2d: delta %.2f ps, worst tap %2d %s %+.4f tap, tree B0 %.2f / %.2f taps after "
              "tap %d rises / falls" % (select, delta * 1e12, tap, edge, offset, rise_latency, fall_latency,
                                         select), flush=True)

    offset, worst_select, tap, edge = worst_offset(cases)

    # Tree B0 must follow tap s at one latency for every select s, which checks the row and column
    # of every input, the k + 16 taps and the polarity through the tree.
    latencies = np.array(latencies)
    latency_spread = float(np.max(latencies.max(axis=0) - latencies.min(axis=0)))

    # Charge drawn while the selects change, less what the held selects would draw.
    steps = []
    for step in range(1, SELECTS):
        begin = start + step * hold - 0.2e-9
        end = begin + 0.2e-9 + SETTLE
        steps.append((mean_over(time, current, begin, end) - np.mean(held[step - 1:step + 1])) * (end - begin))
    figures = {
        "taps_delta_ps": 1e12 * float(np.mean(deltas)),
        "taps_delta_spread_ps": 1e12 * float(np.max(deltas) - np.min(deltas)),
        "taps_worst_offset_taps": offset,
        "taps_worst_tap": tap,
        "taps_worst_select": worst_select,
        "tree_latency_rise_taps": float(np.mean(latencies[:, 0])),
        "tree_latency_fall_taps": float(np.mean(latencies[:, 1])),
        "tree_latency_spread_taps": latency_spread,
        "tree_power_held_uw": float(np.mean(held)) * vdd * 1e6 / TREES,
        "tree_energy_per_select_step_fj": float(np.mean(steps)) * vdd * 1e15 / TREES,
        "tree_power_run_uw": -tree_current * vdd * 1e6 / TREES,
        "ring_and_taps_power_uw": -ring_current * vdd * 1e6,
    }
    print("worst: tap %d %s edge %+.4f tap at select %d" % (tap, edge, offset, worst_select))
    for name, value in figures.items():
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, int) else ("%.4g" % value)))
    if latency_spread > LATENCY_SPREAD:
        print("FAIL: tree B0's latency spreads %.2f taps over the selects, limit %.2f" % (
            latency_spread, LATENCY_SPREAD))
        return 1
    if abs(offset) > LIMIT:
        print("FAIL: tap %d %s edge %.4f tap from its place at select %d, limit %.2f" % (
            tap, edge, offset, worst_select, LIMIT))
        return 1
    print("PASS: every tap within %.2f tap of its place under every select" % LIMIT)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print("taps bench failed: %s" % error, file=sys.stderr)
        sys.exit(2)
