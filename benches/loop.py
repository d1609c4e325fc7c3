#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import concurrent.futures
import contextlib
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa import cards, measure, slots, tdc, waveform  # noqa: E402

BENCHES = ROOT / "benches"
REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 40e-12
TAPS = 32
SUPPLY = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
STANDARD_CELLS = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
COSIM = ROOT / "build" / "logic" / "cosim" / "letfa_ctrl_cosim.so"
TICKS = os.sysconf("SC_CLK_TCK")

# Reference edges before the first locked one: two for the reset synchroniser, one to release
# the ring, then the sample and the two loads. The deck releases reset and raises start before
# the first edge.
FIRST_LOCKED_EDGE = 6

# The reset and start synchronisers take two reference cycles while the ring is powered down.
# Shortening them saves 16 ns of the whole deck, which ngspice steps at its largest time step.
SYNC_CYCLES = 2
SYNC_PERIOD = 2e-9

# The sigma-delta alone moves the mean period of a window by up to two word codes in 2*CN, so
# a correction must shorten the period by more than that.
CORRECTION_MARGIN_TAPS = 0.125

# Clock to output of the loop logic in d_cosim: the slowest retimed increment at tt, 0.645 ns
# from clk_core falling (fastest 0.465 ns from rising), from `make logic-sta`, which synthesises
# the RTL to sky130_fd_sc_hd with Yosys and times it with OpenSTA, unplaced and with 10 fF on
# each output (runs/logic_sta_tt.txt). d_cosim takes one delay for every output.
COSIM_DELAY = "0.65n"

# The status pin rises at the first clk_core rise through the d_cosim delay and the bridge's
# ramp, so its check starts this long after the first clk rise.
STATUS_DELAY = 1e-9

SAVED = ["v(ref_int)", "v(clk)", "v(clkq)", "v(tap0)", "v(pd)", "v(ldclk)", "v(run)",
         "v(enhanced_on)", "i(vsupply)"]
CODE = [f"v(code{k})" for k in range(tdc.CODE_BITS)]
LAP0 = [f"v(lap0_{k})" for k in range(tdc.LAP_BITS)]
LAP16 = [f"v(lap16_{k})" for k in range(tdc.LAP_BITS)]


def wrap(words, first, width=100):
    """Fold a long SPICE line with continuation lines."""
    lines, current = [], first
    for word in words:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}"
    lines.append(current)
    return "\n".join(lines)


def write_corner(args, folder):
    """Write the corner's header and the leaf-cell netlists that a deck includes."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    for path in [Path(args.header), kit_cells] + args.cells:
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make")
    (folder / "corner.spice").write_text(
        f"* corner {args.corner}\n.include {Path(args.header).resolve()}\n.include {kit_cells}\n")
    (folder / "cells.spice").write_text(
        "* leaf cells\n" + "".join(f".include {path.resolve()}\n" for path in args.cells))

    # load the kit's models fast; without these two settings parsing takes minutes
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


def reference_edges(args, locked=None, after=None):
    """Return the rise times of the reference source, and the step's edge and period.

    The two cycles that clock the reset and start synchronisers last SYNC_PERIOD, since the
    ring is still powered down; the period is 10 ns from the ring's release, then stepped.
    locked and after give the reference cycles before and after the step (default: the
    arguments'); with none after, the deck ends at the step's edge.
    """
    locked = args.locked_cycles if locked is None else locked
    after = args.after_cycles if after is None else after
    step_edge = FIRST_LOCKED_EDGE + locked
    periods = np.full(step_edge, REFERENCE_PERIOD)
    periods[:SYNC_CYCLES] = SYNC_PERIOD
    before = args.reference_delay * 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    period = REFERENCE_PERIOD / (1.0 + args.step)
    stepped = before[-1] + period * np.arange(1, after + 1)
    return np.concatenate((before, stepped)), step_edge, period


def write_whole_deck(args, folder, locked=None, after=None):
    """Write the preset codes, the logic model and the reference source of the whole deck."""
    preset = round(args.preset * 16)
    count = round(args.taps)
    lines = [f"* preset word {args.preset:.4f} and taps per reference {count}, preset start "
             f"{int(args.product_mode)}",
             f"a_preset_lock d_preset_lock {'high' if args.product_mode else 'low'}"]
    lines += [f"a_cfg_word{k} d_cfg_word{k} {'high' if preset >> k & 1 else 'low'}"
              for k in range(11)]
    lines += [f"a_cfg_n{k} d_cfg_n{k} {'high' if count >> k & 1 else 'low'}" for k in range(9)]
    (folder / "preset.spice").write_text("\n".join(lines) + "\n")
    (folder / "logic.spice").write_text(
        f'* loop logic\n.model ctrl d_cosim simulation="{COSIM}" delay={COSIM_DELAY}\n')

    # reference with real edges, the period stepped at a rising edge
    rises, step_edge, period = reference_edges(args, locked, after)
    points = ["0", "0"]
    periods = np.append(np.diff(rises), period)
    for rise, length in zip(rises, periods):
        fall = rise + length / 2
        points += [f"{rise * 1e9:.6f}n", "0", f"{(rise + REFERENCE_EDGE) * 1e9:.6f}n", "{vdd}",
                   f"{fall * 1e9:.6f}n", "{vdd}", f"{(fall + REFERENCE_EDGE) * 1e9:.6f}n", "0"]
    stop = args.stop_ns * 1e-9 if args.stop_ns else rises[-1] + 1e-9
    text = [f"* reference: 10 ns, then {period * 1e9:.4f} ns from edge {step_edge} "
            f"at {rises[step_edge] * 1e9:.3f} ns",
            wrap(points + [")"], "vref ref_source 0 pwl("),
            f".csparam stop_time={stop:.6e}",
            f".csparam report_step={args.report_ns * 1e-9:.6e}"]
    (folder / "reference.spice").write_text("\n".join(text) + "\n")
    return rises, step_edge, stop


def cpu_seconds(pid):
    """CPU time of a running process from /proc, or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / TICKS


def simulate(deck, folder, label, table_name, stop):
    """Run one deck in its folder, print its progress, and return its table and CPU time."""
    table = folder / table_name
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
                cpu = cpu_seconds(process.pid)
                simulated = float(line.split()[1]) * 1e9
                print(f"{label}: {simulated:.1f} of {stop * 1e9:.1f} ns simulated, "
                      f"{cpu or 0:.0f} s of CPU", flush=True)
        # read the CPU before reaping, because two decks may run side by side
        own = cpu_seconds(process.pid)
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own if own is not None else (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    memory = after.ru_maxrss / 1024**2
    print(f"{label}: ngspice took {cpu:.0f} s of CPU, peak memory of any deck so far "
          f"{memory:.2f} GB", flush=True)
    if process.returncode != 0 or not table.exists():
        print((folder / f"{label}.log").read_text(errors="replace")[-3000:])
        raise SystemExit(f"{label}: ngspice failed with status {process.returncode}")
    result = waveform.read_table(table)
    # ngspice may end its last step a fraction of a picosecond short of the stop time
    if result["time"][-1] < stop - 2e-12:
        raise SystemExit(f"{label}: the table ends at {result['time'][-1] * 1e9:.3f} ns, "
                         f"before {stop * 1e9:.3f} ns")
    return result, cpu, memory


def ring_taps(args, workdir, reserved=False):
    """Measure taps per reference cycle on the idle core, for the preset codes.

    reserved says that the caller already holds memory for a larger deck.
    """
    folder = workdir / "idle"
    write_corner(args, folder)
    with contextlib.nullcontext() if reserved else slots.slot("idle core"):
        table, cpu, _ = simulate(BENCHES / "loop_idle.sp", folder, "idle", "idle.txt", 12e-9)
    rises = waveform.crossings(table["time"], table["v(tap0)"], args.vdd / 2)
    rises = rises[rises > args.measure_settle_ns * 1e-9]
    if len(rises) < 3:
        raise SystemExit(f"the idle ring gave {len(rises)} tap 0 edges after settling")
    delta = float(rises[-1] - rises[0]) / (len(rises) - 1) / TAPS
    print(f"idle ring: {len(rises) - 1} periods, {cpu:.0f} s of CPU", flush=True)
    return REFERENCE_PERIOD / delta, delta


def settling(args, workdir):
    """Run the behavioural loop fitted to the measured ring, and return its figures."""
    command = [sys.executable, str(BENCHES / "behavioural.py"), "--corner", args.corner,
               "--header", args.header, "--workdir", str(workdir / "settling"),
               "--taps-per-reference", f"{args.taps:.6f}", "--preset", f"{args.preset}",
               "--cycles", str(args.settling_cycles), "--no-step"]
    if args.cells_argument:
        command += ["--cells", args.cells_argument]
    print(f"settling: behavioural run at {args.taps:.3f} taps per reference", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
        else:
            print(f"  {line}")
    if result.returncode not in (0, 2) or "locked" not in figures:
        print(result.stderr[-2000:])
        raise SystemExit(f"the behavioural settling run failed with status {result.returncode}")
    return figures


def start_timing(args, table):
    """Return the times of the start sequence in ns, read from the waveforms."""
    time = table["time"]
    half = args.vdd / 2
    falls = waveform.crossings(time, table["v(pd)"], half, rising=False)
    ref = waveform.crossings(time, table["v(ref_int)"], half)
    loads = waveform.crossings(time, table["v(ldclk)"], half)
    run = waveform.crossings(time, table["v(run)"], half)
    clk = waveform.crossings(time, table["v(clk)"], half)
    if falls.size != 1 or loads.size != 2 or run.size != 1:
        raise SystemExit(f"start sequence: {falls.size} pd falls, {loads.size} load pulses and "
                         f"{run.size} run rises, expected 1, 2 and 1")
    clk = clk[clk > run[0]]
    if clk.size < 1:
        raise SystemExit("no clk rise after run")
    sample = ref[ref > falls[0]][0]
    window = ref[ref <= clk[0]][-1]
    timing = {
        "start_release_ns": falls[0],
        "start_sample_ns": sample,
        "start_target_load_ns": loads[0],
        "start_word_load_ns": loads[1],
        "start_run_ns": run[0],
        "start_window_ns": window,
        "start_first_clk_ns": clk[0],
        "start_release_to_window_ns": window - falls[0],
    }
    return {name: value * 1e9 for name, value in timing.items()}, window


def tdc_samples(args, table, after, least=4):
    """TDC readings against the ring's true position at each reference rise after a time.

    The logic holds the code and the lap counters on the falling edge of ref_int, so each
    reading is taken there; the true position is the ring's at the rise before it. Rises with
    no fall before the next rise, or outside the whole laps of tap 0, are left out.
    """
    time = table["time"]
    half = args.vdd / 2
    ref = waveform.crossings(time, table["v(ref_int)"], half)
    falls = waveform.crossings(time, table["v(ref_int)"], half, rising=False)
    tap0 = waveform.crossings(time, table["v(tap0)"], half)
    if tap0.size < 2:
        raise SystemExit(f"{tap0.size} tap 0 rises, the TDC needs two or more")

    # pair each rise with its hold instant
    rises = ref[(ref > after) & (ref >= tap0[0]) & (ref < tap0[-1])]
    index = np.searchsorted(falls, rises)
    rises, index = rises[index < falls.size], index[index < falls.size]
    hold = falls[index]
    following = np.append(rises[1:], np.inf)
    if np.any(hold >= following):
        raise SystemExit("a reference rise has no fall of ref_int before the next rise")
    if rises.size < least:
        raise SystemExit(f"{rises.size} TDC samples after {after * 1e9:.3f} ns, need {least} or more")

    # decode as the loop logic does, and place the ring from tap 0
    codes = tdc.sampled_words(time, [table[name] for name in CODE], hold, half)
    laps0 = tdc.sampled_words(time, [table[name] for name in LAP0], hold, half)
    laps16 = tdc.sampled_words(time, [table[name] for name in LAP16], hold, half)
    readings = tdc.decoded_positions(codes, laps0, laps16)
    ring = measure.ring_positions(rises, tap0)
    errors = tdc.position_errors(readings, ring)
    return {"time": rises, "ring": ring, "reading": readings, "error": errors, "code": codes,
            "lap0": laps0, "lap16": laps16}


def count_rises(ref, first, clk, clkq, delta, period, end_time, phases):
    """Count clk and clkq rises in every reference cycle from ref[first], and the margin.

    In lock a clk rise sits next to each reference rise, so each cycle's window starts half an
    output period after the clock's own locked phase (phases, in taps), where no rise is near.
    Windows that end after the run are left out.
    """
    figures = {}

    def count(rises, name):
        offset = (phases[name] - period / 2) * delta
        windows = ref[first:][ref[first:] + offset <= end_time]
        counts = measure.edges_per_cycle(windows, rises, offset)
        margin = measure.window_margin(windows, rises, offset) / delta
        print(f"{name} rises in each reference cycle, counted from {offset / delta:.2f} taps "
              f"after each reference rise: " + " ".join(str(n) for n in counts))
        return counts, margin

    counts, margin = count(clk, "clk")
    counts_q, margin_q = count(clkq, "clkq")
    figures["count_cycles"] = counts.size
    figures["count_ok"] = int(np.all(counts == 3))
    figures["count_q_ok"] = int(np.all(counts_q == 3))
    figures["count_margin_taps"] = min(margin, margin_q)
    return figures


def locked_part(args, table, end_time):
    """Figures of the start and of the locked cycles up to end_time, the lock deck's end.

    Returns the figures, the edges and the reference index of the first locked cycle.
    """
    time = table["time"]
    half = args.vdd / 2
    timing, window = start_timing(args, table)
    figures = dict(timing)
    edges = {name: waveform.crossings(time, table[f"v({name})"], half)
             for name in ("ref_int", "clk", "clkq", "tap0")}
    ref, clk, tap0 = edges["ref_int"], edges["clk"], edges["tap0"]
    first = int(np.searchsorted(ref, window))
    start = ref[first]

    # tap spacing over the locked cycles
    laps = tap0[(tap0 >= start) & (tap0 <= end_time)]
    if laps.size < 3:
        raise SystemExit(f"{laps.size} tap 0 rises in the locked cycles")
    delta = float(laps[-1] - laps[0]) / (laps.size - 1) / TAPS
    figures["delta_ps"] = delta * 1e12
    figures["period_taps"] = measure.mean_period_taps(clk, delta, start, end_time)

    # period jitter and taps reached over the locked cycles
    locked = clk[(clk >= start) & (clk <= end_time)]
    figures["dj_pp_taps"] = measure.period_jitter_pp_taps(locked, delta)
    figures["dj_taps_reached"] = len(set(measure.taps_reached(locked, tap0).tolist()))

    # supply power over the locked cycles, then the logic's own
    keep = (time >= start) & (time <= end_time)
    current = -np.trapezoid(table["i(vsupply)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    figures["supply_power_mw"] = current * args.vdd * 1e3
    return figures, edges, first


def status_low(args, table, begin, end):
    """Time in s that the rule and drift status pin spends below vdd/2 from begin to end.

    Returns the low time and the first low instant, or None when it stays high. A span that
    ends before it begins has nothing to check.
    """
    if "v(enhanced_on)" not in table:
        raise SystemExit("no v(enhanced_on) in the table: the deck saved no status pin")
    time = table["time"]
    if end <= begin:
        return 0.0, None
    if time[0] > begin or time[-1] < end:
        raise SystemExit(f"the table does not cover {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    low = np.interp(grid, time, table["v(enhanced_on)"]) < args.vdd / 2
    steps = np.diff(grid)
    spent = float(np.sum(steps[low[:-1] | low[1:]]))
    return spent, (float(grid[np.argmax(low)]) if low.any() else None)


def product_mode(args, lock_table, lock_end, step_table, step_end):
    """Check that the word rule and the drift integrator run over the locked cycles.

    The lock deck is checked from its first clk rise to its end, the step deck from its first
    clk rise to its step, because a loss of lock after the step turns them off.
    """
    spent, first_low = 0.0, None
    for table, end in ((lock_table, lock_end), (step_table, step_end)):
        clk = waveform.crossings(table["time"], table["v(clk)"], args.vdd / 2)
        if clk.size < 1:
            raise SystemExit("no clk rise for the status check")
        low, when = status_low(args, table, clk[0] + STATUS_DELAY, end)
        spent += low
        if when is not None and first_low is None:
            first_low = when
    figures = {"status_low_ns": spent * 1e9, "product_mode": int(first_low is None)}
    if first_low is not None:
        figures["status_first_low_ns"] = first_low * 1e9
    return figures


def step_change(args, ref, clk, delta, locked_period):
    """The loop's correction after the step shortens the period from its locked value."""
    late = (ref[-1 - args.correction_cycles], ref[-1])
    change = measure.mean_period_taps(clk, delta, *late) - locked_period
    return {"period_change_taps": change, "correction_ok": int(change < -CORRECTION_MARGIN_TAPS)}


def tdc_figures(args, tables, figures):
    """TDC against the ring at every reference rise once the ring has settled.

    The samples come from each table in turn, each from after the last of the table before.
    """
    after = (figures["start_release_ns"] + args.measure_settle_ns) * 1e-9
    parts = []
    for table in tables:
        part = tdc_samples(args, table, after, 4 if not parts else 1)
        parts.append(part)
        after = part["time"][-1]
    samples = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    samples["error"] = tdc.position_errors(samples["reading"], samples["ring"])
    figures["tdc_error_samples"] = samples["time"].size
    figures["tdc_error_pp_taps"] = tdc.reading_error_pp(samples["reading"], samples["ring"])
    figures["tdc_unclean_codes"] = tdc.unclean_codes(samples["code"])
    return samples


def analyse_pair(args, lock_table, step_table, step_rises, step_edge):
    """Figures of the lock deck and the step deck that ran side by side.

    The lock deck gives every locked figure over its locked cycles. The step deck repeats the
    start and steps the reference at its first locked edge, or after a few locked cycles. Its
    edges are counted in every cycle, its TDC readings after the lock deck's end are added to
    the lock deck's, and its period after the step is compared with the lock deck's locked
    period.
    """
    ref = waveform.crossings(lock_table["time"], lock_table["v(ref_int)"], args.vdd / 2)
    figures, edges, first = locked_part(args, lock_table, ref[-1])
    figures["locked_cycles_before_step"] = ref.size - 1 - first
    if ref.size - 1 - first < 2:
        raise SystemExit(f"{ref.size - 1 - first} locked cycles in the lock deck")
    delta = figures["delta_ps"] * 1e-12
    locked = {name: measure.reference_phase_taps(ref[first:-1], edges[name], delta).mean()
              for name in ("clk", "clkq")}
    print("lock deck:", flush=True)
    counted = count_rises(ref, first, edges["clk"], edges["clkq"], delta, figures["period_taps"],
                          lock_table["time"][-1], locked)

    # The step deck repeats the lock deck up to its step, so its windows take the lock deck's
    # locked phases.
    time = step_table["time"]
    step_ref = waveform.crossings(time, step_table["v(ref_int)"], args.vdd / 2)
    step = int(np.argmin(np.abs(step_ref - step_rises[step_edge])))
    if abs(step_ref[step] - step_rises[step_edge]) > 1e-9:
        raise SystemExit(f"no ref_int rise within 1 ns of the step at "
                         f"{step_rises[step_edge] * 1e9:.3f} ns in the step deck")
    _, window = start_timing(args, step_table)
    step_first = int(np.searchsorted(step_ref, window))
    after = step_ref.size - 1 - step
    figures["cycles_after_step"] = after
    if step < step_first or after < args.correction_cycles:
        raise SystemExit(f"the step deck steps {step - step_first} cycles after its first locked "
                         f"one and runs {after} cycles after the step")
    step_clk = waveform.crossings(time, step_table["v(clk)"], args.vdd / 2)
    step_clkq = waveform.crossings(time, step_table["v(clkq)"], args.vdd / 2)
    print("step deck:", flush=True)
    stepped = count_rises(step_ref, step_first, step_clk, step_clkq, delta, figures["period_taps"],
                          time[-1], locked)

    # both decks' counts, the step's correction and the TDC
    figures["count_cycles"] = counted["count_cycles"] + stepped["count_cycles"]
    figures["count_ok"] = int(counted["count_ok"] and stepped["count_ok"])
    figures["count_q_ok"] = int(counted["count_q_ok"] and stepped["count_q_ok"])
    figures["count_margin_taps"] = min(counted["count_margin_taps"], stepped["count_margin_taps"])
    figures.update(step_change(args, step_ref, step_clk, delta, figures["period_taps"]))
    figures.update(product_mode(args, lock_table, ref[-1], step_table, step_ref[step]))
    samples = tdc_figures(args, [lock_table, step_table], figures)
    phases = measure.reference_phase_taps(ref[first:], edges["clk"], delta)
    return figures, phases, samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf-cell netlists, separated by spaces (default: build/xschem)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--taps", type=float, help="taps per reference cycle (default: measured)")
    parser.add_argument("--preset", type=float, help="preset word (default: taps / 6)")
    parser.add_argument("--measure-settle-ns", type=float, default=3.0)
    parser.add_argument("--reference-delay", type=float, default=1.0, help="first edge, ns")
    parser.add_argument("--locked-cycles", type=int, default=4,
                        help="locked reference cycles of the lock deck")
    parser.add_argument("--step-locked-cycles", type=int, default=0,
                        help="locked reference cycles before the step in the step deck")
    parser.add_argument("--after-cycles", type=int, default=7,
                        help="reference cycles after the step")
    parser.add_argument("--step", type=float, default=0.02,
                        help="relative step of the reference frequency")
    parser.add_argument("--correction-cycles", type=int, default=3,
                        help="last reference cycles whose mean period shows the correction")
    parser.add_argument("--report-ns", type=float, default=5.0, help="progress step, ns")
    parser.add_argument("--stop-ns", type=float, default=None,
                        help="stop the whole deck early and report the start alone")
    parser.add_argument("--settling-cycles", type=int, default=80)
    parser.add_argument("--product-mode", action="store_true",
                        help="start the logic with the preset start, so that the word rule and the "
                             "drift integrator run from the first update, and fail when they are off")
    parser.add_argument("--settling", action="store_true",
                        help="run the behavioural settling run at the ring's measured rate first")
    parser.add_argument("--whole-deck", default="",
                        help="corners, comma separated, at which the whole deck runs")
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the table of an earlier whole-deck run in the work folder")
    args = parser.parse_args()
    if args.step <= 0:
        parser.error("the reference step must be positive")
    if args.vdd is None:
        args.vdd = float(os.environ.get("SIGNOFF_VDD", SUPPLY.get(args.corner, 1.8)))
    if args.header is None:
        args.header = str(ROOT / "build" / f"header_{args.corner}.spice")
    args.cells_argument = args.cells
    if args.cells:
        args.cells = [Path(path) for path in args.cells.split()]
    else:
        args.cells = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
        if not args.cells:
            raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")
    workdir = Path(args.workdir or ROOT / "build" / "loop" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in [Path(args.header), COSIM]:
        if not path.exists():
            raise SystemExit(f"missing {path}: run make")
    try:
        args.header = str(cards.shared_header(args.header, workdir))
    except cards.HeaderError as error:
        raise SystemExit(f"loop bench: {error}")
    whole = args.corner in args.whole_deck.split(",")

    # figures of an earlier run
    if args.analyse_only:
        step_rises, step_edge, _ = reference_edges(args, args.step_locked_cycles)
        table = waveform.read_table(workdir / "deck" / "loop.txt")
        step_table = waveform.read_table(workdir / "step" / "loop.txt")
        figures, phases, samples = analyse_pair(args, table, step_table, step_rises, step_edge)
        return report(args, figures, phases, samples, workdir / "deck")

    # Reserve the whole deck's memory before the idle ring, so that the shorter decks that start
    # beside it queue behind the loop's critical path instead of ahead of it.
    with slots.slot("lock and step decks") if whole else contextlib.nullcontext():
        return run_bench(args, workdir, whole)


def run_bench(args, workdir, whole):
    """Idle ring, settling run and, where asked, the whole deck."""

    # preset codes from the idle ring
    delta = None
    if args.taps is None:
        args.taps, delta = ring_taps(args, workdir, reserved=whole)
        print(f"idle ring: tap spacing {delta * 1e12:.3f} ps, {args.taps:.3f} taps per reference",
              flush=True)
    if args.preset is None:
        args.preset = round(args.taps / 6 * 16) / 16
    print(f"preset word {args.preset:.4f}, taps per reference {round(args.taps)}", flush=True)
    print(f"idle_taps_per_reference = {args.taps:.4f}")
    if delta is not None:
        print(f"idle_delta_ps = {delta * 1e12:.4f}")

    # behavioural settling run, fitted to this corner's ring
    settled = None
    if args.settling:
        figures = settling(args, workdir)
        for name, value in figures.items():
            print(f"settling_{name} = {value:.6g}")
        settled = bool(figures["locked"])

    if not whole:
        print(f"the whole transistor deck does not run at {args.corner}", flush=True)
        return 0

    # Whole deck, in the memory reserved above: the lock deck and the step deck side by side.
    # Both repeat the same start, so the step deck's locked period is the lock deck's.
    folder, step_folder = workdir / "deck", workdir / "step"
    write_corner(args, folder)
    _, _, stop = write_whole_deck(args, folder, args.locked_cycles, 0)
    if args.stop_ns:
        table, cpu, memory = simulate(BENCHES / "loop.sp", folder, "lock", "loop.txt", stop)
        timing, _ = start_timing(args, table)
        for name, value in timing.items():
            print(f"{name} = {value:.3f}")
        return 0
    write_corner(args, step_folder)
    step_rises, step_edge, step_stop = write_whole_deck(args, step_folder, args.step_locked_cycles,
                                                        args.after_cycles)
    print(f"lock deck: {args.locked_cycles} locked cycles, to {stop * 1e9:.1f} ns; step deck: "
          f"reference step of {args.step:.0%} at {step_rises[step_edge] * 1e9:.3f} ns after "
          f"{args.step_locked_cycles} locked cycles, {args.after_cycles} after it", flush=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lock = pool.submit(simulate, BENCHES / "loop.sp", folder, "lock", "loop.txt", stop)
        step = pool.submit(simulate, BENCHES / "loop.sp", step_folder, "step", "loop.txt", step_stop)
        (table, cpu, memory), (step_table, step_cpu, _) = lock.result(), step.result()
    print(f"cpu_s = {cpu + step_cpu:.0f}")
    print(f"lock_cpu_s = {cpu:.0f}")
    print(f"step_cpu_s = {step_cpu:.0f}")
    print(f"memory_gb = {memory:.2f}")
    figures, phases, samples = analyse_pair(args, table, step_table, step_rises, step_edge)
    return report(args, figures, phases, samples, folder, settled)


def total_power_mw(text):
    """Total power in mW from the first OpenSTA report_power table in text."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["Total"]:
            try:
                return float(words[4]) * 1e3
            except (IndexError, ValueError):
                break
    raise SystemExit("no Total line with five columns in the logic's power report")


def logic_power_mw(folder):
    """Synthesise the loop logic to sky130_fd_sc_hd at tt and report its power with OpenSTA.

    The d_cosim model in the deck draws no supply current, so its power comes from the
    synthesised netlist with every data net at 0.03 transitions a ns and the clocks running."""
    print(f"logic power: synthesising the RTL in {folder}", flush=True)
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "logic-power",
                           f"LOGIC_POWER={folder}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"logic power failed:\n{done.stdout}\n{done.stderr}")
    return total_power_mw((folder / "power.log").read_text())


def report(args, figures, phases, samples, folder, settled=None):
    """Print the figures of a whole-deck run and keep its phase record."""
    figures["logic_power_mw"] = logic_power_mw(folder / "logic_power")
    figures["power_mw"] = figures["supply_power_mw"] + figures["logic_power_mw"]
    np.savetxt(folder / "phase.txt", phases, header="phase of clk at each reference edge, taps")
    print("phase of clk at each reference edge from the first locked one, in taps:", flush=True)
    print(" ".join(f"{phase:.2f}" for phase in phases))

    # keep the TDC's record beside the phases
    record = np.column_stack([samples["time"] * 1e9, samples["ring"], samples["reading"],
                              samples["error"], samples["code"], samples["lap0"], samples["lap16"]])
    np.savetxt(folder / "tdc.txt", record, fmt=["%.4f", "%.3f", "%.1f", "%.3f", "%d", "%d", "%d"],
               header="reference rise ns, ring taps, TDC reading taps, error less its mean, "
                      "code, Gray lap 0, Gray lap 16")
    print("TDC reading less the ring's position at each reference rise, less the mean, in taps:")
    print(" ".join(f"{error:.2f}" for error in samples["error"]))
    print("TDC codes, flops 31 to 0: " + " ".join(f"{code:08x}" for code in samples["code"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # The PI loop's deck shows the status pin low and is not judged on it.
    mode = figures["product_mode"] == 1 or not args.product_mode
    if not mode:
        print(f"FAIL the word rule and the drift integrator are off for "
              f"{figures['status_low_ns']:.3f} ns of the locked cycles, first at "
              f"{figures['status_first_low_ns']:.3f} ns")
    if settled is not None:
        locked = settled and figures["count_ok"] and figures["correction_ok"] and mode
        print(f"locked = {int(locked)}")
    return 0 if mode else 1


if __name__ == "__main__":
    sys.exit(main())
