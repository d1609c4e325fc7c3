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
READ_DELAY = 200e-12
READ_GUARD = 20e-12

# The ring's spacing in the deck sets the reference period for a step, so a short run of the same
# deck measures it first. A spacing taken from another bench can be a few percent off, which turns
# the golden-ratio step into one near 3/5 of a lap at slow and leaves 5-tap holes between samples.
FRAME_NS = 12.0
FRAME_SETTLE = 4e-9


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text.replace("=", " "), flush=True)


def supply_voltage(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.MULTILINE)
    if not match:
        raise BenchError("%s sets no .param vdd" % header)
    return float(match.group(1))


def prepare(deck, work, header, cells, stop_ns=None, tref_ns=None, tdc_netlist=None):
    """Copy a deck into the work folder with absolute includes and output paths."""
    text = (ROOT / "benches" / deck).read_text()
    text = text.replace(".include build/header_tt.spice", ".include %s" % header)
    if tref_ns is not None:
        text, count = re.subn(r"^(\.param tref=)\S+", r"\g<1>%.6fn" % tref_ns, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("%s: no single .param tref to set" % deck)
    if tdc_netlist is not None:
        if ".include spice/letfa_tdc.spice\n" not in text:
            raise BenchError("%s does not include spice/letfa_tdc.spice" % deck)
        text = text.replace(".include spice/letfa_tdc.spice\n", ".include %s\n" % Path(tdc_netlist).resolve())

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


def transition_time(table, name, vdd, rising, after):
    """Mean 20 to 80% transition time of one net's edges of one direction after a time."""
    time, value = table["time"], table[name]
    low = crossings(time, value, 0.2 * vdd, rising)
    high = crossings(time, value, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    spans = []
    for start in first[first > after]:
        later = second[(second > start) & (second < start + 1e-9)]
        if later.size:
            spans.append(later[0] - start)
    if not spans:
        raise BenchError("%s has no whole %s edge" % (name, "rising" if rising else "falling"))
    return float(np.mean(spans))


def deck_parameter(deck, name):
    match = re.search(r"%s=([0-9.]+)n" % name, (ROOT / "benches" / deck).read_text())
    if not match:
        raise BenchError("%s sets no %s" % (deck, name))
    return float(match.group(1))


def ring_spacing(time, tap0, threshold, settle):
    """Mean tap spacing in seconds from the rising edges of tap 0 after settle."""
    edges = crossings(time, tap0, threshold, rising=True)
    edges = edges[edges > settle]
    if edges.size < 3:
        raise BenchError("tap 0 rose %d times after %.1f ns, too few to measure the ring" % (edges.size, settle * 1e9))
    return float((edges[-1] - edges[0]) / (32 * (edges.size - 1)))


def deck_spacing(deck_name, work, header, cells, vdd, reuse, tdc_netlist=None):
    """Tap spacing in seconds of the ring in a deck, from a short run of that deck."""
    folder = work / "frame"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    if reuse:
        progress("reading the earlier frame run in %s" % folder)
    else:
        progress("frame run: the deck to %.1f ns for the ring's tap spacing" % FRAME_NS)
        run_ngspice(prepare(deck_name, folder, header, cells, FRAME_NS, None, tdc_netlist))
    table = read_table(folder / deck_name.replace(".sp", ".txt"), ["tap0"])
    return ring_spacing(table["time"], table["tap0"], vdd / 2, FRAME_SETTLE)


def ring_position(table, threshold):
    """Ring position in taps at any time, from the rising edges of tap 0."""
    edges = crossings(table["time"], table["tap0"], threshold, rising=True)
    if edges.size < 4:
        raise BenchError("tap 0 rose only %d times" % edges.size)
    return lambda t: 32.0 * np.interp(t, edges, np.arange(edges.size), left=np.nan, right=np.nan)


def read_rule(args, work, header, cells, vdd):
    deck_name = {"ring": "tdc_ring.sp", "isolated": "tdc_ring_isolated.sp", "sources": "tdc_read.sp"}[args.taps]
    tref_ns = deck_parameter(deck_name, "tref")
    step = getattr(args, "step", None)
    if step is not None:
        if args.taps == "sources":
            spacing = TAP_PS
        else:
            spacing = 1e12 * deck_spacing(deck_name, work, header, cells, vdd, args.reuse, getattr(args, "tdc", None))
        if not 1 <= step <= 31:
            raise BenchError("step %.4g taps lies outside 1 to 31" % step)
        tref_ns = step * spacing / 1000
        progress("reference period %.4f ns, a step of %.4f taps at %.2f ps" % (tref_ns, step, spacing))
    stop_ns = deck_parameter(deck_name, "tfirst") + (args.samples + WARMUP + 2.2) * tref_ns + 3.0
    if args.reuse:
        log_path = work / deck_name.replace(".sp", ".log")
        if not log_path.is_file():
            raise BenchError("no earlier run in %s" % work)
        progress("reading the earlier run in %s" % work)
        log = log_path.read_text()
    else:
        deck = prepare(deck_name, work, header, cells, stop_ns,
                       tref_ns if step is not None else None, getattr(args, "tdc", None))
        log = run_ngspice(deck)
    current = measured(log, "tdc_supply_current")

    # read the waveforms
    progress("reading waveforms")
    code_names = ["code%d" % k for k in range(32)]
    lap0_names = ["lap0_%d" % i for i in range(6)]
    lap16_names = ["lap16_%d" % i for i in range(6)]
    columns = ["ref_int"] + code_names + lap0_names + lap16_names
    if args.taps != "sources":
        columns += ["tap%d" % k for k in range(32)] + ["xtdc.ref_clk%d" % j for j in range(4)] + ["xtdc.ref_lap"]
    table = read_table(work / deck_name.replace(".sp", ".txt"), columns)
    threshold = vdd / 2
    edges = crossings(table["time"], table["ref_int"], threshold, rising=True)
    if edges.size < args.samples + WARMUP + 2:
        raise BenchError("only %d reference edges, expected %d" % (edges.size, args.samples + WARMUP + 2))
    if args.taps != "sources":
        position_at = ring_position(table, threshold)
    else:
        position_at = lambda t: (t - 0.1e-9) / (TAP_PS * 1e-12)

    # typical clock to output of a code going to 1 and to 0
    typical = {}
    for rising in (True, False):
        delays = []
        for name in code_names:
            for t in crossings(table["time"], table[name], threshold, rising):
                before = edges[edges < t]
                if before.size > WARMUP:
                    delays.append(t - before[-1])
        if not delays:
            raise BenchError("no code went to %d" % rising)
        typical[rising] = 1e12 * float(np.median(delays))
    progress("codes go to 1 %.0f ps and to 0 %.0f ps after ref_int (medians)" % (typical[True], typical[False]))
    settled_by = 0.8e-12 * min(typical.values())
    if settled_by < READ_DELAY + READ_GUARD:
        raise BenchError("codes change %.0f ps after ref_int, too soon for a read %.0f ps after it" % (
            min(typical.values()), 1e12 * READ_DELAY))

    # decode every sample just before the next edge
    progress("decoding %d samples" % args.samples)
    records = []
    bubbles = 0
    for i in range(WARMUP, WARMUP + args.samples + 1):
        # Read each sample after the next reference edge, once its last code has settled and before
        # the next decision can reach a code, as the loop logic reads it several ns later. Near a
        # boundary at slow a flop settles up to 1.3 ns after the reference edge, and a 1 comes a
        # latch stage after a 0, so an earlier read takes stale ones on the rising boundaries only.
        hold = edges[i + 1] + READ_DELAY
        last = settle_time(table, code_names, edges[i], edges[i + 1] + settled_by, threshold)
        if last is not None:
            hold = max(hold, last + READ_GUARD)
        if hold > edges[i + 1] + settled_by or hold > table["time"][-1]:
            raise BenchError("sample %d settles %.0f ps after the next reference edge, too late to read" % (
                i, 1e12 * (hold - edges[i + 1])))
        code = tdc.code_from_bits(bits_at(table, code_names, hold, threshold))
        lap0 = tdc.word_from_bits(bits_at(table, lap0_names, hold, threshold))
        lap16 = tdc.word_from_bits(bits_at(table, lap16_names, hold, threshold))
        ring = float(position_at(edges[i]))
        if not np.isfinite(ring):
            raise BenchError("sample %d lies outside the ring's measured edges" % i)
        try:
            tdc.half_taps(code)
            clean = True
        except tdc.CodeError:
            clean = False
            bubbles += 1
            progress("sample %d has a bubble: code %08x at ring phase %.2f" % (i, code, ring % 32))
        r = tdc.decode_position(code, lap0, lap16) / 2
        records.append((i, edges[i], ring, code, lap0, lap16, clean, r))

    # compare each difference of R with the ring's own step
    readings = np.array([record[7] for record in records])
    ring_positions = np.array([record[2] for record in records])
    progress("the ring moved %.4f taps between samples on average" % np.mean(np.diff(ring_positions)))
    steps = tdc.step_errors(readings, ring_positions)
    errors = 0
    for record, step in zip(records[1:], steps):
        if abs(step) > 0.5 + 1e-3:
            errors += 1
            progress("sample %d read error, R step off by %.3f tap at ring phase %.2f" % (
                record[0], step, record[2] % 32))
    offsets = tdc.position_errors(readings, ring_positions)
    branches = {"low": 0, "counter 0": 0, "high": 0}
    for record in records:
        f = (record[7] % 32)
        branches["low" if f < 12 else ("counter 0" if f < 28 else "high")] += 1

    # decision boundary of every flop against the ring position
    progress("flop decision boundaries, taps from the ideal less their median")
    phases = (ring_positions + tdc.sampling_offset(readings, ring_positions)) % 32
    boundaries = []
    for flop in range(32):
        rise, fall = tdc.ideal_boundaries(flop)
        bits = [(record[3] >> flop) & 1 for record in records]
        try:
            rise_offset, rise_gap, rise_wrong = tdc.decision_boundary(phases, bits, rise, True)
            fall_offset, fall_gap, fall_wrong = tdc.decision_boundary(phases, bits, fall, False)
        except ValueError as error:
            raise BenchError("flop %d: %s" % (flop, error))
        boundaries.append((flop, rise_offset, fall_offset, max(rise_gap, fall_gap), rise_wrong + fall_wrong))
    centre = float(np.median([b[1] for b in boundaries] + [b[2] for b in boundaries]))
    for flop, rise_offset, fall_offset, gap, wrong in boundaries:
        progress("flop %2d rise %+.3f fall %+.3f (resolution %.3f, %d samples off)" % (
            flop, rise_offset - centre, fall_offset - centre, gap, wrong))
    spread = [abs(b[1] - centre) for b in boundaries] + [abs(b[2] - centre) for b in boundaries]
    kinds = tdc.boundary_summary([b[1] - centre for b in boundaries], [b[2] - centre for b in boundaries])
    for kind in ("full", "half"):
        progress("%s-tap flops: rise %+.3f fall %+.3f tap on average" % (kind, kinds[kind + "_rise"], kinds[kind + "_fall"]))
    split = tdc.half_lap_split(phases, offsets)
    progress("reading error on positions 16 to 32 less that on 0 to 16: %+.3f tap" % split)

    branch_figures = {}
    if args.taps != "sources":
        # sampling instant of each branch of the reference tree
        branch_names = ["xtdc.ref_clk%d" % j for j in range(4)] + ["xtdc.ref_lap"]
        instants = {}
        for name in branch_names:
            times = crossings(table["time"], table[name], threshold, rising=True)
            delays = []
            for i in range(WARMUP, WARMUP + args.samples + 1):
                after = times[(times > edges[i]) & (times < edges[i] + 0.5e-9)]
                if not after.size:
                    raise BenchError("%s has no rising edge after reference edge %d" % (name, i))
                delays.append(after[0] - edges[i])
            instants[name] = (1e12 * np.mean(delays), 1e12 * (np.max(delays) - np.min(delays)))
            progress("%s rises %.1f ps after ref_int (spread %.1f ps)" % (name, *instants[name]))
        flop_means = [instants[name][0] for name in branch_names[:4]]

        # tap timing against tap 0, each edge direction apart
        rising0 = crossings(table["time"], table["tap0"], threshold, rising=True)
        period = np.mean(np.diff(rising0))
        late = {True: [], False: []}
        for k in range(32):
            for direction, shift in ((True, k), (False, k + 16)):
                offsets_k = []
                for t in crossings(table["time"], table["tap%d" % k], threshold, rising=direction):
                    if rising0[0] + period < t < rising0[-1] - period:
                        ideal = np.interp(t, rising0, np.arange(rising0.size)) * 32
                        offsets_k.append((ideal - shift + 16) % 32 - 16)
                if not offsets_k:
                    raise BenchError("tap %d has no edge inside the run" % k)
                late[direction].append(np.mean(offsets_k))
        tap_centre = np.mean(late[True] + late[False])
        rising_late = np.array(late[True]) - tap_centre
        falling_late = np.array(late[False]) - tap_centre
        progress("tap rising edges against tap 0, taps: " + " ".join("%+.3f" % x for x in rising_late))
        progress("tap falling edges against tap 0, taps: " + " ".join("%+.3f" % x for x in falling_late))
        tap_offsets = np.concatenate((rising_late, falling_late))

        # edge rates of the two halves of the taps at the flop inputs
        slews = {}
        for direction in (True, False):
            for half, taps in (("0-15", range(16)), ("16-31", range(16, 32))):
                times = [transition_time(table, "tap%d" % k, vdd, direction, rising0[0] + period) for k in taps]
                slews[(direction, half)] = 1e12 * np.mean(times)
                progress("taps %s %s in %.1f ps (20 to 80%%)" % (half, "rise" if direction else "fall",
                                                                slews[(direction, half)]))
        half_lateness = {}
        for direction in (True, False):
            values = late[True] if direction else late[False]
            half_lateness[direction] = float(np.mean(values[16:]) - np.mean(values[:16]))
            progress("taps 16-31 %s later than taps 0-15 by %+.4f tap" % ("rise" if direction else "fall",
                                                                       half_lateness[direction]))

        # each flop against the crossings of its own taps
        own = []
        for (flop, rise_offset, fall_offset, gap, wrong), (rise_taps, fall_taps) in zip(
                boundaries, tdc.boundaries_from_taps(rising_late, falling_late)):
            own += [rise_offset - rise_taps, fall_offset - fall_taps]
        own = np.array(own) - np.median(own)
        for flop in range(32):
            progress("flop %2d against its own taps: rise %+.3f fall %+.3f" % (flop, own[2 * flop], own[2 * flop + 1]))

        branch_figures = {
            "tdc_branch_skew_ps": float(max(flop_means) - min(flop_means)),
            "tdc_lap_branch_lead_ps": float(min(flop_means) - instants["xtdc.ref_lap"][0]),
            "tdc_largest_tap_offset_taps": float(np.max(np.abs(tap_offsets))),
            "tdc_largest_offset_against_own_taps": float(np.max(np.abs(own))),
            "tdc_upper_half_rise_lag_taps": half_lateness[True],
            "tdc_upper_half_fall_lag_taps": half_lateness[False],
            "tdc_tap_rise_ps": float(np.mean([slews[(True, h)] for h in ("0-15", "16-31")])),
            "tdc_tap_fall_ps": float(np.mean([slews[(False, h)] for h in ("0-15", "16-31")])),
        }

    with open(work / "tdc_samples.txt", "w") as handle:
        handle.write("sample time_ns ring_taps code lap0 lap16 clean R\n")
        for i, t, ring, code, lap0, lap16, clean, r in records:
            handle.write("%d %.4f %.3f %08x %d %d %d %.1f\n" % (i, t * 1e9, ring, code, lap0, lap16, clean, r))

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
        "tdc_bubbles": bubbles,
        "tdc_samples_low_f": branches["low"],
        "tdc_samples_counter0": branches["counter 0"],
        "tdc_samples_high_f": branches["high"],
        "tdc_largest_step_error_taps": float(np.max(np.abs(steps))),
        "tdc_largest_position_error_taps": float(np.max(np.abs(offsets))),
        "tdc_position_error_span_taps": float(offsets.max() - offsets.min()),
        "tdc_largest_boundary_offset_taps": float(max(spread)),
        "tdc_full_rise_taps": kinds["full_rise"],
        "tdc_full_fall_taps": kinds["full_fall"],
        "tdc_half_rise_taps": kinds["half_rise"],
        "tdc_half_fall_taps": kinds["half_fall"],
        "tdc_rise_fall_split_taps": kinds["split"],
        "tdc_half_lap_split_taps": split,
        **branch_figures,
        "tdc_clock_to_q_ps": 1e12 * max(code_delay),
        "tdc_clock_to_one_ps": typical[True],
        "tdc_clock_to_zero_ps": typical[False],
        "tdc_lap_clock_to_q_ps": 1e12 * max(lap_delay),
        "tdc_read_bench_power_uw": -current * vdd * 1e6,
    }


def power(work, header, cells, vdd, tdc_netlist=None):
    deck = prepare("tdc_power.sp", work, header, cells, tdc_netlist=tdc_netlist)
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
    parser.add_argument("--reuse", action="store_true", help="read the waveforms of the last run in the work folder")
    parser.add_argument("--step", type=float, default=None,
                        help="ring step between samples in taps at the corner's ring tap spacing; 19.777, 32 "
                        "over the golden ratio, spreads the samples evenly over the lap whatever the exact spacing")
    parser.add_argument("--tdc", default=None, help="TDC netlist in place of spice/letfa_tdc.spice")
    parser.add_argument("--taps", choices=("sources", "ring", "isolated"), default="ring",
                        help="taps from the ring with the flying-adder trees, from the ring with buffered "
                        "tree inputs, or from sources through 200 ohm")
    args = parser.parse_args()

    header = Path(os.environ.get("LETFA_HEADER", ROOT / "build" / ("header_%s.spice" % args.corner))).resolve()
    cells = Path(os.environ["LETFA_CELLS"]).resolve() if os.environ.get("LETFA_CELLS") else None
    for path in (header, cells):
        if path is not None and not path.is_file():
            raise BenchError("missing %s (run make netlists header)" % path)
    work = Path(args.work or ROOT / "build" / "tdc" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    vdd = supply_voltage(header)

    figures = read_rule(args, work, header, cells, vdd)
    if not args.skip_power:
        figures.update(power(work, header, cells, vdd, args.tdc))
    for name, value in figures.items():
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, int) else ("%.4g" % value)))
    failed = figures["tdc_read_errors"] or figures.get("tdc_largest_position_error_taps", 0) > 0.5
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print("tdc bench failed: %s" % error, file=sys.stderr)
        sys.exit(2)
