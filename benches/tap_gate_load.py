#!/usr/bin/env python3
"""Tap shift from its selected first-level gates"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from letfa.measure import charge_before_edges, tap_offsets  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402
from tdc_bench import BenchError, run_ngspice, supply_voltage  # noqa: E402

TAP = 16
TREES = 8
STOP_NS = 12.0
SETTLE_NS = 7.0
KIT = "sky130_fd_sc_hd__nand3_1"
GATE = "letfa_tapnand3"

# charge window before the tap's mid-supply crossing, about its rise time at the corner
LEAD_PS = {"fast": 200.0, "tt": 250.0, "slow": 300.0}

# case: (gate cell, tap pin, row and column high, output held at the supply)
CASES = {
    "kit_idle": (KIT, "C", (0, 0), False),
    "kit_row": (KIT, "C", (1, 0), False),
    "kit_selected": (KIT, "C", (1, 1), False),
    "kit_held": (KIT, "C", (1, 1), True),
    "kit_a_idle": (KIT, "A", (0, 0), False),
    "kit_a_selected": (KIT, "A", (1, 1), False),
    "gate_idle": (GATE, "C", (0, 0), False),
    "gate_selected": (GATE, "C", (1, 1), False),
}
BASELINE = {"kit": "kit_idle", "kit_a": "kit_a_idle", "gate": "gate_idle"}


def deck(case, corner):
    cell, pin, (row, column), held = CASES[case]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["LETFA tap 16 with its eight first-level gates in one state",
             ".include %s/build/header_%s.spice" % (ROOT, corner)]
    for leaf in ("letfa_delay", "letfa_tapbuf", "letfa_saff", "letfa_tgmux2"):
        lines.append(".include %s/build/xschem/%s.spice" % (ROOT, leaf))
    lines += [".include %s/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" % pdk]
    for block in ("letfa_ring", "letfa_taps", "letfa_tdc", "letfa_tree32"):
        lines.append(".include %s/spice/%s.spice" % (ROOT, block))
    nodes = " ".join("node%d" % k for k in range(32))
    taps = " ".join("tap%d" % k for k in range(32))
    lines += ["", "* supplies", "Vring vdd_ring 0 {vdd}", "Vtdc vdd_tdc 0 {vdd}", "Vgate vdd_gate 0 {vdd}",
              "Vload vdd_load 0 {vdd}", "",
              "* power-down released at 1 ns",
              "Vpd src_pd 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)", "Rpd src_pd pd 50", "",
              "* ring, tap buffers and lap buffers",
              "xring %s pd vdd_ring 0 letfa_ring" % nodes,
              "xtaps %s %s %s vdd_ring 0 letfa_taps" % (nodes, taps, " ".join("lt%d" % j for j in range(8)))]
    lines += ["xlapload%d lt%d lapload%d vdd_load 0 letfa_tapbuf" % (j, j, j) for j in range(8)]
    outputs = " ".join("code%d" % k for k in range(32)) + " " + " ".join(
        "%s%d" % (name, b) for name in ("cnta", "cntb", "lapa", "lapb") for b in range(6))
    lines += ["", "* TDC held in reset", "Vref src_ref 0 0", "Rref src_ref ref_int 50",
              "xtdc %s lt0 lt4 ref_int %s vdd_tdc 0 letfa_tdc" % (taps, outputs), ""]

    # gates
    lines += ["* select lines of tap 16's gates, set after the ring has started",
              "Vrow row 0 PWL(0 0 5n 0 5.1n %s)" % ("{vdd}" if row else "0"),
              "Vcolumn column 0 PWL(0 0 5n 0 5.1n %s)" % ("{vdd}" if column else "0"),
              "* tap 16 reaches its gates through a current probe",
              "Vsense tap%d gatepin 0" % TAP]
    for k in range(32):
        for tree in range(TREES):
            name = "%d_%d" % (k, tree)
            tap, a, b = ("gatepin", "row", "column") if k == TAP else ("tap%d" % k, "0", "0")
            pins = {"A": a, "B": b, "C": tap}
            if pin == "A":
                pins = {"A": tap, "B": b, "C": a}
            lines.append("xgate%s %s %s %s 0 0 vdd_gate vdd_gate y%s %s" % (
                name, pins["A"], pins["B"], pins["C"], name, cell))
            if k != TAP:
                continue
            if held:
                lines.append("Vhold%s y%s vdd_gate 0" % (name, name))
                continue
            lines += ["xpass%s y%s 0 0 vdd_gate first%s vdd_gate 0 letfa_tgmux2" % (name, name, name),
                      "xnext%s first%s 0 0 vdd_gate second%s vdd_gate 0 letfa_tgmux2" % (name, name, name),
                      "xrestore%s second%s 0 0 vdd_gate vdd_gate restored%s sky130_fd_sc_hd__inv_1" % (
                          name, name, name)]
    save = " ".join("v(tap%d)" % k for k in range(32)) + " i(vsense)"
    lines += [".options method=trap klu bypass=1", ".control", "set num_threads=1",
              "tran 2p %gn 0 5p" % STOP_NS, "set wr_singlescale", "set wr_vecnames", "linearize",
              "wrdata %s.txt %s" % (case, save), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(case, corner, work, vdd):
    table = read_table(work / ("%s.txt" % case), ["tap%d" % k for k in range(32)] + ["i(vsense)"])
    time = table["time"]
    window = lambda edges: edges[(edges >= SETTLE_NS * 1e-9) & (edges <= STOP_NS * 1e-9)]
    rises = [window(crossings(time, table["tap%d" % k], vdd / 2, rising=True)) for k in range(32)]
    falls = [window(crossings(time, table["tap%d" % k], vdd / 2, rising=False)) for k in range(32)]
    delta, rise_offsets, fall_offsets = tap_offsets(rises, falls)
    charge = charge_before_edges(time, table["i(vsense)"], rises[TAP][1:], LEAD_PS[corner] * 1e-12)
    return delta, rise_offsets[TAP], fall_offsets[TAP], charge / TREES


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--work", default=None)
    parser.add_argument("--cases", default=",".join(CASES))
    args = parser.parse_args()

    header = ROOT / "build" / ("header_%s.spice" % args.corner)
    if not header.is_file():
        raise BenchError("missing %s (run make header)" % header)
    if args.corner not in LEAD_PS:
        raise BenchError("no charge window for corner %s" % args.corner)
    vdd = supply_voltage(header)
    cases = args.cases.split(",")
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise BenchError("unknown cases %s" % ", ".join(unknown))
    work = Path(args.work or ROOT / "build" / "tap_gate_load" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # run each case
    results = {}
    for case in cases:
        path = work / ("%s.sp" % case)
        path.write_text(deck(case, args.corner))
        run_ngspice(path)
        results[case] = measure(case, args.corner, work, vdd)

    # shift against the idle gates of the same cell and pin
    print("case            delta ps  tap 16 rise  fall (tap)  shift rise  fall (tap)  charge before mid-supply fC/gate")
    for case, (delta, rise, fall, charge) in results.items():
        base = results.get(BASELINE[case.rsplit("_", 1)[0]])
        shift = ("%+10.4f  %+10.4f" % (rise - base[1], fall - base[2])) if base else "%10s  %10s" % ("-", "-")
        print("%-15s %8.3f  %+11.4f  %+10.4f  %s  %8.3f" % (case, delta * 1e12, rise, fall, shift, charge * 1e15))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print("tap gate bench failed: %s" % error, file=sys.stderr)
        sys.exit(2)
