#!/usr/bin/env python3
"""Open-loop flying-adder bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa import flying_adder as fa  # noqa: E402
from letfa import model  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["letfa_ring", "letfa_taps", "letfa_tree32", "letfa_merge", "letfa_fa_path", "letfa_fa"]
VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89, "slow_cold": 1.71}
EDGE = 40e-12
SOURCE_OHMS = 200
RING_RELEASE = 0.25e-9
FRAME_NS = 10.0
# The second load pulse clocks the predecode of sum = w, which at slow settles 1.3 ns after the
# first pulse, so the pulses are 2.4 ns apart. Each is 0.8 ns long, so the steered clock swings
# fully.
LOAD_AFTER = (0.8e-9, 3.2e-9)
LOAD_WIDTH = 0.8e-9
WORD_AFTER = 2.2e-9
RUN_AFTER = 4.6e-9
# Run rises a quarter lap before the lap tap 0 that synchronises the start pulse, clear of the
# synchroniser's recovery time, so the start pulse comes in the first lap after run.
RUN_LEAD_TAPS = 8
# Two laps hold the start pulse (up to 56 taps after run) and the adder's settling on the
# second target. The 22.25 taps beyond them keep the first target on the tap and gate flop that
# the walks on one tree a path used.
START_OFFSET = 2 * 32 + 22.25
# A path clock rises 22 (fast) to 30 (slow, fall path) taps after its target tap, after the
# edge, the toggle and the clock gates. Words are timed from the clocks, not from the target
# taps, because at CN 16 the midpoint of two target taps comes before the earlier clock.
CLOCK_LAG_TAPS = 26
# With --start lead or restart, run rises this many taps after a lap tap 0, just too late for
# the start synchroniser, so the start pulse comes as late as it can (48 to 56 taps after run).
RUN_AFTER_LAP = 4
REFERENCE_PERIOD = 10e-9
# A restart drops run between B's and QB's edge RESTART_EDGE. Edges whose targets lie within
# RESTART_GUARD taps of the drop may or may not come, so they are not checked.
RESTART_EDGE = 3
RESTART_GUARD = 24
RESTART_LOAD_AFTER = 1e-9
# flops that run resets, with their outputs, in each pair, path and sub-path
PAIR_RESETS = ["startsync0", "startsync1", "startended", "phaserise", "phasefall", "clkp", "armed"]
PATH_RESETS = ["begun"]
SUB_RESETS = [f"g{j}" for j in range(8)] + ["replica", "seen"]
# simulator settings; the tolerance study (benches/tolerance.py) sets others through these
OPTIONS = os.environ.get("LETFA_OPTIONS", "method=trap klu bypass=1")
MAX_STEP = os.environ.get("LETFA_MAX_STEP", "16p")
TDC_LOAD = "5f"
COUNTER_RELEASE = 0.5e-9
RUNT_EDGE = 5
RUNT_AMPS = 2e-3
RUNT_AFTER = 530e-12
# an edge gate output under this fraction of the supply is dipping; a dip that holds no edge
# and reaches half supply is a runt
DIP_LEVEL = 0.9
RUNT_WIDTH = 150e-12
# An edge's clock output comes up to 1.8 ns after its target tap at slow, so the edges within
# RUN_TAIL of the run's end cannot be checked. The run stops 2 ns after the last edge.
RUN_TAIL = 1.5e-9
# smallest window on either side, hold release after the match, lap slack and arming of the
# second sub-path in taps, loop margins in percent of (4 CN - 7) taps
TIMING_LIMITS = {"window_after_fall_taps_min": 3.0, "window_before_rise_taps_min": 3.0,
                 "hold_after_match_taps_min": 0.0, "lap_slack_tap4_taps_min": 0.0,
                 "lap_slack_tap20_taps_min": 0.0, "arm_slack_taps_min": 0.0,
                 "match_loop_margin_percent_min": 25.0, "tree_loop_margin_percent_min": 25.0,
                 "group_clock_in_reset_taps_min": 0.0}
SUBPATHS = (0, 1)
# largest difference of a path's two sub-paths in their mean steered clock, and largest error
# of a path's period against the bit-true reference's period in taps
SUBPATH_SKEW_LIMIT_PS = 2.0
PERIOD_ERROR_LIMIT_TAPS = 0.15

# each path's nodes in the two pairs
PATH = {"b": "xlink.xpath_rise", "a": "xlink.xpath_fall", "qb": "xquad.xpath_rise",
        "qa": "xquad.xpath_fall"}
EDGE_NODE = {"b": "xlink.edge_rise", "a": "xlink.edge_fall", "qb": "xquad.edge_rise",
             "qa": "xquad.edge_fall"}
BUS = {"b": "incb", "a": "inca", "qb": "incqb", "qa": "incqa"}


def code(taps):
    return fa.to_code(taps)


def half_word(word):
    return np.floor(word * 8 + 0.5) / 16


def clamp_low_word(delta):
    """Return the smallest word in taps that the sequencer's clamp allows for this tap spacing."""
    taps_per_reference = int(round(REFERENCE_PERIOD / delta))
    return model.word_bounds(taps_per_reference)[0] / 16


def case_setup(name, periods, start, delta=None):
    """Return loads, increment streams and a description for a named case."""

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
        # 378 MHz on an 88 ps tap
        "w15p0625": lambda: static(15.0625),
        "w16": lambda: static(16.0),
        # a sub-path's gate may still be open when its enable returns
        "w17": lambda: static(17.0),
        "w49": lambda: static(49.0),
        "w64p5": lambda: static(64.5),
        "clamp_low": lambda: static(clamp_low_word(delta)),
        "toggle32": lambda: toggled(31.9375, 32.0),
        "toggle16": lambda: toggled(15.9375, 16.0),
        # Steps of 61 taps bring the four paths onto all 32 taps within 16 periods.
        "walk": lambda: static(30.5),
    }
    if name not in cases:
        raise SystemExit(f"unknown case {name}, known cases are {sorted(cases)}")
    return cases[name]()


def pwl_bit(name, node, changes, vdd):
    """Write a PWL source through the source impedance from (time, level) changes."""
    points = [(0.0, changes[0][1])]
    for t, level in changes[1:]:
        if level != points[-1][1]:
            points.append((t - EDGE / 2, points[-1][1]))
            points.append((t + EDGE / 2, level))
    if len(points) == 1:
        points.append((1.0, points[0][1]))
    text = " ".join(f"{t:.6e} {v * vdd:.4g}" for t, v in points)
    return f"v{name} {name}_src 0 PWL({text})\nr{name} {name}_src {node} {SOURCE_OHMS}"


def bus(name, width):
    return [f"{name}{k}" for k in range(width)]


def wrap(words, width=100):
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def counter_netlist(vdd):
    """Return Gray lap counters on lt0 and lt4 of kit cells, as the TDC builds them."""
    lines = ["* lap counters, reset until the ring runs",
             f"vrstb rstb_src 0 PWL(0 0 {COUNTER_RELEASE - EDGE / 2:.3e} 0 {COUNTER_RELEASE + EDGE / 2:.3e} {vdd})",
             f"rrstb rstb_src rstb {SOURCE_OHMS}",
             "xcount_reset rstb 0 0 vdd vdd rstbl sky130_fd_sc_hd__buf_2",
             "xc_n0 b0 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1",
             "xc_c1 b0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1"]
    for i in range(1, 6):
        lines.append(f"xc_h{i} b{i} c{i} 0 0 vdd vdd c{i + 1} n{i} sky130_fd_sc_hd__ha_1")
    for i in range(6):
        lines.append(f"xc_b{i} lt0 n{i} rstbl 0 0 vdd vdd b{i} sky130_fd_sc_hd__dfrtp_1")
        if i < 5:
            lines.append(f"xc_x{i} n{i} n{i + 1} 0 0 vdd vdd d{i} sky130_fd_sc_hd__xor2_1")
        else:
            lines.append("xc_x5 n5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1")
        lines.append(f"xc_g{i} lt0 d{i} rstbl 0 0 vdd vdd cnt0_{i} sky130_fd_sc_hd__dfrtp_2")
        lines.append(f"xc_s{i} lt4 cnt0_{i} rstbl 0 0 vdd vdd cnt16_{i} sky130_fd_sc_hd__dfrtp_2")
    return "\n".join(lines)


def pair_of(path):
    return PATH[path].split(".")[0]


def node_name(path, net, sub=None):
    """Return the deck's name of a net of a path or of one of its sub-paths.

    Lap bits come from the pair's buffers for each sub-path, lap taps from outside and the
    edge gate is a port on the path's gate0 or gate1.
    """
    if sub is None:
        return f"{PATH[path]}.{net}"
    if net.startswith("lap"):
        return f"{pair_of(path)}.{net}_s{sub}"
    if net.startswith("lt"):
        return net
    if net == "gate":
        return f"{PATH[path]}.gate{sub}"
    return f"{PATH[path]}.xsub{sub}.{net}"


def match_cone(netlist):
    """Return a sub-path's kit cells and the cones of its eight match nets."""
    cells = fa.read_cells(Path(netlist).read_text(), "letfa_fa_sub")
    cones = {j: fa.cone([f"match{j}"], cells) for j in range(8)}
    return cells, cones


# nets that settle the tree's selection: the registered predecode and the buffered selects
TREE_SELECTS = ([f"row{r}" for r in range(4)] + [f"col{c}" for c in range(8)] +
                [f"xtree.selb{level}" for level in range(5)])
SUB_NETS = (["gate", "tree", "gateclear", "settled"] + [f"t{i}" for i in range(4, 12)] + TREE_SELECTS +
            [f"gateclock{j}" for j in range(8)])
# A gate flop clock that rises this many taps or more after its lap tap came from its group bit.
GROUP_CLOCK_TAPS = 4
PATH_NETS = (["pclk", "sclk0", "sclk1", "edgen0", "edgen1", "armed1"] +
             [f"sum{i}" for i in range(12)])


def reset_nodes(paths):
    """Return the outputs of every flop that run resets, in the pairs, paths and sub-paths."""
    nodes = []
    for pair in dict.fromkeys(pair_of(path) for path in paths):
        nodes += [f"{pair}.{net}" for net in PAIR_RESETS]
    for path in paths:
        nodes += [node_name(path, net) for net in PATH_RESETS]
        nodes += [node_name(path, net, sub) for sub in SUBPATHS for net in SUB_RESETS]
    return nodes


def timing_nodes(path, netlist):
    """Return the nets that the window, hold, lap, loop and adder checks read on one path."""
    _, cones = match_cone(netlist)
    nets = sorted(set().union(*cones.values()) | set(SUB_NETS))
    return [node_name(path, net) for net in PATH_NETS] + [node_name(path, net, sub)
                                                          for sub in SUBPATHS for net in nets]


class Plan:
    """Stimulus times of one run, in the frame of the ring and counter found by the frame run."""

    def __init__(self, frame_time, frame_position, delta, case, periods, start="bench"):
        self.frame_time = frame_time
        self.frame_position = frame_position
        self.delta = delta
        self.origin = frame_time - frame_position * delta
        self.load_start = FRAME_NS * 1e-9
        self.case = case
        self.start = start
        self.run_position, self.run_ring = self.place_run(self.load_start)
        if start == "bench":
            first = self.run_position + START_OFFSET
        else:
            first = self.run_ring + self.lead()
        self.loads, self.increments, self.description = case_setup(case, periods, first, delta)
        self.periods = periods
        self.runt = None
        self.paths = fa.PATHS
        self.bound = list(fa.PATHS)
        self.restart = None

    def lead(self):
        """Return the sequencer's lead in taps from run to the first B target for this case."""
        return model.start_lead(*self.start_n_and_word())

    def start_n_and_word(self):
        """Return the N and the word, in sixteenths, that the sequencer's lead is taken from.

        N is the ring's taps per reference cycle, or the least N whose clamp holds the word
        where the case's word lies above the clamp of this ring (CN 64.5 at fast).
        """
        _, increments, _ = case_setup(self.case, 1, 0.0, self.delta)
        word = increments["b"][0] // 2
        taps_per_reference = int(round(REFERENCE_PERIOD / self.delta))
        while model.word_bounds(taps_per_reference)[1] < word:
            taps_per_reference += 1
        return taps_per_reference, word

    def place_run(self, load_start):
        """Return the position that the start synchroniser and gate flops take run from, and
        the ring position where run rises, for loads that begin at load_start."""
        before = RUN_LEAD_TAPS if self.start == "bench" else -RUN_AFTER_LAP
        frame_time, delta = self.frame_time, self.delta
        laps = int(np.ceil((load_start + RUN_AFTER - frame_time) / (32 * delta))) + 1
        if frame_time + (32 * laps - before) * delta < load_start + RUN_AFTER:
            laps += 1
        lap = self.frame_position + 32 * laps
        if self.start == "bench":
            return lap, lap - RUN_LEAD_TAPS
        return lap + RUN_AFTER_LAP, lap + RUN_AFTER_LAP

    def time(self, position):
        return self.origin + position * self.delta

    def run_time(self):
        return self.time(self.run_ring)

    def ideal_taps(self, last_position):
        count = last_position - self.frame_position + 2 * 256 + 160 * self.periods
        return self.frame_time + self.delta * np.arange(count, dtype=float)

    def add_restart(self, predicted):
        """Drop run between B's and QB's edge RESTART_EDGE and load fresh first targets."""
        drop = (predicted["b"][RESTART_EDGE].time + predicted["qb"][RESTART_EDGE].time) / 2
        load_start = drop + RESTART_LOAD_AFTER
        run_position, run_ring = self.place_run(load_start)
        loads, increments, _ = case_setup(self.case, self.periods, run_ring + self.lead(),
                                          self.delta)
        self.restart = {"drop": drop, "load_start": load_start, "run_position": run_position,
                        "run_ring": run_ring, "loads": loads, "increments": increments}

    def restart_time(self):
        return self.time(self.restart["run_ring"])

    def predict(self, tap_times=None):
        if tap_times is None:
            tap_times = self.ideal_taps(self.run_position)
        return fa.predict_edges(tap_times, self.frame_position, self.run_position, self.loads,
                                self.increments, self.periods)

    def path_clocks(self, edges):
        """Return the expected path clock time of each edge."""
        return [edge.time + CLOCK_LAG_TAPS * self.delta for edge in edges]

    def predict_restart(self, tap_times=None):
        if tap_times is None:
            tap_times = self.ideal_taps(self.restart["run_position"])
        return fa.predict_edges(tap_times, self.frame_position, self.restart["run_position"],
                                self.restart["loads"], self.restart["increments"], self.periods)

    def inc_changes(self, path, predicted, restarted=None):
        """Return per-bit (time, level) changes of one path's inc bus.

        The start pulse takes increment 0 and edge n increment n + 1. Each word goes on the bus
        halfway between the path clock that takes the word before it and its own path clock. With a
        restart the loads and increments repeat from the restart's loads, and the first run
        takes only the edges before run drops.
        """
        segments = [(self.load_start, self.run_position, self.loads, self.increments,
                     predicted[path])]
        if self.restart is not None:
            drop = self.restart["drop"]
            segments[0] = segments[0][:4] + ([e for e in predicted[path] if e.time < drop],)
            segments.append((self.restart["load_start"], self.restart["run_position"],
                             self.restart["loads"], self.restart["increments"], restarted[path]))
        values = [(0.0, 0)]
        for load_start, run_position, loads, increments, edges in segments:
            values += [(load_start + 0.1e-9, loads[path][0]), (load_start + WORD_AFTER, loads[path][1])]
            begin, _ = fa.start_pulse(run_position)
            clocks = [self.time(begin)] + self.path_clocks(edges)
            previous = load_start + LOAD_AFTER[1]
            for n, clock in enumerate(clocks):
                values.append(((previous + clock) / 2 + 0.2e-9, increments[path][n]))
                previous = clock
        return [[(t, (v >> bit) & 1) for t, v in values] for bit in range(fa.WORD_BITS)]


def snapshot(work):
    """Copy the leaf cells and blocks into the run folder, so both runs read one version."""
    if os.environ.get("LETFA_CELLS"):
        cells = [Path(cell) for cell in os.environ["LETFA_CELLS"].split()]
    else:
        cells = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
    if not cells:
        raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")
    parts = cells + [ROOT / "spice" / f"{block}.spice" for block in BLOCKS]
    netlist = work / "netlist.spice"
    netlist.write_text("".join(part.read_text() + "\n" for part in parts))
    return netlist


def write_deck(work, name, header, netlist, vdd, stop, paths, plan=None, predicted=None, node_load=0.0,
               restarted=None):
    """Write one deck; without a plan every logic input stays low (the frame run).

    node_load adds a capacitance in fF to every ring node, to slow the ring.
    """
    lines = [f"* flying adder open loop, {name}", f".include {header}",
             f".include {Path(os.environ['PDK_ROOT']) / KIT}", f".include {netlist}"]
    lines += ["", "* supplies, the flying adder on its own",
              f"vsupply vdd 0 {vdd}", f"vfa vdd_fa 0 {vdd}", ""]

    # ring and taps as in the loop deck, the TDC as its tap loads and counters
    lines += ["* ring released at once",
              f"vpd pd_source 0 PWL(0 {vdd} {RING_RELEASE - 0.05e-9:.3e} {vdd} {RING_RELEASE:.3e} 0)",
              "rpd pd_source pd 1k",
              wrap(["xring"] + bus("node", 32) + ["pd", "vdd", "0", "letfa_ring"]),
              wrap(["xtaps"] + bus("node", 32) + bus("tap", 32) + bus("lt", 8) +
                   ["vdd", "0", "letfa_taps"]), "",
              "* TDC-equivalent tap loads, three StrongARM inputs (W 0.5 um) and wire on each tap"]
    lines += [f"ctdc{k} tap{k} 0 {TDC_LOAD}" for k in range(32)]
    if node_load:
        lines += ["", f"* {node_load:g} fF more on every ring node to slow the ring"]
        lines += [f"cslow{k} node{k} 0 {node_load:g}f" for k in range(32)]
    lines += ["", counter_netlist(vdd), "* lap registers of the TDC on the counters"]
    lines += [f"c{n}_tdc {n} 0 2f" for n in bus("cnt0_", 6) + bus("cnt16_", 6)]
    lines.append("")

    # loop logic stimulus
    lines.append("* loop logic stimulus")
    if plan is None:
        stimulus = {n: [(0.0, 0)] for n in ["run", "ldclk"] +
                    [f"{BUS[p]}{i}" for p in paths for i in range(fa.WORD_BITS)]}
    else:
        stimulus = {"run": [(0.0, 0), (plan.run_time(), 1)]}
        ld = [(0.0, 0)]
        for after in LOAD_AFTER:
            ld += [(plan.load_start + after, 1), (plan.load_start + after + LOAD_WIDTH, 0)]
        if plan.restart is not None:
            stimulus["run"] += [(plan.restart["drop"], 0), (plan.restart_time(), 1)]
            for after in LOAD_AFTER:
                begin = plan.restart["load_start"] + after
                ld += [(begin, 1), (begin + LOAD_WIDTH, 0)]
        stimulus["ldclk"] = ld
        for path in paths:
            for bit, changes in enumerate(plan.inc_changes(path, predicted, restarted)):
                stimulus[f"{BUS[path]}{bit}"] = changes
    for node, changes in stimulus.items():
        lines.append(pwl_bit(node, node, changes, vdd))
    if plan is not None and plan.runt is not None:
        # Pull path A's tree output low 80 ps after it rose for its target, so the edge gate
        # sees a short pulse and then the tap's high half again. A tap pulled this way only
        # delays the edge, because the tree filters the pulse.
        begin = plan.runt.time + RUNT_AFTER
        points = [(0.0, 0), (begin, 0), (begin + EDGE / 2, RUNT_AMPS),
                  (begin + RUNT_WIDTH, RUNT_AMPS), (begin + RUNT_WIDTH + EDGE / 2, 0)]
        lines += ["* runt on path A's tree output at one edge",
                  f"irunt {node_name('a', 'tree', plan.runt.subpath)} 0 PWL(" + " ".join(f"{t:.6e} {i:.4g}" for t, i in points) + ")"]
    lines.append("")

    # flying adder and its loads
    shared = bus("tap", 32) + bus("lt", 8) + bus("cnt0_", 6) + bus("cnt16_", 6)
    lines.append("* flying adder")
    for pair, rise, fall, out in (("xlink", "b", "a", "clk"), ("xquad", "qb", "qa", "clkq")):
        if rise in paths:
            lines.append(wrap([pair] + shared + bus(BUS[rise], 12) + bus(BUS[fall], 12) +
                              ["run", "ldclk", f"{out}_core", "vdd_fa", "0", "letfa_fa_pair"]))
            lines += [f"xdriver{out} {out}_core {out} vdd 0 letfa_driver", f"c{out} {out} 0 0.5p",
                      f"c{out}core {out}_core 0 10f"]
        else:
            lines.append(f"* tap loads of the {pair[1:]} pair: its trees, flop clocks and lap logic")
            for path in (rise, fall):
                # select 0: row 0 and column 0 high
                selects = ["0"] * 5 + ["vdd", "0", "0", "0"] + ["vdd"] + ["0"] * 7
                lines.append(wrap([f"xtree{path}"] + bus("tap", 32) + selects +
                                  [f"tree{path}", "vdd", "0", "letfa_tree32"]))
                lines.append(f"ctree{path} tree{path} 0 5f")
            lines += [f"clt{j}_{pair} lt{j} 0 6f" for j in range(8)]
            lines += [f"c{n}_{pair} {n} 0 4f" for n in bus("cnt0_", 6) + bus("cnt16_", 6)]
    lines.append("")

    # probes
    if plan is None:
        saved = ["tap0"] + bus("cnt0_", 6)
    else:
        clocks = ["clk_core", "clk"] + (["clkq_core", "clkq"] if "qb" in paths else [])
        saved = clocks + bus("tap", 32) + bus("cnt0_", 6) + [EDGE_NODE[p] for p in paths]
        # every sub-path's match, hold, gate and tree, and every path's clocks and adder
        saved += [node for path in paths for node in timing_nodes(path, netlist)]
        # the start pulse, lap taps and extra probes for a diagnosis
        saved += [f"{pair_of(p)}.start" for p in paths] + bus("lt", 8)
        if plan.restart is not None:
            saved += reset_nodes(paths)
        saved += os.environ.get("LETFA_SAVE", "").split()
        saved = list(dict.fromkeys(saved))
    vectors = " ".join(f"v({s})" for s in saved)
    lines += [f".options {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"save {vectors} vfa#branch",
              f"tran 2p {stop:.4e} 0 {MAX_STEP}", "let ifa = -i(vfa)",
              f"wrdata {work / (name + '.txt')} {vectors} ifa", "rusage all", ".endc", ".end", ""]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(deck, work, name):
    """Run ngspice on a deck and return its table, or None on failure."""
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    table = work / f"{name}.txt"
    if table.exists():
        table.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(work / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=work)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (work / f"{name}.log").read_text()
    failed = [line for line in text.splitlines()
              if re.search(r"error|aborted|too many parameters|unknown subckt", line, re.I)]
    if result.returncode != 0 or failed or not table.exists():
        print(f"ngspice failed on {deck} (status {result.returncode}):", *failed[:10], sep="\n")
        return None, cpu
    print(f"ngspice took {cpu:.0f} s of CPU", flush=True)
    return read_table(table), cpu


def earlier_frame(work, deck, source):
    """Return the frame table of the run in folder source when its frame deck and netlist are
    this run's, else None. The frame run holds every logic input low, so a run of the same
    corner, node load and netlist finds the same frame."""
    source = Path(source).resolve()
    wanted = deck.read_text().replace(str(work), str(source))
    parts = [(source / "frame.sp", wanted), (source / "netlist.spice", (work / "netlist.spice").read_text())]
    table = source / "frame.txt"
    if not table.exists() or any(not path.exists() or path.read_text() != text for path, text in parts):
        return None
    return table


def lap_value(table, time, vdd):
    """Return counter 0's binary value at a time."""
    t = table["time"]
    gray = 0
    for bit in range(6):
        level = np.interp(time, t, table[f"v(cnt0_{bit})"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"counter 0 bit {bit} at {level:.2f} V at {time:.4e} s")
        gray |= int(level > 0.5 * vdd) << bit
    return fa.gray_to_binary(gray)


def find_frame(table, vdd):
    """Return (time, position, delta) of the last tap 0 rise whose counter value has settled."""
    t = table["time"]
    rises = crossings(t, table["v(tap0)"], vdd / 2)
    rises = rises[rises > 2e-9]
    if rises.size < 3:
        raise ValueError(f"tap 0 rose {rises.size} times in the frame run")
    delta = (rises[-1] - rises[-3]) / 64
    settled = rises[rises + 20 * delta < t[-1]]
    value = lap_value(table, settled[-1] + 16 * delta, vdd)
    previous = lap_value(table, settled[-2] + 16 * delta, vdd)
    if (value - previous) % 64 != 1:
        raise ValueError(f"counter 0 went from {previous} to {value} over one lap")
    return settled[-1], 32 * value, delta


def check_edges(label, measured, expected, delta):
    """Print and count the edges of one path or clock that miss the bit-true reference."""
    # Keep the edges up to half a period past the last edge's expected time, which takes the
    # first edge's latency. At slow the clock outputs come 1.7 ns after their targets, more than
    # three quarters of a period at CN 16.
    if len(expected) < 2:
        raise ValueError(f"{label}: {len(expected)} edges to check, at least 2 are needed")
    period = expected[-1].time - expected[-2].time
    following = measured[measured > expected[0].time]
    lag = following[0] - expected[0].time if following.size else 0.0
    measured = measured[measured < expected[-1].time + lag + period / 2]
    latencies, wrong, unmatched = fa.match_times(measured, [e.time for e in expected], delta / 2)
    median = np.median(latencies) if latencies.size else 0.0
    for index in wrong:
        e = expected[index]
        print(f"{label} edge {e.index} at tap {e.tap} lap {e.lap} off by "
              f"{(latencies[index] - median) / delta:+.2f} taps")
    if unmatched:
        print(f"{label}: {measured.size} edges measured, {len(expected)} expected")
    return len(wrong) + unmatched, latencies, measured


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("--periods", type=int, default=16)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=None, help="stop time in ns, checks nothing")
    parser.add_argument("--runt", action="store_true", help="cut one edge of path A short")
    parser.add_argument("--pairs", choices=("both", "link"), default="both",
                        help="link: paths B and A only, the quadrature pair as its tap loads")
    parser.add_argument("--node-load", type=float, default=0.0,
                        help="capacitance in fF added to every ring node, to slow the ring")
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the tables of an earlier run in the same folder again")
    parser.add_argument("--bind", default="b,a,qb,qa",
                        help="paths whose edges and timing decide the result; the others are printed")
    parser.add_argument("--start", choices=("bench", "lead", "restart"), default="bench",
                        help="lead: run and first targets as the sequencer places them; restart: "
                             "the same, then run dropped and raised again with fresh first targets")
    args = parser.parse_args()

    header = os.environ.get("LETFA_HEADER", str(ROOT / f"build/header_{args.corner}.spice"))
    work = Path(os.environ.get("LETFA_WORK", ROOT / f"build/fa/dco_{args.case}_{args.corner}")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "netlist.spice" if args.reuse else snapshot(work)
    vdd = VDD[args.corner]

    # find the ring's frame with every logic input low
    print(f"frame run: ring, taps and lap counters to {FRAME_NS} ns", flush=True)
    paths = ("b", "a") if args.pairs == "link" else fa.PATHS
    if args.reuse:
        print(f"reusing the tables in {work}", flush=True)
        table = read_table(work / "frame.txt")
    else:
        deck = write_deck(work, "frame", header, netlist, vdd, FRAME_NS * 1e-9, paths,
                          node_load=args.node_load)
        source = os.environ.get("LETFA_FRAME_FROM")
        earlier = earlier_frame(work, deck, source) if source else None
        if earlier is not None:
            print(f"frame run: the same deck and netlist ran in {Path(source).resolve()}, "
                  "its table is taken", flush=True)
            table = read_table(earlier)
        else:
            if source:
                print(f"frame run: {source} holds another deck or netlist, simulating", flush=True)
            table, _ = simulate(deck, work, "frame")
    if table is None:
        return 1
    try:
        frame_time, frame_position, delta = find_frame(table, vdd)
    except ValueError as error:
        print(f"frame run: {error}")
        return 1
    print(f"tap 0 at {frame_time * 1e9:.4f} ns is ring position {frame_position}, "
          f"tap spacing {delta * 1e12:.2f} ps", flush=True)

    # plan the loads, run and increments in that frame
    plan = Plan(frame_time, frame_position, delta, args.case, args.periods, args.start)
    plan.paths = paths
    plan.work = work
    plan.bound = [p for p in args.bind.split(",") if p]
    if not plan.bound or set(plan.bound) - set(paths):
        print(f"--bind {args.bind} names no path or a path not in the run ({', '.join(paths)})")
        return 1
    restarted = None
    try:
        predicted = plan.predict()
        if args.start == "restart":
            plan.add_restart(predicted)
            restarted = plan.predict_restart()
    except ValueError as error:
        print(f"the bit-true reference refuses case {args.case}: {error}")
        return 1
    if args.runt:
        plan.runt = predicted["a"][RUNT_EDGE]
        print(f"path A's edge {RUNT_EDGE} on tap {plan.runt.tap} is cut short near "
              f"{plan.runt.time * 1e9:.3f} ns", flush=True)
    last = restarted if restarted is not None else predicted
    stop = max(e.time for path in last.values() for e in path) + 2e-9
    if args.stop is not None:
        stop = args.stop * 1e-9
    print(f"case {args.case}, {plan.description}, {args.periods} periods, run at position "
          f"{plan.run_position}, stop at {stop * 1e9:.1f} ns", flush=True)
    if args.start != "bench":
        start_n, word = plan.start_n_and_word()
        print(f"start {args.start}: run rises at ring position {plan.run_ring}, "
              f"{plan.run_time() * 1e9:.3f} ns, first B target {plan.lead():.2f} taps later "
              f"(N {start_n}, {model.start_periods(start_n, word)} output periods less than "
              f"N/2 + CN)", flush=True)
    if restarted is not None:
        print(f"run drops at {plan.restart['drop'] * 1e9:.3f} ns, loads again from "
              f"{plan.restart['load_start'] * 1e9:.3f} ns and rises at ring position "
              f"{plan.restart['run_ring']}, {plan.restart_time() * 1e9:.3f} ns", flush=True)
    if args.reuse:
        table = read_table(work / "dco.txt")
    else:
        deck = write_deck(work, "dco", header, netlist, vdd, stop, paths, plan, predicted,
                          node_load=args.node_load, restarted=restarted)
        print(f"running ngspice on {deck}", flush=True)
        table, cpu = simulate(deck, work, "dco")
        if table is None:
            return 1
        print(f"cpu_seconds_per_ns = {cpu / (stop * 1e9):.2f}")
    if args.stop is not None:
        return 0
    try:
        if args.start == "restart":
            return analyse_restart(table, stop, plan, vdd)
        return analyse(table, stop, plan, vdd)
    except ValueError as error:
        print(f"analysis failed: {error}")
        return 1


def subpath_summary(steered, periods, reference, bound=None):
    """Return the sub-path latency and period figures of a run and the reasons that it fails.

    steered maps (path, sub-path) to the steered clock delays after the target taps in seconds,
    periods maps a path to its measured periods in taps and reference to the bit-true periods in
    taps (2 CN for a fixed word). Only the paths in bound (every path when None) can fail.
    """
    paths = list(periods)
    if not paths:
        raise ValueError("no periods to summarise")
    bound = paths if bound is None else list(bound)
    figures = {"steered": {}, "skew_ps": {}, "period_error_taps": {}}
    failures = []

    # steered clock by sub-path, and each path's skew S1 - S0
    for path in paths:
        for sub in SUBPATHS:
            values = np.asarray(steered.get((path, sub), []), dtype=float)
            if not values.size or not np.all(np.isfinite(values)):
                raise ValueError(f"path {path} S{sub} has no steered clock to summarise")
            figures["steered"][(path, sub)] = (float(np.mean(values)), float(np.ptp(values)), values.size)
        skew = (figures["steered"][(path, 1)][0] - figures["steered"][(path, 0)][0]) * 1e12
        figures["skew_ps"][path] = skew
        if path in bound and abs(skew) > SUBPATH_SKEW_LIMIT_PS:
            failures.append(f"path {path}'s sub-paths differ by {skew:+.2f} ps, over {SUBPATH_SKEW_LIMIT_PS} ps")
    worst = max(paths, key=lambda p: abs(figures["skew_ps"][p]))
    figures["subpath_skew_ps_max"] = (abs(figures["skew_ps"][worst]), worst)

    # every period against the reference
    for path in paths:
        measured = np.asarray(periods[path], dtype=float)
        wanted = np.asarray(reference.get(path, []), dtype=float)
        if not measured.size or measured.shape != wanted.shape or not np.all(np.isfinite(measured)):
            raise ValueError(f"path {path} has {measured.size} periods against {wanted.size} in the reference")
        error = measured - wanted
        n = int(np.argmax(np.abs(error)))
        figures["period_error_taps"][path] = (float(error[n]), n)
        if path in bound and abs(error[n]) > PERIOD_ERROR_LIMIT_TAPS:
            failures.append(f"path {path}'s period {n} is {measured[n]:.3f} taps against {wanted[n]:g}, "
                            f"over {PERIOD_ERROR_LIMIT_TAPS} tap off")
    worst = max(paths, key=lambda p: abs(figures["period_error_taps"][p][0]))
    figures["period_error_taps_max"] = (abs(figures["period_error_taps"][worst][0]), worst,
                                        figures["period_error_taps"][worst][1])
    return figures, failures


def print_subpath_summary(figures, failures):
    for (path, sub), (mean, spread, count) in figures["steered"].items():
        print(f"steered_clock_ns_{path}_s{sub} = {mean * 1e9:.4f} mean, {spread * 1e12:.1f} ps spread "
              f"over {count} edges")
    for path, skew in figures["skew_ps"].items():
        error, n = figures["period_error_taps"][path]
        print(f"subpath_skew_ps_{path} = {skew:+.2f} (S1 - S0)")
        print(f"period_error_taps_{path} = {error:+.3f} (period {n})")
    value, path = figures["subpath_skew_ps_max"]
    print(f"subpath_skew_ps_max = {value:.2f} (path {path})")
    value, path, n = figures["period_error_taps_max"]
    print(f"period_error_taps_max = {value:.3f} (path {path}, period {n})")
    for reason in failures:
        print(reason)


def group_clock_margins(clocks, laps, clears, releases, start_low, begin, end, delta):
    """Return (taps, time) of every gate flop clock that its group bit made, not its lap tap.

    A clock is the lap tap's when it rises within GROUP_CLOCK_TAPS after a lap tap. Every other
    clock must come while the hold clears the gate flops: taps is then its distance from the
    nearer edge of the hold, from the clear (falling) to the release (rising), and otherwise
    minus the time since the release. start_low says that the clear is asserted at begin.
    """
    edges = sorted([(time, False) for time in clears] + [(time, True) for time in releases])
    found = []
    for clock in clocks:
        if np.any((laps <= clock) & (laps > clock - GROUP_CLOCK_TAPS * delta)):
            continue
        previous = [edge for edge in edges if edge[0] < clock]
        following = [time for time, up in edges if time > clock and up]
        last, released = (previous[-1] if previous else (begin, not start_low))
        if released:
            margin = -(clock - last)
        else:
            margin = min(clock - last, (following[0] if following else end) - clock)
        found.append((margin / delta, clock))
    return found


def timing_checks(table, plan, path, sub, edges, expected, first_edge, delta, vdd):
    """Print the window, hold release and loops of every edge of one sub-path and its lap slack.

    edges holds the measured times of the sub-path's edges, expected the predicted edges of the
    sub-path (the run's and any later one) and first_edge the time of the path's first edge.
    Returns ({figure: (smallest value, where)}, steered clock delays): the window in taps after
    the tree output fell and before it rose, the hold release after the match settled, the lap
    counter's slack at the gate flops on lap taps 4 and 20 and the arming of sub-path 1 in taps,
    and the match and tree loops' margins in percent of the time from the target to the
    sub-path's next gate flop clock; then the steered clock after each target tap in seconds.
    """
    t = table["time"]
    half = vdd / 2
    label = f"path {path} S{sub}"
    if not len(edges):
        raise ValueError(f"{label} made no edge")

    def rising(net, up=True):
        return crossings(t, table[f"v({node_name(path, net, sub)})"], half, up)

    def both(net):
        return np.sort(np.concatenate([rising(net), rising(net, False)]))

    # crossings of the match cone
    cells, cones = match_cone(plan.work / "netlist.spice")
    nets = sorted(set().union(*cones.values()))
    events = {net: both(net) for net in nets}
    sources = {net: "lap" if net.startswith("lap") else "target" for net in nets if net not in cells}
    reach = 20 * delta

    # first release of sub-path 1's hold after run, against its first gate flop clock
    releases = rising("gateclear")
    figures = {}
    if sub == 1:
        arm = releases[releases > plan.run_time()]
        position = expected[0].position - fa.GATE_LEAD - expected[0].position % 4
        lap_tap = crossings(t, table[f"v(lt{(position % 32) // 4})"], half)
        lap_tap = lap_tap[np.abs(lap_tap - plan.time(position)) < 16 * delta]
        if not arm.size or not lap_tap.size:
            raise ValueError(f"{label}: no release after the first edge or no clock of its gate flop")
        slack = (lap_tap[0] - arm[0]) / delta
        print(f"{label}: armed {(arm[0] - first_edge) * 1e9:+.3f} ns from the path's first edge, "
              f"{slack:.2f} taps before its first gate flop clock")
        figures["arm_slack_taps_min"] = (float(slack), f"edge {expected[0].index}, tap {expected[0].tap}")

    # window at the tree output
    tree_rises = rising("tree")
    after_fall, before_rise = fa.gate_margins(edges, rising("gate"), tree_rises, rising("tree", False))

    # hold release against the match of the sub-path's next target
    clocks = crossings(t, table[f"v({node_name(path, f'sclk{sub}')})"], half)
    held = [n for n, edge in enumerate(edges) if np.any(releases > edge) and np.any(clocks > edge)]
    if len(held) < len(edges) - 1 or held != list(range(len(held))):
        raise ValueError(f"{label}: the hold released after only {len(held)} of {len(edges)} edges")
    if len(held) < len(edges):
        print(f"{label}: edge {expected[len(held)].index} releases its hold after the run's end")
    settles, ends = [], []
    for edge in edges[:len(held)]:
        clock = clocks[clocks > edge]
        end = clock[1] if clock.size > 1 else t[-1]
        ends.append(end)
        settles.append(fa.last_change(nets, clock[0], end, "target", events, cells, sources, reach))
    hold = fa.hold_margins(edges[:len(held)], clocks, releases, settles) / delta
    released = [(releases[releases > edge][0] - e.time) / delta for edge, e in zip(edges[:len(held)], expected)]
    print(f"hold_release_after_target_taps_max_{path}_s{sub} = {max(released):.2f}")

    # match and tree loops, from the target tap to the next target's gate flop clock
    selects = np.sort(np.concatenate([both(net) for net in TREE_SELECTS]))
    loops = []
    for n, (edge, settle, end) in enumerate(zip(edges[:len(held)], settles, ends)):
        if n + 1 >= len(expected):
            break
        clock = clocks[clocks > edge][0]
        moved = selects[(selects > clock) & (selects < end)]
        latency = edge - expected[n].time
        tree = tree_rises[tree_rises < edge]
        if tree.size:
            latency = tree[-1] - expected[n].time
        budget = (expected[n + 1].position - expected[n].position - 7) * delta
        match_loop = (clock if settle is None else settle) - expected[n].time
        tree_loop = (moved[-1] if moved.size else clock) + latency - expected[n].time
        loops.append((n, clock - expected[n].time, match_loop, tree_loop, budget))

    for n, (edge, fall, rise) in enumerate(zip(expected, after_fall, before_rise)):
        release = f"{hold[n]:+.2f} taps" if n < hold.size else "after the run's end, not"
        print(f"{label} edge {edge.index} tap {edge.tap}: gate open {fall / delta:.2f} taps after "
              f"the tree output fell and {rise / delta:.2f} before it rose, hold released "
              f"{release} after the match settled")
    for n, steered, match_loop, tree_loop, budget in loops:
        print(f"{label} edge {expected[n].index}: steered clock {steered * 1e9:.3f} ns after the "
              f"target tap, match loop {match_loop * 1e9:.3f} ns, tree loop {tree_loop * 1e9:.3f} ns, "
              f"against {budget * 1e9:.3f} ns")
    for key, values in (("window_after_fall_taps_min", after_fall / delta),
                        ("window_before_rise_taps_min", before_rise / delta),
                        ("hold_after_match_taps_min", hold)):
        n = int(np.argmin(values))
        figures[key] = (float(values[n]), f"edge {expected[n].index}, tap {expected[n].tap}")
    if not loops:
        raise ValueError(f"{label}: no loop closed within the run")
    for key, column in (("match_loop_margin_percent_min", 2), ("tree_loop_margin_percent_min", 3)):
        margins = [100 * (1 - loop[column] / loop[4]) for loop in loops]
        n = int(np.argmin(margins))
        n_loop = loops[n]
        figures[key] = (float(margins[n]), f"edge {expected[n_loop[0]].index}, "
                                           f"{n_loop[column] * 1e9:.3f} ns of {n_loop[4] * 1e9:.3f}")

    # Delay from the lap compare to the gate flop's input, the longest seen on this sub-path,
    # which is added where the counter moved the compare but not the match.
    compare = {}
    for j in range(8):
        lapped = [net for net in cells[f"match{j}"] if "lap" in {sources.get(n) for n in fa.cone([net], cells)}]
        if len(lapped) != 1:
            raise ValueError(f"match{j} has {len(lapped)} inputs from the lap counters")
        compare[j] = lapped[0]
    last_gate = np.concatenate([fa.gate_delays(f"match{j}", compare[j], events, cells, reach)
                                for j in range(8)])
    if not last_gate.size:
        raise ValueError(f"{label}: no match moved after its lap compare")
    last_gate = float(np.max(last_gate))

    # gate flop clocks from a group bit rising while the lap tap is high, inside the hold
    clears = rising("gateclear", False)
    start_low = table[f"v({node_name(path, 'gateclear', sub)})"][0] < half
    inside = []
    for j in range(8):
        margins = group_clock_margins(rising(f"gateclock{j}"), rising(f"lt{j}"), clears, releases,
                                      start_low, t[0], t[-1], delta)
        inside += [(margin, clock, j) for margin, clock in margins]
    if inside:
        margin, clock, j = min(inside)
        print(f"{label}: {len(inside)} gate flop clocks from a group bit, smallest distance from the "
              f"hold's edges {margin:.2f} taps (flop {j} at {clock * 1e9:.3f} ns)")
        figures["group_clock_in_reset_taps_min"] = (float(margin), f"flop {j}, {clock * 1e9:.3f} ns")

    # lap counter at the gate flops on lap taps 4 and 20, from the run to the last edge
    for j in (1, 5):
        clock_times = rising(f"lt{j}")
        clock_times = clock_times[(clock_times > plan.time(plan.run_position)) & (clock_times < edges[-1])]
        if not clock_times.size:
            raise ValueError(f"{label}: lap tap {4 * j} never clocked during the run")
        slack = fa.lap_slack(clock_times, sorted(cones[j]), f"match{j}", 24 * delta, 12 * delta,
                             last_gate, events, cells, sources, reach)
        slack = slack / delta
        n = int(np.argmin(slack))
        figures[f"lap_slack_tap{4 * j}_taps_min"] = (float(slack[n]), f"{clock_times[n] * 1e9:.3f} ns, "
                                                      f"{slack[n] * delta * 1e12:.0f} ps")
    return figures, [loop[1] for loop in loops]


def fired_subpaths(table, path, measured, delta, vdd):
    """Return the sub-path whose edge gate fell last before each merged edge, -1 for none."""
    t = table["time"]
    falls = {sub: crossings(t, table[f"v({node_name(path, f'edgen{sub}')})"], vdd / 2, False)
             for sub in SUBPATHS}
    fired = []
    for edge in measured:
        latest, which = edge - 3 * delta, -1
        for sub in SUBPATHS:
            before = falls[sub][falls[sub] <= edge]
            if before.size and before[-1] > latest:
                latest, which = before[-1], sub
        fired.append(which)
    return fired


def edge_gate_dips(table, path, sub_edges, begin, delta, vdd, label=""):
    """Print each sub-path's deepest edge gate dip that holds none of its edges; return the runts.

    sub_edges holds, by sub-path, the checked merged edges that sub-path fired. Dips are judged
    from begin to three taps after the path's last checked edge: the next edge's dip can start
    before the run stops while its edge comes after it. label goes before each printed key.
    """
    checked = [time for sub in SUBPATHS for time in sub_edges[sub]]
    end = (max(checked) if checked else begin) + 3 * delta
    window = f"{begin * 1e9:.3f} to {end * 1e9:.3f} ns"
    runts, lowest = 0, vdd
    for sub in SUBPATHS:
        dips = fa.gate_dips(table["time"], table[f"v({node_name(path, f'edgen{sub}')})"], sub_edges[sub],
                            DIP_LEVEL * vdd, begin, 3 * delta, end)
        if dips:
            deepest = min(dips)
            lowest = min(lowest, deepest[0])
            print(f"{label}edge_gate_low_v_{path}_s{sub} = {deepest[0]:.3f} (at {deepest[1] * 1e9:.3f} ns, "
                  f"{len(dips)} dips under {DIP_LEVEL * vdd:.2f} V without an edge from {window})")
        else:
            print(f"{label}edge_gate_low_v_{path}_s{sub} = none (no dip under {DIP_LEVEL * vdd:.2f} V without an edge "
                  f"from {window})")
        runts += sum(value < vdd / 2 for value, _ in dips)
    return runts, lowest


def print_dips(runts, lowest, vdd):
    """Print the edge gates' deepest dip without an edge over the paths, and the runts."""
    print(f"edge_gate_low_v_min = {lowest:.3f} ({'none under' if lowest >= vdd else 'lowest under'} "
          f"{DIP_LEVEL * vdd:.2f} V without an edge)")
    print(f"edge_gate_runts = {runts}")


def measured_ring(table, stop, plan, vdd):
    """Return the ring's tap times and spacing of a finished run, or None when it ended short.

    The tap times run to the last tap that rose before the run's end.
    """
    t = table["time"]
    if t[-1] < stop * 0.999:
        print(f"simulation stopped at {t[-1]} s, short of {stop} s")
        return None
    rises = [crossings(t, table[f"v(tap{k})"], vdd / 2) for k in range(32)]
    tap_times = fa.ring_sequence(rises, plan.frame_time - plan.delta / 2, t[-1])
    delta = float(np.mean(np.diff(tap_times)))
    print(f"tap_spacing_ps = {delta * 1e12:.2f}")
    print(f"ring measured from position {plan.frame_position} to {plan.frame_position + tap_times.size - 1}, "
          f"{tap_times[-1] * 1e9:.3f} ns")
    return tap_times, delta


def extended_ring(tap_times, delta, periods):
    """Return the measured tap times followed by evenly spaced ones, for predicting positions
    past the run; split_checkable keeps the edges on the measured part only."""
    extra = tap_times[-1] + delta * np.arange(1, 2 * 256 + 160 * periods)
    return np.concatenate([tap_times, extra])


def split_checkable(predicted, first_position, measured_taps, last_time):
    """Split each path's predicted edges into those the run can check and the others.

    An edge can be checked when its position has a measured tap time (measured_taps positions
    from first_position) and its target tap comes before last_time. Returns ({path: [Edge]},
    [(Edge, reason)]). A path keeps its edges up to the first one that cannot be checked.
    """
    kept, missed = {}, []
    for path, edges in predicted.items():
        kept[path] = []
        for edge in edges:
            if edge.position - first_position >= measured_taps:
                reason = (f"past the last measured ring position "
                          f"{first_position + measured_taps - 1}")
            elif edge.time >= last_time:
                reason = f"its target tap at {edge.time * 1e9:.3f} ns is too close to the run's end"
            elif len(kept[path]) < edge.index:
                reason = "after an edge that was not checked"
            else:
                kept[path].append(edge)
                continue
            missed.append((edge, reason))
    return kept, missed


def report_unchecked(missed, bound):
    """Print every predicted edge that the run could not check; return the counts (bound, unbound)."""
    for edge, reason in missed:
        print(f"path {edge.path} edge {edge.index} at tap {edge.tap} lap {edge.lap} (position "
              f"{edge.position}) not checked: {reason}")
    on_bound = sum(1 for edge, _ in missed if edge.path in bound)
    print(f"edges_unchecked = {len(missed)}")
    return on_bound, len(missed) - on_bound


def analyse(table, stop, plan, vdd):
    """Check the edges of a finished run and print the figures."""
    t = table["time"]
    half = vdd / 2

    # measure the ring and check the lap frame
    ring = measured_ring(table, stop, plan, vdd)
    if ring is None:
        return 1
    tap_times, delta = ring
    for lap in range(1, tap_times.size // 32 - 1):
        position = plan.frame_position + 32 * lap
        value = lap_value(table, tap_times[32 * lap] + 16 * delta, vdd)
        if value != (position // 32) % 64:
            print(f"counter 0 reads {value} in the lap of position {position}")
            return 1
    print("counter 0 agrees with the lap frame on every lap")
    predicted, missed = split_checkable(plan.predict(extended_ring(tap_times, delta, plan.periods)),
                                        plan.frame_position, tap_times.size, stop - RUN_TAIL)

    # check every edge of the paths and of the clocks
    total_errors, unbound_errors, checked, latency_all = 0, 0, 0, []
    path_edges, path_periods, reference = {}, {}, {}
    edge_record, edge_paths = [], []
    margins = {}
    dip_runts, dip_lowest = 0, vdd
    clock_edges = {"b": ("clk_core", True), "a": ("clk_core", False), "qb": ("clkq_core", True),
                   "qa": ("clkq_core", False)}
    for path in plan.paths:
        expected = predicted[path]
        measured = crossings(t, table[f"v({EDGE_NODE[path]})"], half)
        if plan.runt is not None and path == "a":
            # Count the pulses that the runt leaves on the edge node, and keep the first.
            begin = plan.runt.time
            inside = (measured > begin) & (measured < begin + 1.5e-9)
            print(f"path a: {np.count_nonzero(inside)} edge pulses after the runt")
            measured = np.concatenate([measured[~inside & (measured < begin)], measured[inside][:1],
                                       measured[~inside & (measured > begin)]])
        errors, latencies, measured = check_edges(f"path {path}", measured, expected, delta)

        # the sub-path that fired each edge, S0 first
        fired = fired_subpaths(table, path, measured[:latencies.size], delta, vdd)
        for edge, sub in zip(expected, fired):
            if sub != edge.subpath:
                errors += 1
                print(f"path {path} edge {edge.index} at tap {edge.tap} came from "
                      f"{'no sub-path' if sub < 0 else f'S{sub}'}, due from S{edge.subpath}")

        # edge gate dips that hold no edge; the planted runt's path is left out
        if plan.runt is None or path != "a":
            runts, lowest = edge_gate_dips(
                table, path, {sub: measured[:latencies.size][np.array(fired, dtype=int) == sub]
                              for sub in SUBPATHS}, plan.run_time(), delta, vdd)
            errors += runts
            dip_runts, dip_lowest = dip_runts + runts, min(dip_lowest, lowest)
        node, rising = clock_edges[path]
        clock_errors, clock_latencies, clock_times = check_edges(
            f"{node} for path {path}", crossings(t, table[f"v({node})"], half, rising), expected, delta)
        matched = clock_times[:clock_latencies.size]
        path_periods[path] = np.diff(matched) / delta
        reference[path] = np.diff([e.position for e in expected[:matched.size]]).astype(float)
        if path in plan.bound:
            total_errors += errors + clock_errors
        else:
            unbound_errors += errors + clock_errors
        path_edges[path] = measured[:latencies.size]
        checked += latencies.size
        edge_record.append(np.column_stack([[e.index for e in expected[:latencies.size]],
                                            [e.tap for e in expected[:latencies.size]],
                                            latencies / delta]))
        edge_paths += [path] * latencies.size
        latency_all += list(latencies)
        taps = sorted({e.tap for e in expected})
        print(f"path {path} checked {latencies.size} edges on {len(taps)} taps, {errors} wrong, "
              f"{clock_errors} wrong on {node}")

        # gate opening inside the tree output's low half, on the sub-path due
        for sub in SUBPATHS:
            due = [n for n in range(latencies.size) if expected[n].subpath == sub]
            if not due:
                continue
            tree = table[f"v({node_name(path, 'tree', sub)})"]
            try:
                after_fall, before_rise = fa.gate_margins(
                    measured[due], crossings(t, table[f"v({node_name(path, 'gate', sub)})"], half),
                    crossings(t, tree, half), crossings(t, tree, half, rising=False))
            except ValueError as error:
                print(f"path {path} S{sub}: no window: {error}")
                continue
            for n, fall, rise in zip(due, after_fall, before_rise):
                edge = expected[n]
                if plan.runt is not None and path == "a" and edge.index == plan.runt.index:
                    continue
                low = margins.setdefault(edge.tap, [np.inf, np.inf, ""])
                if fall / delta < low[0]:
                    low[0], low[2] = fall / delta, f"{path} S{sub}"
                low[1] = min(low[1], rise / delta)
    # every edge's latency after its tap, in taps, for comparing runs
    with open(plan.work / "latencies.txt", "w") as record:
        record.write("# path edge tap latency_taps\n")
        for path, row in zip(edge_paths, np.concatenate(edge_record)):
            record.write(f"{path} {int(row[0])} {int(row[1])} {row[2]:.5f}\n")
    if plan.start != "bench":
        total_errors += first_edges("first run", plan, predicted, path_edges, plan.run_ring,
                                    plan.loads, delta)
        total_errors += start_margins(table, plan, plan.run_time(), path_edges, delta, vdd)
    print(f"edges_checked = {checked}")
    print_dips(dip_runts, dip_lowest, vdd)
    bound_missed, unbound_missed = report_unchecked(missed, plan.bound)
    total_errors += bound_missed
    unbound_errors += unbound_missed
    print(f"edge_errors = {total_errors}")
    print(f"edge_errors_unbound = {unbound_errors} (paths {', '.join(sorted(set(plan.paths) - set(plan.bound))) or 'none'})")
    latency_all = np.array(latency_all)
    print(f"edge_latency_ps = {np.median(latency_all) * 1e12:.1f}")
    print(f"edge_latency_spread_ps = {np.ptp(latency_all) * 1e12:.1f}")

    # gate margins by target tap
    print("gate opening against the tree output, smallest over the paths, in taps:")
    print("  tap  after fall  before rise")
    for tap in sorted(margins):
        fall, rise, _ = margins[tap]
        print(f"  {tap:3d}  {fall:10.2f}  {rise:11.2f}")
    worst_fall = min(margins, key=lambda k: margins[k][0])
    worst_rise = min(margins, key=lambda k: margins[k][1])
    print(f"target_taps_measured = {len(margins)}")
    print(f"gate_after_fall_taps_min = {margins[worst_fall][0]:.2f} (tap {worst_fall}, "
          f"path {margins[worst_fall][2]})")
    print(f"gate_before_rise_taps_min = {margins[worst_rise][1]:.2f} (tap {worst_rise})")

    # window, hold release, loops and lap slack of every edge, by sub-path
    timing_failures = 0
    worst = {}
    steered = {}
    for path in plan.paths:
        edges = path_edges[path]
        for sub in SUBPATHS:
            due = [n for n in range(edges.size) if predicted[path][n].subpath == sub]
            expected = [e for e in predicted[path] if e.subpath == sub]
            try:
                figures, steered[(path, sub)] = timing_checks(table, plan, path, sub, edges[due], expected,
                                                              edges[0], delta, vdd)
            except ValueError as error:
                print(f"path {path} S{sub}: timing checks failed: {error}")
                timing_failures += 1
                continue
            for key, (value, where) in figures.items():
                print(f"{key}_{path}_s{sub} = {value:.3f} ({where})")
                if key not in worst or value < worst[key][0]:
                    worst[key] = (value, f"path {path} S{sub}, {where}")
                if path in plan.bound and value < TIMING_LIMITS[key]:
                    timing_failures += 1
                    print(f"path {path} S{sub}: {key} {value:.3f} is under {TIMING_LIMITS[key]}")
    for key, (value, where) in worst.items():
        print(f"{key} = {value:.3f} ({where})")
    bound_taps = {e.tap for path in plan.bound for e in predicted[path]}
    print(f"target_taps_bound = {len(bound_taps)}")
    print(f"timing_failures = {timing_failures} (paths {', '.join(plan.bound)})")

    # gate closing against the select change, on path B's sub-path that fired
    edges_b = path_edges["b"]
    close_delay, select_delay = [], []
    for sub in SUBPATHS:
        closes = crossings(t, table[f"v({node_name('b', 'gate', sub)})"], half, rising=False)
        selects = np.sort(np.concatenate([crossings(t, table[f"v({node_name('b', f't{i}', sub)})"], half, rising)
                                          for i in range(4, 9) for rising in (True, False)]))
        for n, e in enumerate(edges_b):
            if predicted["b"][n].subpath != sub:
                continue
            after = closes[closes > e]
            moved = selects[selects > e]
            if after.size and moved.size:
                close_delay.append(after[0] - e)
                select_delay.append(moved[0] - e)
    if close_delay:
        print(f"gate_close_ps_max = {max(close_delay) * 1e12:.0f}")
        print(f"select_change_ps_min = {min(select_delay) * 1e12:.0f}")
    else:
        print("path b: no gate closing and select change after an edge")

    # adder settling after each path clock, from the start pulse, against the next path clock
    for path in plan.paths:
        pclk = crossings(t, table[f"v({node_name(path, 'pclk')})"], half)
        pclk = pclk[(pclk > plan.run_time()) & (pclk < path_edges[path][-1])]
        sums = [np.concatenate([crossings(t, table[f"v({node_name(path, f'sum{i}')})"], half, rising)
                                for rising in (True, False)]) for i in range(12)]
        changes = np.sort(np.concatenate(sums))
        settle, room = [], []
        if pclk.size < 2:
            print(f"path {path}: too few path clocks to measure the adder")
            continue
        for begin, end in zip(pclk[:-1], pclk[1:]):
            inside = changes[(changes > begin) & (changes < end)]
            settle.append((inside[-1] if inside.size else begin) - begin)
            room.append(end - begin)
        worst_settle = int(np.argmax(settle))
        print(f"adder_settle_max_ps_{path} = {settle[worst_settle] * 1e12:.0f} "
              f"(clock {worst_settle} after the start pulse's, next clock {room[worst_settle] * 1e12:.0f} ps later, "
              f"shortest gap {min(room[1:] or room) * 1e12:.0f} ps)")

    # outputs
    window = (predicted["b"][1].time, predicted["b"][-1].time)
    clk_rise = crossings(t, table["v(clk_core)"], half)
    clk_fall = crossings(t, table["v(clk_core)"], half, rising=False)
    rise = clk_rise[(clk_rise > window[0]) & (clk_rise < window[1])]
    if rise.size < 3:
        print("too few clk_core edges to measure")
        return 1
    periods = np.diff(rise) / delta
    print(f"period_taps_mean = {np.mean(periods):.4f}")
    print(f"period_taps_min = {np.min(periods):.3f}")
    print(f"period_taps_max = {np.max(periods):.3f}")
    fall = clk_fall[clk_fall > rise[0]][: rise.size - 1]
    high = fall - rise[: fall.size]
    print(f"duty_percent = {100 * np.mean(high / np.diff(rise)[: high.size]):.2f}")

    # latency from the target tap to each output edge, and the duty of every output
    pairs = [("clk", "b", "a")] + ([("clkq", "qb", "qa")] if "qb" in plan.paths else [])
    for out, rise_path, fall_path in pairs:
        for node in (f"{out}_core", out):
            if node not in table:
                continue
            latency = {}
            for path, rising in ((rise_path, True), (fall_path, False)):
                edges = crossings(t, table[f"v({node})"], half, rising)
                targets = [e.time for e in predicted[path][1:]]
                latency[path] = np.median([edges[edges > target][0] - target for target in targets
                                           if np.any(edges > target)])
            skew = latency[fall_path] - latency[rise_path]
            print(f"output_latency_ps_{node} = {latency[rise_path] * 1e12:.1f} rising, "
                  f"{latency[fall_path] * 1e12:.1f} falling")
            print(f"duty_skew_ps_{node} = {skew * 1e12:.1f} ({skew / delta:.2f} taps)")
            node_rise = crossings(t, table[f"v({node})"], half)
            node_rise = node_rise[(node_rise > window[0]) & (node_rise < window[1])]
            node_fall = crossings(t, table[f"v({node})"], half, rising=False)
            node_fall = node_fall[node_fall > node_rise[0]][: node_rise.size - 1]
            node_high = node_fall - node_rise[: node_fall.size]
            print(f"duty_percent_{node} = {100 * np.mean(node_high / np.diff(node_rise)[: node_high.size]):.2f}")
        targets_rise = np.array([e.time for e in predicted[rise_path][1:]])
        targets_fall = np.array([e.time for e in predicted[fall_path]])
        targets_fall = np.array([targets_fall[targets_fall > r][0] for r in targets_rise[:-1]])
        designed = (targets_fall - targets_rise[:-1]) / np.diff(targets_rise)
        print(f"duty_percent_targets_{out} = {100 * np.mean(designed):.2f}")
    if "qb" in plan.paths:
        clkq_rise = crossings(t, table["v(clkq_core)"], half)
        qrise = clkq_rise[clkq_rise > rise[0]][: rise.size - 1]
        quad = (qrise - rise[: qrise.size]) / np.diff(rise)[: qrise.size] * 360
        print(f"quadrature_degrees = {np.mean(quad):.2f}")

    # supply power over whole periods
    select = (t >= rise[0]) & (t <= rise[-1])
    energy = np.trapezoid(table["ifa"][select], t[select]) * vdd
    print(f"fa_power_mw = {energy / (rise[-1] - rise[0]) * 1e3:.3f}")

    # latency of the two sub-paths of each path, and every period against the reference
    try:
        figures, failures = subpath_summary(steered, path_periods, reference, plan.bound)
    except ValueError as error:
        print(f"sub-path summary failed: {error}")
        return 1
    print_subpath_summary(figures, failures)

    return 1 if total_errors or timing_failures or failures else 0


def first_edges(label, plan, predicted, measured, run_ring, loads, delta):
    """Print the first two edges of every path against the bit-true reference.

    Each path's first edge must also lie on the target that the sequencer meant, within
    256 taps of run, and not one that the lap compare took a turn of the register early.
    Returns the count of misses.
    """
    errors = 0
    lead_b = plan.lead()
    for path in plan.paths:
        offset = ((loads[path][0] - loads["b"][0]) % (fa.SPAN * 16)) / 16
        meant = int(np.floor(run_ring + lead_b + offset))
        edges = predicted[path]
        times = measured[path]
        if times.size < 2:
            print(f"{label}: path {path} made {times.size} of its first two edges")
            errors += 1
            continue
        latency = times[:2] - np.array([e.time for e in edges[:2]])
        for n in range(2):
            print(f"{label}: path {path} edge {n} target {edges[n].position - run_ring} taps after "
                  f"run (tap {edges[n].tap}, S{edges[n].subpath}), latency {latency[n] / delta:.2f} taps")
        if abs(latency[1] - latency[0]) > delta / 2:
            print(f"{label}: path {path}'s first two edges differ by "
                  f"{(latency[1] - latency[0]) / delta:+.2f} taps in latency")
            errors += 1
        if edges[0].position != meant:
            print(f"{label}: path {path}'s first edge at position {edges[0].position}, meant {meant}")
            errors += 1
        print(f"first_target_taps_after_run_{path} = {lead_b + offset:.2f}")
    return errors


def start_margins(table, plan, run_time, measured, delta, vdd):
    """Print the start pulse's end and the adder's settling against each path's first clock.

    Both are counted from the start pulse that follows run_time to the path's first register
    clock after it. Returns the count of paths whose first clock came inside the pulse.
    """
    t = table["time"]
    half = vdd / 2
    errors = 0
    for path in plan.paths:
        pulse = table[f"v({pair_of(path)}.start)"]
        begins = crossings(t, pulse, half)
        ends = crossings(t, pulse, half, rising=False)
        begins, ends = begins[begins > run_time], ends[ends > run_time]
        pclk = crossings(t, table[f"v({node_name(path, 'pclk')})"], half)
        if not begins.size or not ends.size:
            print(f"path {path}: no start pulse after run")
            errors += 1
            continue
        first = pclk[(pclk > ends[0]) & (pclk <= measured[path][0] + 4e-9)]
        if not first.size:
            print(f"path {path}: no path clock after the start pulse")
            errors += 1
            continue
        sums = np.concatenate([crossings(t, table[f"v({node_name(path, f'sum{i}')})"], half, up)
                               for i in range(12) for up in (True, False)])
        sums = sums[(sums > begins[0]) & (sums < first[0])]
        settled = sums.max() if sums.size else begins[0]
        print(f"path {path}: start pulse {(begins[0] - run_time) / delta:.2f} to "
              f"{(ends[0] - run_time) / delta:.2f} taps after run, adder settled "
              f"{(settled - run_time) / delta:.2f}, first path clock {(first[0] - run_time) / delta:.2f}")
        print(f"start_pulse_to_clock_taps_{path} = {(first[0] - ends[0]) / delta:.2f}")
        print(f"adder_to_clock_taps_{path} = {(first[0] - settled) / delta:.2f}")
        if first[0] - ends[0] < 0 or first[0] - settled < 0:
            errors += 1
    return errors


def analyse_restart(table, stop, plan, vdd):
    """Check a start, a restart and the reset state of every run-reset flop between them."""
    t = table["time"]
    half = vdd / 2

    # measure the ring and predict both runs
    ring = measured_ring(table, stop, plan, vdd)
    if ring is None:
        return 1
    tap_times, delta = ring
    predicted = plan.predict(extended_ring(tap_times, delta, plan.periods))
    restarted, missed = split_checkable(plan.predict_restart(extended_ring(tap_times, delta, plan.periods)),
                                        plan.frame_position, tap_times.size, stop - RUN_TAIL)
    drop, again = plan.restart["drop"], plan.restart_time()
    guard = RESTART_GUARD * delta

    # check every run-reset flop just before run rises again
    errors = 0
    nodes = reset_nodes(plan.paths)
    for node in nodes:
        level = float(np.interp(again - 0.2e-9, t, table[f"v({node})"]))
        if level > 0.2 * vdd:
            print(f"{node} at {level:.2f} V before run rises again, not in its reset state")
            errors += 1
    print(f"reset_flops_checked = {len(nodes)}")
    print(f"reset_flops_wrong = {errors}")

    # edges of both runs, and none while run is low
    clock_edges = {"b": ("clk_core", True), "a": ("clk_core", False), "qb": ("clkq_core", True),
                   "qa": ("clkq_core", False)}
    firsts, seconds = {}, {}
    quiet = 0
    dip_runts, dip_lowest = 0, vdd
    for path in plan.paths:
        node, rising = clock_edges[path]
        measured = crossings(t, table[f"v({EDGE_NODE[path]})"], half)
        clock = crossings(t, table[f"v({node})"], half, rising)
        before = [e for e in predicted[path] if e.time < drop - guard]
        after = restarted[path]
        for label, expected, times, clocks, kept, begin in (
                ("first run", before, measured[measured < drop], clock[clock < drop], firsts, plan.run_time()),
                ("restart", after, measured[measured > again], clock[clock > again], seconds, again)):
            wrong, latencies, times = check_edges(f"{label} path {path}", times, expected, delta)
            fired = fired_subpaths(table, path, times[:latencies.size], delta, vdd)
            for edge, sub in zip(expected, fired):
                if sub != edge.subpath:
                    wrong += 1
                    print(f"{label} path {path} edge {edge.index} came from "
                          f"{'no sub-path' if sub < 0 else f'S{sub}'}, due from S{edge.subpath}")
            sub_edges = {sub: [] for sub in SUBPATHS}
            for time, sub in zip(times[:latencies.size], fired):
                if sub >= 0:
                    sub_edges[sub].append(time)
            clock_wrong, _, _ = check_edges(f"{label} {node} for path {path}", clocks, expected, delta)
            print(f"{label} path {path} checked {latencies.size} edges, {wrong} wrong, "
                  f"{clock_wrong} wrong on {node}")
            errors += wrong + clock_wrong
            kept[path] = times[:latencies.size]
            # each run's dips from its run rise to its last checked edge; the edges in flight
            # when run drops and the time while it is low are not judged here
            runts, lowest = edge_gate_dips(table, path, sub_edges, begin, delta, vdd,
                                           label.replace(" ", "_") + "_")
            errors += runts
            dip_runts, dip_lowest = dip_runts + runts, min(dip_lowest, lowest)
        low = measured[(measured > drop + guard + 20 * delta) & (measured < again)]
        if low.size:
            print(f"path {path}: {low.size} edges while run was low")
        quiet += low.size
    print(f"edges_while_run_low = {quiet}")
    print_dips(dip_runts, dip_lowest, vdd)
    errors += quiet + sum(report_unchecked(missed, plan.paths))
    errors += first_edges("first run", plan, predicted, firsts, plan.run_ring, plan.loads, delta)
    errors += first_edges("restart", plan, restarted, seconds, plan.restart["run_ring"],
                          plan.restart["loads"], delta)
    errors += start_margins(table, plan, plan.run_time(), firsts, delta, vdd)
    errors += start_margins(table, plan, again, seconds, delta, vdd)

    # gate opening inside the tree output's low half, both runs
    windows = []
    for path in plan.paths:
        for runs in ((predicted, firsts), (restarted, seconds)):
            expected, times = runs[0][path], runs[1][path]
            for sub in SUBPATHS:
                due = [n for n in range(times.size) if expected[n].subpath == sub]
                if not due:
                    continue
                tree = table[f"v({node_name(path, 'tree', sub)})"]
                gate = crossings(t, table[f"v({node_name(path, 'gate', sub)})"], half)
                try:
                    after_fall, before_rise = fa.gate_margins(
                        times[due], gate, crossings(t, tree, half), crossings(t, tree, half, rising=False))
                except ValueError as error:
                    print(f"path {path} S{sub}: no window: {error}")
                    errors += 1
                    continue
                windows += list(np.minimum(after_fall, before_rise) / delta)
    window = min(windows) if windows else float("nan")
    print(f"gate_window_taps_min = {window:.2f}")
    limit = TIMING_LIMITS["window_after_fall_taps_min"]
    if not windows or window < limit:
        print(f"gate window {window:.2f} taps is under {limit}")
        errors += 1
    print(f"edge_errors = {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
