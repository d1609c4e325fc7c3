#!/usr/bin/env python3
"""Flying-adder output duty bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa.waveform import crossings, read_table  # noqa: E402

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89, "slow_cold": 1.71}
PERIODS_NS = (2.63, 3.33, 4.44)
EDGES = 8
FIRST_EDGE = 2e-9
TREE_HIGH = 0.6e-9
TREE_SLOPE = 60e-12

# Cell pins outside the toggle and output section, by net: the rise path's register clock
# (clkb), the fall path's (fallclock), each path's "other" clock and each edge gate's enable.
OUTSIDE_LOADS = {
    "clkb": ["or3_4", "a21o_2", "a21o_2", "dfrtp_1", "dfrtp_1", "dfrtp_1", "inv_1"],
    "fallclock": ["or3_4", "a21o_2", "a21o_2", "dfrtp_1", "inv_1"],
    "clknb": ["dfrtp_1", "dfrtp_1"],
    "clkp": ["nand3_1"],
    "clkn": ["nand3_1"],
}
INPUT_PIN = {"or3_4": "A", "a21o_2": "A1", "dfrtp_1": "CLK", "inv_1": "A", "nand3_1": "C"}

# stages from the path's tree output to the pad, each with the edge it takes for a rising and
# for a falling output
STAGES = [("tree", True, True), ("edgen", False, False), ("edge", True, True), ("tick", True, True),
          ("clkp", True, False), ("clkb", True, False), ("clk_core", True, False), ("clk", True, False)]


def section(text):
    """Return the toggle and output lines of the pair subcircuit."""
    body = text.split(".subckt letfa_fa_pair", 1)[1]
    start = body.index("\n* toggle")
    return body[start:body.index("\n.ends", start)].strip("\n")


def pins(cell, net, name):
    """Return one instance of a kit cell with its input on net and the other inputs quiet."""
    quiet = {"or3_4": "A B C", "a21o_2": "A1 A2 B1", "dfrtp_1": "CLK D RESET_B", "inv_1": "A",
             "nand3_1": "A B C"}[cell].split()
    values = {p: "vss" for p in quiet}
    if cell == "dfrtp_1":
        values["RESET_B"] = "vdd"
    values[INPUT_PIN[cell]] = net
    outputs = {"or3_4": ["X"], "a21o_2": ["X"], "dfrtp_1": ["Q"], "inv_1": ["Y"], "nand3_1": ["Y"]}
    nets = [values[p] for p in quiet] + ["vss", "vss", "vdd", "vdd"] + [f"{name}_{o.lower()}" for o in outputs[cell]]
    return f"x{name} {' '.join(nets)} sky130_fd_sc_hd__{cell}"


def deck(work, corner, period, netlist_text):
    """Write a deck with the section driven by two edge gates and the pad driver."""
    vdd = VDD[corner]
    half = period / 2
    lines = [f"* output duty, {corner}, period {period * 1e9:.2f} ns",
             f".include {ROOT / 'build' / f'header_{corner}.spice'}",
             f".include {Path(os.environ['PDK_ROOT']) / KIT}",
             f".include {ROOT / 'build' / 'xschem' / 'letfa_driver.spice'}",
             f".include {ROOT / 'spice' / 'letfa_merge.spice'}", "",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* run released before the first edge",
             f"vrun runs 0 PWL(0 0 {FIRST_EDGE / 2:.4e} 0 {FIRST_EDGE / 2 + 50e-12:.4e} {vdd})", ""]

    # tree outputs, rising at each path's target
    for path, offset in (("rise", 0.0), ("fall", half)):
        points = [(0.0, 0.0)]
        for n in range(EDGES):
            begin = FIRST_EDGE + offset + n * period
            points += [(begin, 0.0), (begin + TREE_SLOPE, vdd), (begin + TREE_HIGH, vdd),
                       (begin + TREE_HIGH + TREE_SLOPE, 0.0)]
        lines.append(f"vtree_{path} treesource_{path} 0 PWL(" +
                     " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")")
        lines.append(f"xtreeinv_{path} treesource_{path} vss vss vdd vdd treen_{path} sky130_fd_sc_hd__inv_1")
        lines.append(f"xtreerestore_{path} treen_{path} vss vss vdd vdd tree_{path} sky130_fd_sc_hd__inv_2")
    lines.append("")

    # edge gates and merge of each path, the second sub-path idle
    for path, enable in (("rise", "clkn"), ("fall", "clkp")):
        lines += [f"xedge0_{path} vdd tree_{path} {enable} vss vss vdd vdd edgen_{path} sky130_fd_sc_hd__nand3_1",
                  f"xedge1_{path} vdd vss {enable} vss vss vdd vdd edgenidle_{path} sky130_fd_sc_hd__nand3_1",
                  f"xmerge_{path} edgen_{path} edgenidle_{path} edge_{path} vdd vss letfa_edge_merge"]
    lines.append("")

    # toggle and output section as generated
    lines += ["* toggle and output section of letfa_fa_pair", section(netlist_text), ""]

    # loads outside the section
    lines.append("* loads of the paths and the phase flops")
    for net, cells in OUTSIDE_LOADS.items():
        for n, cell in enumerate(cells):
            lines.append(pins(cell, net, f"load_{net}_{n}"))
    lines += ["", "* pad driver and its load", "xdriver clk_out clk vdd vss letfa_driver",
              "cclk clk 0 0.5p", "cclkcore clk_out 0 10f", ""]

    nodes = ["tree_rise", "tree_fall", "edgen_rise", "edgen_fall", "edge_rise", "edge_fall", "tick",
             "clkp", "clkn", "clkb", "clknb", "fallclock", "clk_out", "clk"]
    vectors = " ".join(f"v({n})" for n in nodes)
    stop = FIRST_EDGE + EDGES * period + 1e-9
    name = f"duty_{corner}_{period * 1e12:.0f}"
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"save {vectors}", f"tran 1p {stop:.4e} 0 5p",
              f"wrdata {work / (name + '.txt')} {vectors}", ".endc", ".end", ""]
    path = work / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path, work / f"{name}.txt"


def stage_delays(table, vdd):
    """Return the median time of each stage for rising and falling outputs, from the tree."""
    t = table["time"]
    level = vdd / 2
    result = {}
    for output_rising, path in ((True, "rise"), (False, "fall")):
        names = {"tree": f"tree_{path}", "edgen": f"edgen_{path}", "edge": f"edge_{path}",
                 "clk_core": "clk_out"}
        starts = crossings(t, table[f"v(tree_{path})"], level)[1:-1]
        times = []
        for stage, up, down in STAGES:
            edges = crossings(t, table[f"v({names.get(stage, stage)})"], level, up if output_rising else down)
            following = [edges[edges >= s][0] for s in starts]
            times.append(np.median(np.array(following) - starts))
        result[output_rising] = np.array(times)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "letfa_fa.spice"))
    parser.add_argument("--periods", default=",".join(f"{p:g}" for p in PERIODS_NS), help="periods in ns")
    args = parser.parse_args()
    work = Path(os.environ.get("LETFA_WORK", ROOT / "build" / "duty")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    text = Path(args.netlist).read_text()
    status = 0

    # run every corner and period
    for corner in args.corners.split(","):
        for period_ns in [float(p) for p in args.periods.split(",")]:
            period = period_ns * 1e-9
            path, table_path = deck(work, corner, period, text)
            print(f"{corner}, period {period_ns:.2f} ns: running ngspice on {path}", flush=True)
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
            if result.returncode != 0 or not table_path.exists():
                print(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
                status = 1
                continue

            # print the stage latencies and the duties
            table = read_table(table_path)
            delays = stage_delays(table, VDD[corner])
            print("  stage       rising out  falling out  fall - rise (ps, from the tree output)")
            for n, (stage, _, _) in enumerate(STAGES):
                rise, fall = delays[True][n] * 1e12, delays[False][n] * 1e12
                print(f"  {stage:10s} {rise:10.1f} {fall:12.1f} {fall - rise:12.1f}")
            t = table["time"]
            for node in ("clk_out", "clk"):
                up = crossings(t, table[f"v({node})"], VDD[corner] / 2)[1:]
                down = crossings(t, table[f"v({node})"], VDD[corner] / 2, rising=False)
                down = np.array([down[down > u][0] for u in up[:-1]])
                duty = 100 * np.mean((down - up[:-1]) / np.diff(up))
                label = "clk_core" if node == "clk_out" else "clk"
                print(f"duty_percent_{label}_{corner}_{period_ns:.2f}ns = {duty:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
