#!/usr/bin/env python3
"""Open-loop flying-adder bench."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa import flying_adder as fa  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402

KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VDD = 1.8
DELTA = 55e-12
EDGE = 40e-12
SOURCE_OHMS = 200
POSITION_ZERO = 3e-9
RUN_POSITION = 64
LOAD_TIMES = (0.8e-9, 2.0e-9)
INC_SETTLE = 1.4e-9


# each path's nodes in the two pairs
PATH = {"b": "xlink.xpath_rise", "a": "xlink.xpath_fall", "qb": "xquad.xpath_rise",
        "qa": "xquad.xpath_fall"}
EDGE_NODE = {"b": "xlink.edge_rise", "a": "xlink.edge_fall", "qb": "xquad.edge_rise",
        "qa": "xquad.edge_fall"}


def code(taps):
    return fa.to_code(taps)


def half_word(word):
    return np.floor(word * 8 + 0.5) / 16


def case_setup(name, periods):
    """Return loads, increment streams and a description for a named case."""
    start = RUN_POSITION + 22.25

    def static(word):
        h = half_word(word)
        offsets = {"b": 0.0, "a": word, "qb": h, "qa": word + h}
        loads = {p: (code(start + offsets[p]), code(2 * word)) for p in fa.PATHS}
        increments = {p: [code(2 * word)] * (periods + 2) for p in fa.PATHS}
        return loads, increments, f"word {word}"

    def toggled(low, high):
        # Every path takes the same alternating increment, so the offsets between paths hold.
        h = half_word(low)
        offsets = {"b": 0.0, "a": low, "qb": h, "qa": low + h}
        loads = {p: (code(start + offsets[p]), code(2 * low)) for p in fa.PATHS}
        sequence = [code(2 * (high if n % 2 == 0 else low)) for n in range(periods + 2)]
        increments = {p: list(sequence) for p in fa.PATHS}
        return loads, increments, f"word toggled {low} and {high}"

    cases = {
        "w30p3125": lambda: static(30.3125),
        "w24": lambda: static(24.0),
        "w19p5": lambda: static(19.5),
        "toggle32": lambda: toggled(31.9375, 32.0),
        "toggle16": lambda: toggled(15.9375, 16.0),
        "walk": lambda: static(30.5),
    }
    if name not in cases:
        raise SystemExit(f"unknown case {name}, known cases are {sorted(cases)}")
    return cases[name]()


def pulse_tap(name, node, position):
    """Write a tap source whose 50% rise sits at the given ring position."""
    period = 32 * DELTA
    width = 16 * DELTA - EDGE
    if position % 32 < 16:
        delay = POSITION_ZERO + position * DELTA - EDGE / 2
        levels = f"0 {VDD}"
    else:
        delay = POSITION_ZERO + (position - 16) * DELTA - EDGE / 2
        levels = f"{VDD} 0"
    return (f"v{name} {name}_src vss PULSE({levels} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})\nr{name} {name}_src {node} {SOURCE_OHMS}")


def pwl_bit(name, node, changes):
    """Write a PWL source through the source impedance from (time, level) changes."""
    points = [(0.0, changes[0][1])]
    for t, level in changes[1:]:
        if level != points[-1][1]:
            points.append((t - EDGE / 2, points[-1][1]))
            points.append((t + EDGE / 2, level))
    text = " ".join(f"{t:.6e} {v * VDD:.3g}" for t, v in points)
    return f"v{name} {name}_src vss PWL({text})\nr{name} {name}_src {node} {SOURCE_OHMS}"


def counter_netlist():
    """Return a six-bit Gray lap counter on lt0 and its copy on lt4, made of kit cells."""
    lines = ["* lap counters", "xcount_reset rstb vss vss vdd_bench vdd_bench rstbl sky130_fd_sc_hd__buf_2"]
    lines.append("xc_n0 b0 vss vss vdd_bench vdd_bench n0 sky130_fd_sc_hd__inv_1")
    lines.append("xc_c1 b0 vss vss vdd_bench vdd_bench c1 sky130_fd_sc_hd__buf_1")
    for i in range(1, 6):
        lines.append(f"xc_h{i} b{i} c{i} vss vss vdd_bench vdd_bench c{i + 1} n{i} sky130_fd_sc_hd__ha_1")
    for i in range(6):
        lines.append(f"xc_b{i} lt0 n{i} rstbl vss vss vdd_bench vdd_bench b{i} sky130_fd_sc_hd__dfrtp_1")
        if i < 5:
            lines.append(f"xc_x{i} n{i} n{i + 1} vss vss vdd_bench vdd_bench d{i} sky130_fd_sc_hd__xor2_1")
        else:
            lines.append("xc_x5 n5 vss vss vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_1")
        lines.append(f"xc_g{i} lt0 d{i} rstbl vss vss vdd_bench vdd_bench cnt0_{i} sky130_fd_sc_hd__dfrtp_1")
        lines.append(f"xc_s{i} lt4 cnt0_{i} rstbl vss vss vdd_bench vdd_bench cnt16_{i} sky130_fd_sc_hd__dfrtp_1")
    return "\n".join(lines)


def inc_changes(path, loads, increments, predicted):
    """Return per-bit (time, level) changes of one path's inc bus."""
    values = [(0.0, loads[path][0]), (INC_SETTLE, loads[path][1])]
    edges = predicted[path]
    previous = LOAD_TIMES[1]
    for n, edge in enumerate(edges):
        values.append(((previous + edge.time) / 2 + 0.2e-9, increments[path][n]))
        previous = edge.time
    return [[(t, (v >> bit) & 1) for t, v in values] for bit in range(fa.WORD_BITS)]


def write_deck(work, header, cells, stop, loads, increments, predicted):
    bus = {"b": "incb", "a": "inca", "qb": "incqb", "qa": "incqa"}
    shared = ([f"tap{k}" for k in range(32)] + [f"lt{j}" for j in range(8)] +
              [f"cnt0_{i}" for i in range(6)] + [f"cnt16_{i}" for i in range(6)])
    pairs = []
    for pair, rise, fall, out in (("xlink", "b", "a", "clk_core"), ("xquad", "qb", "qa", "clkq_core")):
        ports = (shared + [f"{bus[rise]}{i}" for i in range(fa.WORD_BITS)]
                 + [f"{bus[fall]}{i}" for i in range(fa.WORD_BITS)] + ["run", "ldclk", out, "vdd_fa", "vss"])
        pairs.append(f"{pair} " + " ".join(ports) + " letfa_fa_pair")

    lines = ["* flying adder open loop", f".include {header}"]
    lines += [f".include {cell}" for cell in cells]
    lines += [f".include {KIT}", f".include {ROOT}/spice/letfa_tree32.spice",
              f".include {ROOT}/spice/letfa_fa_path.spice", f".include {ROOT}/spice/letfa_fa.spice", ""]
    lines += ["* supplies ramped from zero, so no operating point is needed",
              "vss vss 0 0", "vfa vdd_fa vss PWL(0 0 0.2n {vdd})", "vbench vdd_bench vss PWL(0 0 0.2n {vdd})", ""]

    lines.append("* taps and lap taps through the tap-buffer impedance")
    for k in range(32):
        lines.append(pulse_tap(f"tap{k}", f"tap{k}", k))
        lines.append(f"cwire_tap{k} tap{k} vss 10f")
    for j in range(8):
        lines.append(pulse_tap(f"lt{j}", f"lt{j}", 4 * j))
    lines += ["", counter_netlist(), ""]

    lines.append("* loop logic stimulus")
    lines.append(pwl_bit("rstb", "rstb", [(0.0, 0), (POSITION_ZERO + 8 * DELTA, 1)]))
    run_time = POSITION_ZERO + (RUN_POSITION - 2) * DELTA
    lines.append(pwl_bit("run", "run", [(0.0, 0), (run_time, 1)]))
    ld = [(0.0, 0)]
    for t in LOAD_TIMES:
        ld += [(t, 1), (t + 0.3e-9, 0)]
    lines.append(pwl_bit("ldclk", "ldclk", ld))
    for path in fa.PATHS:
        for bit, changes in enumerate(inc_changes(path, loads, increments, predicted)):
            lines.append(pwl_bit(f"{bus[path]}{bit}", f"{bus[path]}{bit}", changes))
    lines.append("")

    lines.append("* flying adder")
    lines += pairs
    lines += ["", "* driver input and loop-logic clock pin on each output",
              "xload_clk clk_core vss vss vdd_bench vdd_bench clk_drv sky130_fd_sc_hd__inv_4",
              "cload_clk clk_drv vss 20f",
              "xlogic_clk clk_core vss vss vss vdd_bench vdd_bench logic_clk sky130_fd_sc_hd__dfxtp_1",
              "xload_clkq clkq_core vss vss vdd_bench vdd_bench clkq_drv sky130_fd_sc_hd__inv_4",
              "cload_clkq clkq_drv vss 20f",
              "xlogic_clkq clkq_core vss vss vss vdd_bench vdd_bench logic_clkq sky130_fd_sc_hd__dfxtp_1", ""]

    saved = (["clk_core", "clkq_core"] + [f"tap{k}" for k in range(32)] +
             [EDGE_NODE[p] for p in fa.PATHS] + [f"{PATH[p]}.gate" for p in fa.PATHS] +
             [f"{PATH['b']}.pclk"] + [f"{PATH['b']}.t{i}" for i in range(4, 9)] +
             [f"{PATH['b']}.sum{i}" for i in range(12)])
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(f"v({s})" for s in saved) + " vfa#branch",
              f"tran 2p {stop:.4e} 0 10p uic", "rusage all",
              "let ifa = -i(vfa)",
              f"wrdata {work}/dco.txt " + " ".join(f"v({s})" for s in saved) + " ifa",
              ".endc", ".end", ""]
    deck = work / "dco.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(deck, work):
    """Run ngspice on a deck and return (seconds, log), or (seconds, None) on failure."""
    begin = time.time()
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    elapsed = time.time() - begin
    log = result.stdout + result.stderr
    (work / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines() if "error" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        print("ngspice failed:", *failed[:10], sep="\n")
        return elapsed, None
    return elapsed, log


def match_edges(name, measured, predicted, stop):
    """Return (errors, latencies) of measured rises against predicted edges before stop."""
    expected = [e for e in predicted if e.time < stop - 1.5e-9]
    errors = 0
    latencies = []
    if len(measured) < len(expected):
        errors += len(expected) - len(measured)
    extra = [t for t in measured if t < stop - 1.5e-9]
    if len(extra) > len(expected):
        errors += len(extra) - len(expected)
    for edge, t in zip(expected, measured):
        latencies.append(t - edge.time)
    latencies = np.array(latencies)
    if latencies.size:
        median = np.median(latencies)
        bad = np.abs(latencies - median) > DELTA / 2
        for index in np.flatnonzero(bad):
            e = expected[index]
            print(f"path {name} edge {e.index} at tap {e.tap} lap {e.lap} off by "
                  f"{(latencies[index] - median) / DELTA:+.2f} taps")
        errors += int(np.count_nonzero(bad))
    return errors, latencies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("--periods", type=int, default=16)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=None, help="stop time in ns, checks nothing")
    parser.add_argument("--timing", action="store_true", help="time 2 ns with the taps running")
    args = parser.parse_args()

    header = os.environ.get("LETFA_HEADER", str(ROOT / f"build/header_{args.corner}.spice"))
    cells = os.environ.get("LETFA_CELLS", str(ROOT / "build/xschem/letfa_tgmux2.spice")).split()
    work = Path(os.environ.get("LETFA_WORK", f"/tmp/letfa_fa/dco_{args.case}_{args.corner}"))
    work.mkdir(parents=True, exist_ok=True)

    # predict with ideal taps
    if args.case == "walk" and args.periods < 32:
        # A step of 61 taps needs 32 periods to reach every tap.
        args.periods = 32
    loads, increments, description = case_setup(args.case, args.periods)
    positions = 32 * 64
    ideal = fa.ring_times(0, positions, DELTA, POSITION_ZERO)
    predicted = fa.predict_edges(ideal, 0, RUN_POSITION, loads, increments, args.periods)
    stop = max(e.time for path in predicted.values() for e in path) + 2e-9
    if args.stop is not None:
        stop = args.stop * 1e-9
    print(f"case {args.case}, {description}, {args.periods} periods, stop at {stop * 1e9:.1f} ns")

    # time 2 ns as the difference of two runs
    if args.timing:
        analysis = []
        for stop in (POSITION_ZERO, POSITION_ZERO + 2e-9):
            deck = write_deck(work, header, cells, stop, loads, increments, predicted)
            print(f"running ngspice to {stop * 1e9:.1f} ns")
            elapsed, log = simulate(deck, work)
            if log is None:
                return 1
            match = re.search(r"Transient analysis time\s*=\s*(\S+)", log)
            if not match:
                print("ngspice printed no analysis time")
                return 1
            analysis.append(float(match.group(1)))
        print(f"fa_cpu_seconds_2ns = {analysis[1] - analysis[0]:.0f}")
        return 0

    deck = write_deck(work, header, cells, stop, loads, increments, predicted)
    print(f"running ngspice on {deck}")
    elapsed, log = simulate(deck, work)
    if log is None:
        return 1
    print(f"ngspice finished in {elapsed:.0f} s")
    print(f"sim_seconds_per_ns = {elapsed / (stop * 1e9):.2f}")
    if args.stop is not None:
        return 0
    return analyse(work, stop, loads, increments, args.periods)


def analyse(work, stop, loads, increments, count):
    """Check the edges of a finished run and print the figures."""
    table = read_table(work / "dco.txt")
    t = table["time"]
    if t[-1] < stop * 0.999:
        print(f"simulation stopped at {t[-1]} s, short of {stop} s")
        return 1

    # measure tap times and predict again
    # Taps 16 to 31 start high, so their charge-up at time zero is no ring edge.
    rises = [crossings(t, table[f"v(tap{k})"], VDD / 2) for k in range(32)]
    rises = [r[r > POSITION_ZERO - DELTA] for r in rises]
    laps = min(len(r) for r in rises)
    tap_times = np.array([rises[p % 32][p // 32] for p in range(32 * laps)])
    spacing = np.diff(tap_times)
    print(f"tap_spacing_ps = {np.mean(spacing) * 1e12:.2f}")
    predicted = fa.predict_edges(tap_times, 0, RUN_POSITION, loads, increments, count)

    # check every edge
    total_errors = 0
    checked = 0
    latency_all = []
    for path in fa.PATHS:
        measured = crossings(t, table[f"v({EDGE_NODE[path]})"], VDD / 2)
        errors, latencies = match_edges(path, measured, predicted[path], stop)
        total_errors += errors
        checked += latencies.size
        latency_all += list(latencies)
        taps = sorted({e.tap for e in predicted[path] if e.time < stop - 1.5e-9})
        print(f"path {path} checked {latencies.size} edges on {len(taps)} taps, {errors} wrong")
    print(f"edges_checked = {checked}")
    print(f"edge_errors = {total_errors}")
    latency_all = np.array(latency_all)
    print(f"edge_latency_ps = {np.median(latency_all) * 1e12:.1f}")
    print(f"edge_latency_spread_ps = {np.ptp(latency_all) * 1e12:.1f}")

    # gate opening before the target and closing before the select moves
    leads = []
    for path in fa.PATHS:
        opens = crossings(t, table[f"v({PATH[path]}.gate)"], VDD / 2)
        for edge in predicted[path]:
            before = opens[opens < edge.time + 0.3e-9]
            if edge.time < stop - 1.5e-9 and before.size:
                leads.append((edge.time - before[-1]) / DELTA)
    print(f"gate_lead_taps_min = {min(leads):.2f}")
    print(f"gate_lead_taps_max = {max(leads):.2f}")
    edge_b = crossings(t, table[f"v({EDGE_NODE['b']})"], VDD / 2)
    closes = crossings(t, table[f"v({PATH['b']}.gate)"], VDD / 2, rising=False)
    selects = np.sort(np.concatenate([crossings(t, table[f"v({PATH['b']}.t{i})"], VDD / 2, rising)
                                      for i in range(4, 9) for rising in (True, False)]))
    close_delay, select_delay = [], []
    for e in edge_b:
        after = closes[closes > e]
        moved = selects[selects > e]
        if after.size and moved.size:
            close_delay.append(after[0] - e)
            select_delay.append(moved[0] - e)
    print(f"gate_close_ps_max = {max(close_delay) * 1e12:.0f}")
    print(f"select_change_ps_min = {min(select_delay) * 1e12:.0f}")

    # outputs
    window = (predicted["b"][1].time, predicted["b"][-1].time)
    clk_rise = crossings(t, table["v(clk_core)"], VDD / 2)
    clk_fall = crossings(t, table["v(clk_core)"], VDD / 2, rising=False)
    clkq_rise = crossings(t, table["v(clkq_core)"], VDD / 2)
    rise = clk_rise[(clk_rise > window[0]) & (clk_rise < window[1])]
    if rise.size < 3:
        print("too few clk_core edges to measure")
        return 1
    delta = np.mean(spacing)
    periods = np.diff(rise) / delta
    print(f"period_taps_mean = {np.mean(periods):.4f}")
    print(f"period_taps_min = {np.min(periods):.3f}")
    print(f"period_taps_max = {np.max(periods):.3f}")
    fall = clk_fall[clk_fall > rise[0]][: rise.size - 1]
    high = fall - rise[: fall.size]
    print(f"duty_percent = {100 * np.mean(high / np.diff(rise)[: high.size]):.2f}")
    qrise = clkq_rise[clkq_rise > rise[0]][: rise.size - 1]
    quad = (qrise - rise[: qrise.size]) / np.diff(rise)[: qrise.size] * 360
    print(f"quadrature_degrees = {np.mean(quad):.2f}")

    # supply power over whole periods
    select = (t >= rise[0]) & (t <= rise[-1])
    energy = np.trapezoid(table["ifa"][select], t[select]) * VDD
    print(f"fa_power_mw = {energy / (rise[-1] - rise[0]) * 1e3:.3f}")

    # adder settling after path B's clock
    pclk = crossings(t, table[f"v({PATH['b']}.pclk)"], VDD / 2)
    pclk = pclk[(pclk > window[0]) & (pclk < window[1] - 1e-9)]
    settle = []
    for start, end in zip(pclk[:-1], pclk[1:]):
        last = start
        for i in range(12):
            v = table[f"v({PATH['b']}.sum{i})"]
            for rising in (True, False):
                c = crossings(t, v, VDD / 2, rising)
                c = c[(c > start) & (c < end)]
                if c.size:
                    last = max(last, c[-1])
        settle.append(last - start)
    print(f"adder_settle_max_ps = {max(settle) * 1e12:.0f}")
    return 1 if total_errors else 0


if __name__ == "__main__":
    sys.exit(main())
