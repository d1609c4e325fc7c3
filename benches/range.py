#!/usr/bin/env python3
"""Output range of the flying adder"""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from letfa import flying_adder as fa  # noqa: E402
from letfa import cards, slots, waveform  # noqa: E402
from letfa.model import word_bounds  # noqa: E402

DECK = ROOT / "benches" / "range.sp"
FRAME_DECK = ROOT / "benches" / "range_frame.sp"
STANDARD_CELLS = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SUPPLY = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
REFERENCE_PERIOD = 10e-9
TAPS = 32
TICKS = os.sysconf("SC_CLK_TCK")

# tap 0 rises before this are left out of the ring's rate, as in the loop bench's idle run
RING_SETTLE = 3e-9
FRAME_STOP = 10e-9

# The words are loaded before the frame run's end, where the ring has settled, to save the
# transistor run 5 ns.
LOAD_START = 5e-9

# Each word runs a whole number of cycles of the fraction pattern, and at least this many
# periods, so that the mean period is 2·CN taps.
LEAST_PERIODS = 4

# the increments change this long after the midpoint between two edges of their path
INCREMENT_DELAY = 0.2e-9

# First target after the lap tap where run rises. The start pulse comes 16 to 48 taps after run
# and lasts 8, and the adders settle from it in about 14 taps at slow, all before the first edge.
RUN_LEAD = 86.25

# the second increment changes this many taps before the first target, after the start pulse
FIRST_CHANGE = 8
LOAD_PULSE = dco.LOAD_WIDTH
REPORT_STEP = 10e-9

# run on past the last target by the slowest edge latency and a margin
TAIL = 2.0e-9


def fraction_cycle(code):
    """Periods after which the fraction of 2·CN repeats, for a word in sixteenths of a tap."""
    if not isinstance(code, (int, np.integer)) or code <= 0:
        raise ValueError(f"word code {code!r} is not a positive integer")
    return 8 // math.gcd(int(code), 8)


def periods_for(code, least=LEAST_PERIODS):
    cycle = fraction_cycle(code)
    return cycle * -(-least // cycle)


def taps_per_reference(tap0_rises, settle=RING_SETTLE):
    """Return (taps per 10 ns reference, tap spacing) from tap 0's rises after settle."""
    rises = np.asarray(tap0_rises, dtype=float)
    rises = rises[rises > settle]
    if rises.size < 3:
        raise ValueError(f"tap 0 rose {rises.size} times after {settle * 1e9:.1f} ns, need 3")
    if np.any(np.diff(rises) <= 0):
        raise ValueError("tap 0 rises are not in order")
    delta = float(rises[-1] - rises[0]) / (rises.size - 1) / TAPS
    return REFERENCE_PERIOD / delta, delta


def schedule(start_code, codes, counts):
    """Return loads, increments and edge codes of paths B and A for each word held counts periods.

    Codes are absolute positions in sixteenths of a tap; an edge falls on the tap of its code's
    whole part. Path A sits half of the running period after path B, so its step across a word
    change is the sum of the two half periods.
    """
    if len(codes) != len(counts) or not codes:
        raise ValueError("need one period count for each word")
    words = [code for code, count in zip(codes, counts) for _ in range(count)]
    words += [words[-1]] * 3
    b_edges = start_code + np.concatenate(([0], np.cumsum([2 * w for w in words[:-3]])))
    a_edges = b_edges + np.array(words[:b_edges.size])
    loads = {"b": (start_code & fa.MASK, (2 * words[0]) & fa.MASK),
             "a": ((start_code + words[0]) & fa.MASK, (words[0] + words[1]) & fa.MASK)}
    increments = {"b": [(2 * w) & fa.MASK for w in words[1:]],
                  "a": [(w + v) & fa.MASK for w, v in zip(words[1:], words[2:])]}
    return loads, increments, {"b": b_edges, "a": a_edges}


def word_frequency(rises, begin, count, end):
    """Return (frequency, periods) over `count` periods from the first rise at or after begin.

    When the run ends at `end` before the last of them, the clock made only the periods
    returned and an open one, which lasts at least until the end. The frequency returned is
    then the bound (periods + 1) / (end - first rise) over those, taken from begin for a
    clock with no rise at all.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    if count < 1:
        raise ValueError("count must be positive")
    if not end > begin:
        raise ValueError("the run must end after the word begins")
    first = int(np.searchsorted(rises, begin))
    chosen = rises[first:first + count + 1]
    chosen = chosen[chosen <= end]
    periods = np.diff(chosen)
    if periods.size == count:
        return count / float(chosen[-1] - chosen[0]), periods
    start = chosen[0] if chosen.size and chosen[0] < end else begin
    return (periods.size + 1) / float(end - start), periods


def range_figures(codes, frequencies):
    """Return (f_max, f_min): the frequency at the smallest word and at the largest."""
    codes = np.asarray(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.size != frequencies.size or np.unique(codes).size != codes.size:
        raise ValueError("need one frequency for each of two or more different words")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError(f"frequencies must be positive, got {frequencies}")
    return float(frequencies[np.argmin(codes)]), float(frequencies[np.argmax(codes)])


class Frame:
    """Times of ring positions in the lap counters' frame, from the frame run."""

    def __init__(self, frame_time, frame_position, delta):
        self.frame_time = frame_time
        self.frame_position = frame_position
        self.delta = delta
        self.load_start = LOAD_START
        laps = int(np.ceil((self.load_start + dco.RUN_AFTER - frame_time) / (TAPS * delta))) + 1
        self.run_position = frame_position + TAPS * laps

    def time(self, position):
        return self.frame_time + (position - self.frame_position) * self.delta

    def edge_time(self, code):
        return self.time(int(code) // 16)


def increment_changes(frame, load, increments, edges):
    """Return per-bit (time, level) changes of one path's increment bus.

    The start pulse after run takes the first increment, and each edge the one after, which
    sets the period two edges on. The second increment therefore comes once the start pulse has
    ended, FIRST_CHANGE taps before the first target, and each later one halfway between edges.
    """
    values = [(0.0, 0), (frame.load_start + 0.1e-9, load[0]),
              (frame.load_start + dco.WORD_AFTER, load[1]),
              (frame.load_start + dco.LOAD_AFTER[1] + LOAD_PULSE, increments[0])]
    if increments[1:]:
        values.append((frame.edge_time(edges[0]) - FIRST_CHANGE * frame.delta, increments[1]))
    previous = frame.edge_time(edges[0])
    for value, code in zip(increments[2:], edges[1:]):
        edge = frame.edge_time(code)
        values.append(((previous + edge) / 2 + INCREMENT_DELAY, value))
        previous = edge
    return [[(t, (v >> bit) & 1) for t, v in values] for bit in range(fa.WORD_BITS)]


def write_stimulus(folder, vdd, stop, frame, loads, increments, edges):
    """Write the logic inputs and the stop time."""
    stimulus = {"run": [(0.0, 0), (frame.time(frame.run_position - 2), 1)]}
    pulses = [(0.0, 0)]
    for after in dco.LOAD_AFTER:
        pulses += [(frame.load_start + after, 1), (frame.load_start + after + LOAD_PULSE, 0)]
    stimulus["ldclk"] = pulses
    for path, name in (("b", "incb"), ("a", "inca")):
        changes = increment_changes(frame, loads[path], increments[path], edges[path])
        for bit, bit_changes in enumerate(changes):
            stimulus[f"{name}{bit}"] = bit_changes
    lines = ["* logic inputs"]
    lines += [dco.pwl_bit(node, node, changes, vdd) for node, changes in stimulus.items()]
    lines += [f".csparam stop_time={stop:.6e}", f".csparam report_step={REPORT_STEP:.6e}", ""]
    (folder / "stimulus.spice").write_text("\n".join(lines))


def write_corner(folder, header, cells):
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    for path in [Path(header), kit_cells] + cells:
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make")
    (folder / "corner.spice").write_text(
        f"* corner\n.include {Path(header).resolve()}\n.include {kit_cells}\n")
    (folder / "cells.spice").write_text(
        "* leaf cells\n" + "".join(f".include {path.resolve()}\n" for path in cells))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


def cpu_seconds(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / TICKS


def simulate(deck, folder, label, stop):
    """Run a deck in its folder, print its progress, and return its table and CPU time."""
    table = folder / "range.txt"
    table.unlink(missing_ok=True)
    command = ["ngspice", "-b", str(deck)]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    print(f"{label}: running {deck.name} to {stop * 1e9:.1f} ns in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{label}.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("progress "):
                print(f"{label}: {float(line.split()[1]) * 1e9:.1f} of {stop * 1e9:.1f} ns "
                      f"simulated, {cpu_seconds(process.pid) or 0:.0f} s of CPU", flush=True)
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"{label}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if any(word in line.lower() for word in ("error", "aborted", "unknown subckt"))]
    if process.returncode != 0 or failed or not table.exists():
        print(text[-3000:])
        raise SystemExit(f"{label}: ngspice failed with status {process.returncode}")
    result = waveform.read_table(table)
    if result["time"][-1] < stop - 2e-12:
        raise SystemExit(f"{label}: the table ends at {result['time'][-1] * 1e9:.3f} ns")
    print(f"{label}: ngspice took {cpu:.0f} s of CPU", flush=True)
    return result, cpu


def check_laps(table, frame, vdd):
    """Return the count of tap 0 laps whose counter value disagrees with the frame."""
    rises = waveform.crossings(table["time"], table["v(tap0)"], vdd / 2)
    rises = rises[(rises > frame.frame_time - frame.delta / 2) &
                  (rises + 20 * frame.delta < table["time"][-1])]
    wrong = 0
    for rise in rises:
        lap = round((rise - frame.frame_time) / (TAPS * frame.delta))
        expected = (frame.frame_position // TAPS + lap) % 64
        if dco.lap_value(table, rise + 16 * frame.delta, vdd) != expected:
            wrong += 1
    return wrong, rises.size


def parse_words(text):
    codes = [fa.to_code(float(word)) for word in text.split(",") if word.strip()]
    if len(set(codes)) < 2 or len(set(codes)) != len(codes) or min(codes) <= 0:
        raise SystemExit(f"need two or more different positive words, got {text!r}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf-cell netlists, separated by spaces (default: build/xschem)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--words", help="words in taps, comma separated (default: the clamp)")
    parser.add_argument("--curve", type=int, default=0,
                        help="this many words spread evenly over the clamp instead")
    parser.add_argument("--least-periods", type=int, default=LEAST_PERIODS)
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the tables of an earlier run in the work folder")
    args = parser.parse_args()
    if args.vdd is None:
        args.vdd = float(os.environ.get("SIGNOFF_VDD", SUPPLY.get(args.corner, 1.8)))
    header = args.header or str(ROOT / "build" / f"header_{args.corner}.spice")
    if args.cells:
        cells = [Path(path) for path in args.cells.split()]
    else:
        cells = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
        if not cells:
            raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")
    workdir = Path(args.workdir or ROOT / "build" / "range" / args.corner).resolve()
    try:
        header = str(cards.shared_header(header, workdir))
    except cards.HeaderError as error:
        raise SystemExit(f"dco bench: {error}")
    vdd = args.vdd

    # Idle ring with the link pair as its loads: the lap counters' frame and the ring's rate.
    # The ring, taps and counters are those of the transistor run, which repeats the frame
    # closely enough for the stimulus, and the bench checks the counter on every lap.
    folder = workdir / "frame"
    if args.analyse_only:
        table, frame_cpu = waveform.read_table(folder / "range.txt"), 0.0
    else:
        write_corner(folder, header, cells)
        table, frame_cpu = simulate(FRAME_DECK, folder, "frame", FRAME_STOP)
    try:
        frame_time, frame_position, delta = dco.find_frame(table, vdd)
        taps, idle_delta = taps_per_reference(
            waveform.crossings(table["time"], table["v(tap0)"], vdd / 2))
    except ValueError as error:
        raise SystemExit(f"frame run: {error}")
    count = round(taps)
    low, high = word_bounds(count)
    print(f"idle ring: tap spacing {idle_delta * 1e12:.3f} ps, {taps:.3f} taps per reference",
          flush=True)
    print(f"idle_taps_per_reference = {taps:.4f}")
    print(f"word_low = {low / 16:.4f}")
    print(f"word_high = {high / 16:.4f}")
    print(f"tap 0 at {frame_time * 1e9:.4f} ns is ring position {frame_position}", flush=True)

    # words and their schedule
    if args.words:
        codes = parse_words(args.words)
    elif args.curve >= 2:
        codes = sorted({int(round(low + (high - low) * k / (args.curve - 1)))
                        for k in range(args.curve)})
    else:
        codes = [low, high]
    # The largest word runs first, so that a word the paths can't follow spoils no other.
    codes = sorted(codes, reverse=True)
    counts = [periods_for(code, args.least_periods) for code in codes]
    frame = Frame(frame_time, frame_position, delta)
    start = int(round((frame.run_position + RUN_LEAD) * 16))
    loads, increments, edges = schedule(start, codes, counts)
    stop = frame.edge_time(edges["b"][sum(counts)]) + TAIL
    print("words " + ", ".join(f"{code / 16:.4f} for {n} periods" for code, n in
                               zip(codes, counts)) + f", stop at {stop * 1e9:.1f} ns",
          flush=True)

    # ring, taps and link pair with the words, one of the heavy-deck slots
    folder = workdir / "range"
    if args.analyse_only:
        return report(waveform.read_table(folder / "range.txt"), frame, vdd, codes, counts, edges)
    write_corner(folder, header, cells)
    write_stimulus(folder, vdd, stop, frame, loads, increments, edges)
    with slots.slot("range"):
        table, run_cpu = simulate(DECK, folder, "range", stop)
    memory = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024**2
    print(f"cpu_s = {frame_cpu + run_cpu:.0f}")
    print(f"memory_gb = {memory:.2f}")
    return report(table, frame, vdd, codes, counts, edges)


def report(table, frame, vdd, codes, counts, edges):
    """Print the period and frequency at each word from the clock's rises."""
    time = table["time"]
    half = vdd / 2
    wrong, laps = check_laps(table, frame, vdd)
    if wrong:
        print(f"counter 0 disagrees with the frame on {wrong} of {laps} laps")
        return 1
    print(f"counter 0 agrees with the frame on all {laps} laps")
    tap0 = waveform.crossings(time, table["v(tap0)"], half)
    tap0 = tap0[tap0 > frame.time(frame.run_position)]
    delta = float(tap0[-1] - tap0[0]) / (tap0.size - 1) / TAPS
    print(f"delta_ps = {delta * 1e12:.3f}")

    # edge latency from the first edge after run
    run = waveform.crossings(time, table["v(run)"], half)
    rises = waveform.crossings(time, table["v(clk_core)"], half)
    rises = rises[rises > run[0]] if run.size else rises[:0]
    if not rises.size:
        print("no clk_core rise after run")
        return 1
    latency = rises[0] - frame.edge_time(edges["b"][0])
    print(f"first clk_core rise {latency * 1e12:.0f} ps after its target tap")

    # each word from its first edge
    print("   word  periods  mean_taps  min_taps  max_taps  ideal_taps   f_mhz")
    frequencies, short = [], []
    index = 0
    for code, count in zip(codes, counts):
        ideal = 2 * code / 16
        begin = frame.edge_time(edges["b"][index]) + latency - ideal * delta / 4
        frequency, periods = word_frequency(rises, begin, count, time[-1])
        frequencies.append(frequency * 1e-6)
        taps = periods / delta if periods.size else np.array([np.nan])
        print(f"{code / 16:7.4f}  {periods.size:3d}/{count:<3d}  {np.mean(taps):9.3f}  "
              f"{np.min(taps):8.2f}  {np.max(taps):8.2f}  {ideal:10.3f}  "
              f"{frequency * 1e-6:7.2f}", flush=True)
        if periods.size < count:
            short.append(code)
            print(f"word {code / 16:.4f}: {periods.size} of {count} periods before the run "
                  f"ended, so the frequency is at most {frequency * 1e-6:.2f} MHz")
        index += count

    # A bound from missing periods can't show the top of the range, and a clock that lost
    # targets at the largest word is no evidence for its bottom, so the range is left unread.
    if short:
        print(f"{len(short)} of {len(codes)} words ran short of their periods: no range figures")
        return 1
    highest, lowest = range_figures(codes, frequencies)
    print(f"f_max_mhz = {highest:.3f}")
    print(f"f_min_mhz = {lowest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
