#!/usr/bin/env python3
"""Shared cards against the kit's"""

import argparse
import concurrent.futures
import datetime
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from letfa import cards, waveform  # noqa: E402
from make_flying_adder import KIT_PINS  # noqa: E402

STANDARD_CELLS = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
CORNERS = ("tt", "slow", "fast")
FILES = ("kit", "shared")

# pass limits
CROSSING_PS = 0.05
NODE_MV = 2.0
SPREAD_RATIO = 0.20

# The gated trees will use nand3_1, which the flying adder does not use yet.
CELLS = dict(KIT_PINS, nand3_1=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])
SUPPLY_PINS = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
OUTPUT_PINS = ("X", "Y", "Q", "Q_N")

# Flop pins are tied to signals whose edges sit 500 ps from the clock's rising edges, so that
# no flop decides near its setup or hold time and a few femtoseconds cannot flip a state.
FLOP_PINS = {"CLK": "clk", "D": "in2", "RESET_B": "in3"}

# stimulus times, ns
START = 0.3
EDGE = 0.06
STOP = 8.3
CHAIN_STAGES = 64
CHAIN_STOP = 6.0


def pulse(half, delay, invert=False):
    """A square wave whose edges fall every half ns from delay on."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    return f"pulse({low} {high} {delay}n {EDGE}n {EDGE}n {half - EDGE}n {2 * half}n)"


def cell_deck():
    """Every leaf cell of the project and every kit cell of the flying adder, driven at once."""
    lines = ["* LETFA cells on the kit's cards and on the shared cards", "",
             ".include corner.spice", ".include cells.spice", "", "vvdd vdd 0 {vdd}"]

    # drive the counter inputs and the flop clock
    for bit in range(4):
        half = 0.5 * 2**bit
        lines.append(f"vin{bit} in{bit} 0 {pulse(half, START)}")
        lines.append(f"vin{bit}b in{bit}b 0 {pulse(half, START, invert=True)}")
    lines.append(f"vclk clk 0 pulse(0 {{vdd}} {START + 0.5}n {EDGE}n {EDGE}n {1 - EDGE}n 2n)")
    saved = []

    # place the kit cells
    lines += ["", "* kit cells"]
    for cell, pins in sorted(CELLS.items()):
        inputs = iter(f"in{bit}" for bit in range(4))
        nets = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in OUTPUT_PINS:
                nets.append(f"{cell}_{pin.lower()}")
                saved.append(nets[-1])
                lines.append(f"c{nets[-1]} {nets[-1]} 0 5f")
            elif pin in FLOP_PINS and "CLK" in pins:
                nets.append(FLOP_PINS[pin])
            else:
                nets.append(next(inputs))
        lines.append(f"x{cell} {' '.join(nets)} sky130_fd_sc_hd__{cell}")

    # place the leaf cells
    lines += ["", "* leaf cells",
              "xdelay in0 delay_a in0b delay_b 0 vdd 0 letfa_delay",
              "xdriver in0 driver_out vdd 0 letfa_driver",
              "xrefbuf in0 refbuf_out vdd 0 letfa_refbuf",
              "xsaff in2 in2 in2b in2b clk saff_q saff_qb vdd 0 letfa_saff",
              "xtapbuf in0 tapbuf_out vdd 0 letfa_tapbuf",
              "xtgmux2 in0 in1 in2 in2b tgmux2_out vdd 0 letfa_tgmux2",
              "cdriver driver_out 0 100f"]
    leaves = ["delay_a", "delay_b", "driver_out", "refbuf_out", "saff_q", "saff_qb", "tapbuf_out",
              "tgmux2_out"]
    lines += [f"c{node} {node} 0 5f" for node in leaves if node != "driver_out"]
    saved += leaves
    return control(lines, saved, STOP), saved


def chain_deck():
    """Two inverter chains, one of tap buffers and one of the kit's inv_1, under one input pulse."""
    lines = ["* LETFA inverter chains for the mismatch spread", "",
             ".include corner.spice", ".include cells.spice", "", "vvdd vdd 0 {vdd}",
             f"vin chain_t0 0 pulse(0 {{vdd}} 0.2n {EDGE}n {EDGE}n 3n 20n)",
             "vini chain_i0 0 pulse(0 {vdd} 0.2n 60p 60p 3n 20n)"]
    saved = ["chain_t0", "chain_i0"]
    for stage in range(1, CHAIN_STAGES + 2):
        lines.append(f"xt{stage} chain_t{stage - 1} chain_t{stage} vdd 0 letfa_tapbuf")
        lines.append(f"xi{stage} chain_i{stage - 1} 0 0 vdd vdd chain_i{stage} sky130_fd_sc_hd__inv_1")
        if stage <= CHAIN_STAGES:
            saved += [f"chain_t{stage}", f"chain_i{stage}"]
    return control(lines, saved, CHAIN_STOP), saved


def control(lines, saved, stop):
    """Close a deck with its run and table."""
    names = " ".join(f"v({node})" for node in saved)
    lines += ["", ".options method=trap", ".control", "set num_threads=1", f"save {names}",
              f"tran 1p {stop}n 0 5p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata table.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def headers(corner):
    """The corner's header on the kit's cards and on the shared cards, checked against the swap."""
    kit = ROOT / "build" / f"header_{corner}_kit.spice"
    shared = ROOT / "build" / f"header_{corner}.spice"
    for path in (kit, shared):
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make header")
    kit_text, shared_text = kit.read_text(), shared.read_text()
    if cards.swap(kit_text) != shared_text:
        raise SystemExit(f"{shared} is not {kit} with the shared cards swapped in")
    if not cards.KIT_INCLUDE.search(kit_text):
        raise SystemExit(f"{kit} does not include the kit's models_fet.spice")
    return {"kit": kit_text, "shared": shared_text}


def supply(header):
    values = re.findall(r"^\.param\s+vdd\s*=\s*([\d.]+)\s*$", header, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"the header sets vdd {len(values)} times")
    return float(values[0])


def with_mismatch(header, seed):
    """The header with mismatch on and the given seed."""
    for pattern, line in ((r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option seed=\d+$", f".option seed={seed}")):
        header, count = re.subn(pattern, line, header, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"the header has {count} lines matching {pattern}")
    return header


class Run:
    """One ngspice run in its own folder."""

    def __init__(self, folder, deck, header, cells):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        kit_cells = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
        if not kit_cells.is_file():
            raise SystemExit(f"missing {kit_cells}")
        (self.folder / "header.spice").write_text(header)
        (self.folder / "corner.spice").write_text(f".include header.spice\n.include {kit_cells}\n")
        (self.folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cells))
        (self.folder / "deck.sp").write_text(deck)

        # load the kit's models fast; without these two settings parsing takes minutes
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        self.cpu = self.memory = None
        self.error = None

    def __call__(self):
        table, usage = self.folder / "table.txt", self.folder / "usage.txt"
        table.unlink(missing_ok=True)
        usage.unlink(missing_ok=True)

        # Measure through GNU time, since a child forked from Python keeps Python's own peak
        # memory in its maximum resident size.
        timer = shutil.which("time")
        if timer is None:
            self.error = "GNU time is missing, so the run's CPU and memory cannot be measured"
            return self
        command = [timer, "-f", "%U %S %M", "-o", str(usage), "ngspice", "-b", "deck.sp"]
        with open(self.folder / "ngspice.log", "w") as log:
            status = subprocess.run(command, cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0 or not table.is_file():
            self.error = f"ngspice ended with status {status}, see {self.folder}/ngspice.log"
            return self
        try:
            user, system, peak = usage.read_text().split("\n")[-2].split()
            self.cpu = float(user) + float(system)
            self.memory = int(peak) / 1024
        except (OSError, ValueError, IndexError):
            self.error = f"cannot read the CPU time and peak memory in {usage}"
            return self
        try:
            self.table = waveform.read_table(table)
        except ValueError as error:
            self.error = str(error)
        return self


def run_all(runs, jobs):
    """Run the decks, a few at once, and print each one's CPU and peak memory."""
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for run in pool.map(lambda item: item(), runs):
            name = run.folder.name
            if run.error:
                print(f"  {name}: FAILED, {run.error}", flush=True)
                failed.append(name)
            elif not (run.cpu and run.cpu > 0 and run.memory and run.memory > 0):
                print(f"  {name}: FAILED, no CPU time or peak memory measured", flush=True)
                failed.append(name)
            else:
                print(f"  {name}: {run.cpu:.1f} s of CPU, peak memory {run.memory:.0f} MB", flush=True)
    return failed


def compare_nominal(kit, shared, saved, vdd):
    """Largest node and crossing differences of two nominal runs, and any mismatch in form."""
    problems = []
    time_kit, time_shared = kit.table["time"], shared.table["time"]
    same_steps = time_kit.shape == time_shared.shape and np.allclose(time_kit, time_shared,
                                                                     rtol=0, atol=1e-18)
    node_mv = crossing_ps = 0.0
    count = 0
    for node in saved:
        values_kit, values_shared = kit.table[node], shared.table[node]
        if same_steps:
            difference = values_shared - values_kit
        else:
            difference = np.interp(time_kit, time_shared, values_shared) - values_kit
        node_mv = max(node_mv, float(np.max(np.abs(difference))) * 1e3)
        for rising in (True, False):
            edges_kit = waveform.crossings(time_kit, values_kit, vdd / 2, rising)
            edges_shared = waveform.crossings(time_shared, values_shared, vdd / 2, rising)
            if len(edges_kit) != len(edges_shared):
                problems.append(f"{node} crosses {len(edges_kit)} times on the kit's cards and "
                                f"{len(edges_shared)} on the shared")
                continue
            if len(edges_kit) == 0:
                problems.append(f"{node} never {'rises' if rising else 'falls'} through {vdd / 2:.3f} V")
            count += len(edges_kit)
            if len(edges_kit):
                crossing_ps = max(crossing_ps, float(np.max(np.abs(edges_shared - edges_kit))) * 1e12)
    return same_steps, node_mv, crossing_ps, count, problems


def stage_delays(run, prefix, vdd):
    """Per-stage delays of one chain: output rising and output falling, in ps."""
    table = run.table
    rising, falling = [], []
    for stage in range(1, CHAIN_STAGES + 1):
        before, after = table[f"{prefix}{stage - 1}"], table[f"{prefix}{stage}"]
        delays = {}
        for out_rising in (True, False):
            edge_in = waveform.crossings(table["time"], before, vdd / 2, not out_rising)
            edge_out = waveform.crossings(table["time"], after, vdd / 2, out_rising)
            if len(edge_in) != 1 or len(edge_out) != 1:
                raise ValueError(f"{run.folder.name}: stage {stage} of {prefix} has "
                                 f"{len(edge_in)} input and {len(edge_out)} output edges")
            delays[out_rising] = (edge_out[0] - edge_in[0]) * 1e12
        rising.append(delays[True])
        falling.append(delays[False])
    return np.array(rising), np.array(falling)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "cards_test"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LETFA_CARDS_JOBS", 3)))
    parser.add_argument("--record", help="also write the output to this run record")
    args = parser.parse_args()
    if args.record:
        sys.stdout = Tee(args.record)
        command = [os.path.relpath(sys.executable, ROOT)] + sys.argv
        print(f"command: {' '.join(shlex.quote(word) for word in command)}")
        print(f"date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC")
        print(f"corners: {args.corners} (mismatch at tt)")
        print("source: schematic (build/xschem leaf cells, the kit's sky130_fd_sc_hd cells)")
        print()
    if not 1 <= args.jobs <= 3:
        parser.error("at most three ngspice runs at once")
    if args.seeds < 8:
        parser.error("the spread needs at least eight seeds")
    if cards.kit_cards():
        parser.error(f"unset {cards.KIT_SWITCH}: this bench sets each run's cards itself")
    corners = args.corners.split(",")
    if "tt" not in corners or any(corner not in CORNERS for corner in corners):
        parser.error(f"corners must include tt and come from {CORNERS}")

    cells = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
    if not cells:
        raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")

    # check that the deck drives every leaf cell
    placed = set(re.findall(r"^x\S+ .* (letfa_\w+)$", cell_deck()[0], re.MULTILINE))
    missing = sorted({path.stem for path in cells} - placed)
    if missing:
        raise SystemExit(f"the cells deck does not place {missing}: add them to cell_deck()")
    workdir = Path(args.workdir).resolve()
    failures = []
    started = time.monotonic()

    # write every run
    cell_text, cell_nodes = cell_deck()
    chain_text, _ = chain_deck()
    nominal, mismatch = {}, {}
    for corner in corners:
        header = headers(corner)
        for name in FILES:
            nominal[corner, name] = Run(workdir / f"cells_{corner}_{name}", cell_text, header[name], cells)
    tt = headers("tt")
    seeds = list(range(1, args.seeds + 1))
    for name in FILES:
        mismatch[0, name] = Run(workdir / f"chain_tt_{name}_nominal", chain_text, tt[name], cells)
        for seed in seeds:
            mismatch[seed, name] = Run(workdir / f"chain_tt_{name}_seed{seed}", chain_text,
                                       with_mismatch(tt[name], seed), cells)

    # compare the nominal decks edge by edge
    print(f"cells deck: {len(CELLS)} kit cells and {len(cells)} leaf cells, {len(cell_nodes)} nodes "
          f"saved, at {', '.join(corners)} on both files, up to {args.jobs} at once", flush=True)
    failures += run_all(list(nominal.values()), args.jobs)
    for corner in corners:
        kit, shared = nominal[corner, "kit"], nominal[corner, "shared"]
        if kit.error or shared.error:
            continue
        vdd = supply(kit.folder.joinpath("header.spice").read_text())
        same, node_mv, crossing_ps, count, problems = compare_nominal(kit, shared, cell_nodes, vdd)
        ok = not problems and node_mv <= NODE_MV and crossing_ps <= CROSSING_PS and count > 0
        print(f"{corner}: {count} crossings, largest difference {crossing_ps:.4f} ps "
              f"(limit {CROSSING_PS}), nodes within {node_mv:.4f} mV (limit {NODE_MV}), "
              f"time points {'the same' if same else 'differ'}: {'pass' if ok else 'FAIL'}", flush=True)
        for problem in problems:
            print(f"  {problem}")
        if not ok:
            failures.append(f"nominal {corner}")
        print(f"{corner}: CPU {kit.cpu:.1f} s against {shared.cpu:.1f} s, peak memory "
              f"{kit.memory:.0f} MB against {shared.memory:.0f} MB (kit, shared)", flush=True)

    # compare the mismatch decks by their spread
    print(f"chain deck: {CHAIN_STAGES} stages of letfa_tapbuf and of inv_1, nominal and "
          f"{len(seeds)} seeds with mismatch at tt on both files", flush=True)
    failures += run_all(list(mismatch.values()), args.jobs)
    vdd = supply(tt["kit"])
    if not any(run.error for run in mismatch.values()):
        try:
            for prefix, chain in (("chain_t", "letfa_tapbuf"), ("chain_i", "inv_1")):
                spread = {}
                for name in FILES:
                    base = stage_delays(mismatch[0, name], prefix, vdd)
                    changes = [[], []]
                    for seed in seeds:
                        drawn = stage_delays(mismatch[seed, name], prefix, vdd)
                        for edge in (0, 1):
                            changes[edge].append(drawn[edge] - base[edge])
                    spread[name] = [float(np.std(np.concatenate(edge))) for edge in changes]
                    if not np.any(np.abs(changes[0][0] - changes[0][1]) > 1e-3):
                        print(f"{chain} on the {name} cards: seeds 1 and 2 draw alike")
                        failures.append(f"seeds alike {chain} {name}")
                    print(f"{chain}, {name} cards: nominal stage delay {np.mean(base[0]):.2f} ps "
                          f"rising and {np.mean(base[1]):.2f} ps falling", flush=True)
                for edge, label in ((0, "rising"), (1, "falling")):
                    kit, shared = spread["kit"][edge], spread["shared"][edge]
                    ratio = shared / kit if kit > 0 else float("inf")
                    ok = kit > 0 and abs(ratio - 1) <= SPREAD_RATIO
                    print(f"{chain} {label}: spread of the stage delay change {kit:.3f} ps (kit) "
                          f"against {shared:.3f} ps (shared), ratio {ratio:.3f} "
                          f"(limit 1 +/- {SPREAD_RATIO}): {'pass' if ok else 'FAIL'}", flush=True)
                    if not ok:
                        failures.append(f"spread {chain} {label}")
        except ValueError as error:
            print(f"chain deck: {error}")
            failures.append("chain edges")

    # add up and decide
    runs = list(nominal.values()) + list(mismatch.values())
    cpu = sum(run.cpu or 0 for run in runs)
    print(f"{len(runs)} runs, {cpu:.0f} s of CPU in all, {time.monotonic() - started:.0f} s elapsed")
    if failures:
        print(f"cards equivalence: FAIL ({', '.join(failures)})")
        return 1
    print("cards equivalence: PASS")
    return 0


class Tee:
    """Standard output copied to a record file."""

    def __init__(self, path):
        self.file = open(path, "w")
        self.stream = sys.stdout

    def write(self, text):
        self.stream.write(text)
        self.file.write(text)

    def flush(self):
        self.stream.flush()
        self.file.flush()


if __name__ == "__main__":
    sys.exit(main())
