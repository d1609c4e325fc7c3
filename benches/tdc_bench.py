#!/usr/bin/env python3
"""TDC read-rule and power bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letfa import tdc  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402

TAP_PS = 55.0
WARMUP = 4


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text.replace("=", " "), flush=True)


def supply_voltage(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.MULTILINE)
    if not match:
        raise BenchError("%s sets no .param vdd" % header)
    return float(match.group(1))


def prepare(deck, work, header, cells, stop_ns=None):
    """Copy a deck into the work folder with absolute includes and output paths."""
    text = (ROOT / "benches" / deck).read_text()
    text = text.replace(".include build/header_tt.spice", ".include %s" % header)

    # take every leaf cell from one netlist when one is given
    if cells is None:
        text = text.replace(".include build/", ".include %s/build/" % ROOT)
    else:
        text = re.sub(r"^\.include build/xschem/\S+\n", "", text, flags=re.MULTILINE)
        text = re.sub(r"^(\.include \$PDK_ROOT)", ".include %s\n\\1" % cells, text, count=1, flags=re.MULTILINE)
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = text.replace(".include spice/", ".include %s/spice/" % ROOT)
    text = re.sub(r"wrdata (\S+)", lambda m: "wrdata %s" % (work / m.group(1)), text)
    if stop_ns is not None:
        text = re.sub(r"^tran 5p \S+", "tran 5p %.3fn" % stop_ns, text, flags=re.MULTILINE)
        text = re.sub(r"from=10n to=\S+", "from=10n to=%.3fn" % stop_ns, text)
    missing = [line for line in text.splitlines()
               if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file()]
    if missing:
        raise BenchError("%s: missing include %s" % (deck, missing[0]))
    path = work / deck
    path.write_text(text)
    return path


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    progress("running ngspice on %s" % deck.name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=deck.parent)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError("ngspice failed on %s (exit %d), see %s" % (deck.name, result.returncode, log))
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower():
            raise BenchError("ngspice reported an error on %s: %s" % (deck.name, line.strip()))
    return text


def measured(text, name):
    match = re.search(r"^%s\s*=\s*([0-9.eE+-]+)" % name, text, re.MULTILINE)
    if not match:
        raise BenchError("measurement %s missing" % name)
    return float(match.group(1))


def bits_at(table, names, time, threshold):
    values = []
    for name in names:
        level = np.interp(time, table["time"], table[name])
        values.append(1 if level > threshold else 0)
    return values


def settle_time(table, names, start, stop, threshold):
    """Latest crossing of the threshold by any of the nets between start and stop."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    latest = None
    for name in names:
        for rising in (True, False):
            times = crossings(time[window], table[name][window], threshold, rising)
            if times.size:
                latest = times.max() if latest is None else max(latest, times.max())
    return latest


def deck_parameter(deck, name):
    match = re.search(r"%s=([0-9.]+)n" % name, (ROOT / "benches" / deck).read_text())
    if not match:
        raise BenchError("%s sets no %s" % (deck, name))
    return float(match.group(1))


def ring_position(table, threshold):
    """Ring position in taps at any time, from the rising edges of tap 0."""
    edges = crossings(table["time"], table["tap0"], threshold, rising=True)
    if edges.size < 4:
        raise BenchError("tap 0 rose only %d times" % edges.size)
    return lambda t: 32.0 * np.interp(t, edges, np.arange(edges.size), left=np.nan, right=np.nan)


def read_rule(args, work, header, cells, vdd):
    deck_name = "tdc_ring.sp" if args.taps == "ring" else "tdc_read.sp"
    tref_ns = deck_parameter(deck_name, "tref")
    stop_ns = deck_parameter(deck_name, "tfirst") + (args.samples + WARMUP + 1.2) * tref_ns
    deck = prepare(deck_name, work, header, cells, stop_ns)
    log = run_ngspice(deck)
    current = measured(log, "tdc_supply_current")

    # read the waveforms
    progress("reading waveforms")
    code_names = ["code%d" % k for k in range(32)]
    lap0_names = ["lap0_%d" % i for i in range(6)]
    lap16_names = ["lap16_%d" % i for i in range(6)]
    table = read_table(work / deck_name.replace(".sp", ".txt"),
                       ["ref_int", "tap0"] + code_names + lap0_names + lap16_names)
    threshold = vdd / 2
    edges = crossings(table["time"], table["ref_int"], threshold, rising=True)
    if edges.size < args.samples + WARMUP + 1:
        raise BenchError("only %d reference edges, expected %d" % (edges.size, args.samples + WARMUP + 1))
    if args.taps == "ring":
        position_at = ring_position(table, threshold)
    else:
        position_at = lambda t: (t - 0.1e-9) / (TAP_PS * 1e-12)

    # decode every sample just before the next edge
    progress("decoding %d samples" % args.samples)
    records = []
    for i in range(WARMUP, WARMUP + args.samples + 1):
        hold = edges[i] + 0.9 * tref_ns * 1e-9
        if hold > table["time"][-1]:
            raise BenchError("sample %d is held past the end of the run" % i)
        code = tdc.code_from_bits(bits_at(table, code_names, hold, threshold))
        lap0 = tdc.word_from_bits(bits_at(table, lap0_names, hold, threshold))
        lap16 = tdc.word_from_bits(bits_at(table, lap16_names, hold, threshold))
        ring = float(position_at(edges[i]))
        if not np.isfinite(ring):
            raise BenchError("sample %d lies outside the ring's measured edges" % i)
        try:
            f = tdc.phase(code)
            r = tdc.position(code, lap0, lap16)
        except tdc.CodeError as error:
            progress("sample %d rejected: %s" % (i, error))
            f, r = None, None
        records.append((i, edges[i], ring, code, lap0, lap16, f, r))

    # compare each difference of R with the ring's own step
    errors = 0
    branches = {"low": 0, "counter 0": 0, "high": 0}
    offsets = []
    for previous, current_record in zip(records, records[1:]):
        r0, r1 = previous[7], current_record[7]
        if r0 is None or r1 is None:
            errors += 1
            continue
        step = current_record[2] - previous[2]
        difference = (r1 - r0 - step + 1024) % 2048 - 1024
        if abs(difference) > 0.5 + 1e-3:
            errors += 1
            progress("sample %d read error, R step %.2f against ring step %.3f" % (
                current_record[0], (r1 - r0) % 2048, step))
    for record in records:
        f, r = record[6], record[7]
        if f is None:
            continue
        branches["low" if f < 12 else ("counter 0" if f < 28 else "high")] += 1
        offsets.append(r - record[2])
    offsets = np.array(offsets)
    offsets = (offsets - offsets[0] + 1024) % 2048 - 1024
    if not len(offsets):
        raise BenchError("no sample decoded")

    # clock to output of the codes and lap registers
    code_delay = []
    lap_delay = []
    for i in range(WARMUP, WARMUP + args.samples):
        latest = settle_time(table, code_names, edges[i], edges[i + 1] - 1e-12, threshold)
        if latest is not None:
            code_delay.append(latest - edges[i])
        latest = settle_time(table, lap0_names + lap16_names, edges[i], edges[i + 1] - 1e-12, threshold)
        if latest is not None:
            lap_delay.append(latest - edges[i])
    if not code_delay or not lap_delay:
        raise BenchError("no output edge after any reference edge")

    with open(work / "tdc_samples.txt", "w") as handle:
        handle.write("sample time_ns ring_taps code lap0 lap16 f R\n")
        for i, t, ring, code, lap0, lap16, f, r in records:
            handle.write("%d %.4f %.3f %08x %d %d %s %s\n" % (i, t * 1e9, ring, code, lap0, lap16, f, r))

    return {
        "tdc_samples": len(records),
        "tdc_read_errors": errors,
        "tdc_samples_low_f": branches["low"],
        "tdc_samples_counter0": branches["counter 0"],
        "tdc_samples_high_f": branches["high"],
        "tdc_position_error_span_taps": float(offsets.max() - offsets.min()),
        "tdc_clock_to_q_ps": 1e12 * max(code_delay),
        "tdc_lap_clock_to_q_ps": 1e12 * max(lap_delay),
        "tdc_read_bench_power_uw": -current * vdd * 1e6,
    }


def power(work, header, cells, vdd):
    deck = prepare("tdc_power.sp", work, header, cells)
    log = run_ngspice(deck)
    current = measured(log, "tdc_supply_current")
    table = read_table(work / "tdc_power.txt", ["ref_int", "code0"])
    if crossings(table["time"], table["ref_int"], vdd / 2).size < 3:
        raise BenchError("power bench saw fewer than three reference edges")
    return {"tdc_power_uw": -current * vdd * 1e6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--work", default=None)
    parser.add_argument("--skip-power", action="store_true")
    parser.add_argument("--taps", choices=("sources", "ring"), default="ring",
                        help="taps from the ring and tap buffers, or from sources through 200 ohm")
    args = parser.parse_args()

    header = Path(os.environ.get("LETFA_HEADER", ROOT / "build" / ("header_%s.spice" % args.corner))).resolve()
    cells = Path(os.environ["LETFA_CELLS"]).resolve() if os.environ.get("LETFA_CELLS") else None
    for path in (header, cells):
        if path is not None and not path.is_file():
            raise BenchError("missing %s (run make netlists header)" % path)
    work = Path(args.work or "/tmp/letfa_tdc/%s" % args.corner)
    work.mkdir(parents=True, exist_ok=True)
    vdd = supply_voltage(header)

    figures = read_rule(args, work, header, cells, vdd)
    if not args.skip_power:
        figures.update(power(work, header, cells, vdd))
    for name, value in figures.items():
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, int) else ("%.4g" % value)))
    return 1 if figures["tdc_read_errors"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print("tdc bench failed: %s" % error, file=sys.stderr)
        sys.exit(2)
