#!/usr/bin/env python3
"""Lap counter power and output timing"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from tdc_bench import BenchError, measured, prepare, progress, run_ngspice, supply_voltage  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402

BITS = 6
COUNTER_NETS = ["cnt0_%d" % bit for bit in range(BITS)] + ["cnt16_%d" % bit for bit in range(BITS)]


def hold_reference_low(text):
    """Return the deck with its reference source held at 0 V, so only the lap counters switch."""
    held, count = re.subn(r"^Vref src_ref 0 .*$", "Vref src_ref 0 0", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("reference source Vref not found in the power deck")
    nets = " ".join("v(%s)" % net for net in ["lt0", "lt4"] + COUNTER_NETS)
    held, count = re.subn(r"^\.save .*$", ".save i(vtdc) %s" % nets, held, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("no .save line in the power deck")
    held, count = re.subn(r"^wrdata (\S+) .*$", lambda m: "wrdata %s %s" % (
        Path(m.group(1)).with_name("tdc_lap_counters.txt"), nets), held, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("no wrdata line in the power deck")
    return held


def column(table, net):
    """Return a node's waveform, whichever way ngspice named its column."""
    for name in (net, "v(%s)" % net):
        if name in table:
            return table[name]
    raise BenchError("no column for %s in the counter table" % net)


def latest_change(time, clock, outputs, threshold, start):
    """Return the longest time from a rising clock crossing to the last output crossing before the next."""
    edges = crossings(time, clock, threshold, rising=True)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError("fewer than three clock edges after %.3g s" % start)
    delays = []
    for first, second in zip(edges[:-1], edges[1:]):
        changes = [t for output in outputs for rising in (True, False)
                   for t in crossings(time, output, threshold, rising=rising) if first < t < second]
        if changes:
            delays.append(max(changes) - first)
    if not delays:
        raise BenchError("no output change after any clock edge")
    return max(delays), len(delays)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    header = Path(os.environ.get("LETFA_HEADER", ROOT / "build" / ("header_%s.spice" % args.corner))).resolve()
    if not header.is_file():
        raise BenchError("missing %s (run make header)" % header)
    work = Path(args.work or ROOT / "build" / "tdc" / ("lap_power_%s" % args.corner)).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    vdd = supply_voltage(header)

    # run the whole TDC at 100 MHz
    deck = prepare("tdc_power.sp", work, header, None)
    whole = measured(run_ngspice(deck), "tdc_supply_current")

    # run again with the reference held low
    held = work / "tdc_lap_power.sp"
    held.write_text(hold_reference_low(deck.read_text()))
    counters = measured(run_ngspice(held), "tdc_supply_current")

    # time the counter outputs from their clock taps
    table = read_table(work / "tdc_lap_counters.txt")
    time = table["time"]
    wave = {net: column(table, net) for net in ["lt0", "lt4"] + COUNTER_NETS}
    first, laps0 = latest_change(time, wave["lt0"], [wave[n] for n in COUNTER_NETS[:BITS]], vdd / 2, 2e-9)
    copy, laps16 = latest_change(time, wave["lt4"], [wave[n] for n in COUNTER_NETS[BITS:]], vdd / 2, 2e-9)
    progress("timed %d laps of counter 0 and %d of counter 16" % (laps0, laps16))

    figures = {
        "tdc_power_uw": -whole * vdd * 1e6,
        "lap_counter_power_uw": -counters * vdd * 1e6,
        "counter0_latest_output_ps": first * 1e12,
        "counter16_latest_output_ps": copy * 1e12,
    }
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError) as error:
        print("lap power bench failed: %s" % error, file=sys.stderr)
        sys.exit(2)
