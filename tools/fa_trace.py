#!/usr/bin/env python3
"""Flying-adder register trace"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from letfa import flying_adder as fa  # noqa: E402
from letfa.waveform import crossings, read_table  # noqa: E402

# Run the bench with these nets in LETFA_SAVE to trace a run.
REGISTERS = ("w", "t")


def save_list():
    nets = [f"{dco.PATH[path]}.{register}{i}" for path in fa.PATHS for register in REGISTERS
            for i in range(fa.WORD_BITS)]
    return nets + [f"{dco.BUS[path]}{i}" for path in fa.PATHS for i in range(fa.WORD_BITS)]


def word(table, nets, time, vdd):
    """Return the code on a list of nets, least significant first, or None if one is mid-rail."""
    t = table["time"]
    value = 0
    for bit, net in enumerate(nets):
        level = np.interp(time, t, table[f"v({net})"])
        if 0.2 * vdd < level < 0.8 * vdd:
            return None
        value |= int(level > vdd / 2) << bit
    return value


def show(code, width=12):
    return "  mid " if code is None else f"{code / 16:8.4f}" if width == 12 else f"{code:3d}"


def targets(plan, path, count):
    """Return the reference's targets T0, T1, ... of one path as codes."""
    first, step = plan.loads[path]
    codes = [first, (first + step) & fa.MASK]
    for n in range(count):
        codes.append((codes[-1] + plan.increments[path][n]) & fa.MASK)
    return codes


def trace(table, plan, path, vdd, settle):
    """Print each path clock's word and target and each sub-path clock's copy and select."""
    t = table["time"]
    half = vdd / 2
    expected = targets(plan, path, plan.periods + 1)
    label = f"path {path}"

    # path clocks: the start pulse, then one a path edge
    clocks = crossings(t, table[f"v({dco.node_name(path, 'pclk')})"], half)
    clocks = clocks[clocks > plan.run_time()]
    bus = [f"{dco.BUS[path]}{i}" for i in range(fa.WORD_BITS)]
    print(f"{label}: clock, bus at clock, w after, expected w, sum at clock, t after, expected t")
    wrong = 0
    for n, clock in enumerate(clocks[: plan.periods + 1]):
        after = clock + settle
        on_bus = word(table, bus, clock, vdd)
        held = word(table, [dco.node_name(path, f"w{i}") for i in range(12)], after, vdd)
        total = word(table, [dco.node_name(path, f"sum{i}") for i in range(12)], clock, vdd)
        target = word(table, [dco.node_name(path, f"t{i}") for i in range(12)], after, vdd)
        due_word, due_target = plan.increments[path][n], expected[n + 1]
        flag = "" if (held, target) == (due_word, due_target) else "  <- differs"
        wrong += bool(flag)
        print(f"  clock {n} at {clock * 1e9:7.3f} ns {show(on_bus)} {show(held)} {show(due_word)} "
              f"{show(total)} {show(target)} {show(due_target)}{flag}")

    # sub-path clocks, with the tap that the registered selects pick
    for sub in dco.SUBPATHS:
        clocks = crossings(t, table[f"v({dco.node_name(path, f'sclk{sub}')})"], half)
        clocks = clocks[clocks > plan.run_time()]
        loads = range(2 - sub, 2 * len(clocks) + 2, 2)
        print(f"{label} S{sub}: clock, sum 4..8 at clock, copy 4..8 after, rows and columns after, "
              f"expected tap")
        for n, clock in enumerate(clocks):
            after = clock + settle
            total = word(table, [dco.node_name(path, f"sum{i}") for i in range(4, 9)], clock, vdd)
            copy = word(table, [dco.node_name(path, f"t{i}", sub) for i in range(4, 9)], after, vdd)
            row = word(table, [dco.node_name(path, f"row{r}", sub) for r in range(4)], after, vdd)
            column = word(table, [dco.node_name(path, f"col{c}", sub) for c in range(8)], after, vdd)
            picked = None
            if row is not None and column is not None and bin(row).count("1") == 1 == bin(column).count("1"):
                picked = 8 * (row.bit_length() - 1) + column.bit_length() - 1
            index = loads[n]
            due = fa.target_tap(expected[index]) % fa.LAP if index < len(expected) else None
            flag = "" if due is None or picked == copy == due else "  <- differs"
            wrong += bool(flag)
            print(f"  clock at {clock * 1e9:7.3f} ns {show(total, 5)} {show(copy, 5)} "
                  f"{'mid' if picked is None else f'{picked:3d}'} "
                  f"{'  -' if due is None else f'{due:3d}'} (T{index}){flag}")
    return wrong


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="folder of a bench run with the register nets saved")
    parser.add_argument("case")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--periods", type=int, default=6)
    parser.add_argument("--settle", type=float, default=0.8, help="ns after a clock to read a register")
    parser.add_argument("--save-list", action="store_true", help="print the nets to save and stop")
    args = parser.parse_args()
    if args.save_list:
        print(" ".join(save_list()))
        return 0
    vdd = dco.VDD[args.corner]

    # rebuild the run's plan from its frame
    print(f"reading {args.work}", flush=True)
    frame_time, frame_position, delta = dco.find_frame(read_table(args.work / "frame.txt"), vdd)
    plan = dco.Plan(frame_time, frame_position, delta, args.case, args.periods)
    table = read_table(args.work / "dco.txt")
    wrong = 0
    for path in fa.PATHS:
        wrong += trace(table, plan, path, vdd, args.settle * 1e-9)
    print(f"trace_differences = {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
