"""Simulator tolerance study on the open-loop flying-adder bench.

Runs benches/dco.py (case walk: real ring and taps, both pairs) once for each setting of the
simulator's options and step limit, two runs at a time, and compares every edge's latency after
its tap, in taps, with the first setting's. A setting is kept when every edge agrees within
0.02 tap; the fastest kept setting is printed.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
AGREEMENT_TAPS = 0.02

# name, options line, maximum step; the first is the present setting
# An empty maximum step does not lift the limit: ngspice then caps the step at the print step of
# the .tran line (2 ps), so "nostep" is the smallest step of the list.
SETTINGS = [
    ("present", "method=trap klu bypass=1", "16p"),
    ("reltol2m", "method=trap klu bypass=1 reltol=2e-3", "16p"),
    ("reltol5m", "method=trap klu bypass=1 reltol=5e-3", "16p"),
    ("trtol15", "method=trap klu bypass=1 trtol=15", "16p"),
    ("nostep", "method=trap klu bypass=1", ""),
    ("step24", "method=trap klu bypass=1", "24p"),
    ("step32", "method=trap klu bypass=1", "32p"),
    ("gear16", "method=gear maxord=2 klu bypass=1", "16p"),
]

# counters of the rusage report in the deck's log
COUNTERS = {
    "timepoints": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def read_counters(log):
    """Return the transient counters that ngspice reported at the end of a log."""
    text = log.read_text() if log.exists() else ""
    counters = {}
    for key, label in COUNTERS.items():
        found = re.findall(rf"^{label} = (\d+)", text, re.M)
        counters[key] = int(found[-1]) if found else None
    return counters


def run(setting, corner, periods, base):
    """Run the bench with one setting and write its log and status into its folder."""
    name, options, step = setting
    work = base / name
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, LETFA_WORK=str(work), LETFA_OPTIONS=options, LETFA_MAX_STEP=step)
    command = [sys.executable, str(ROOT / "benches" / "dco.py"), "walk", "--corner", corner,
               "--periods", str(periods)]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    (work / "bench.log").write_text(result.stdout + result.stderr)
    (work / "status").write_text(f"{result.returncode}\n")
    print(f"{name}: bench finished with status {result.returncode}", flush=True)


def read_result(work):
    """Return a finished run's figures, edge latencies and counters, or None if it failed."""
    status = work / "status"
    if not status.exists() or status.read_text().strip() != "0":
        return None
    text = (work / "bench.log").read_text()
    cpu = re.search(r"cpu_seconds_per_ns = ([0-9.]+)", text)
    errors = re.search(r"edge_errors = (\d+)", text)
    spacing = re.search(r"tap_spacing_ps = ([0-9.]+)", text)
    if not cpu or not errors or not spacing:
        return None
    latencies = {}
    for line in (work / "latencies.txt").read_text().splitlines()[1:]:
        path, edge, _, value = line.split()
        latencies[(path, int(edge))] = float(value)
    counters = read_counters(work / "dco.log")
    return float(cpu.group(1)), int(errors.group(1)), float(spacing.group(1)), latencies, counters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--settings", nargs="+", metavar="NAME",
                        help="settings to run beside the present one (default: all)")
    parser.add_argument("--report", action="store_true",
                        help="compare the runs already in the build folder, run nothing")
    args = parser.parse_args()
    names = [name for name, _, _ in SETTINGS]
    unknown = set(args.settings or []) - set(names)
    if unknown:
        print(f"unknown settings: {', '.join(sorted(unknown))}; known: {', '.join(names)}")
        return 1
    settings = [s for s in SETTINGS if s is SETTINGS[0] or not args.settings or s[0] in args.settings]
    print(f"running {', '.join(s[0] for s in settings)} at {args.corner}, {args.jobs} at a time",
          flush=True)

    # run every setting in its own folder
    base = ROOT / "build" / "tolerance" / args.corner
    if not args.report:
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda s: run(s, args.corner, args.periods, base), settings))
    results = [read_result(base / name) for name, _, _ in settings]
    if results[0] is None:
        print(f"the present setting failed: see {base / settings[0][0] / 'bench.log'}")
        return 1

    # compare every edge with the present setting
    reference = results[0][3]
    print("setting     options                                  max step  CPU s/ns  "
          "edge errors  edges  worst difference (taps)  tap spacing (ps)  timepoints  rejected  "
          "iterations")
    kept = []
    for (name, options, step), result in zip(settings, results):
        if result is None:
            print(f"{name:10s}  {options:40s} {step or 'none':>8s}  failed")
            continue
        cpu, errors, spacing, latencies, counters = result
        common = sorted(set(latencies) & set(reference))
        worst = max(abs(latencies[k] - reference[k]) for k in common) if common else float("inf")
        complete = len(common) == len(reference)
        counts = "  ".join(f"{counters[key] if counters[key] is not None else '-':>{width}}"
                           for key, width in (("timepoints", 10), ("rejected", 8),
                                              ("iterations", 10)))
        print(f"{name:10s}  {options:40s} {step or 'none':>8s}  {cpu:8.2f}  {errors:11d}  "
              f"{len(common):5d}  {worst:23.4f}  {spacing:16.2f}  {counts}")
        if complete and errors == 0 and worst <= AGREEMENT_TAPS:
            kept.append((cpu, name))
    if not kept:
        print("no setting kept")
        return 1
    cpu, name = min(kept)
    print(f"fastest_kept = {name}")
    print(f"fastest_kept_cpu_s_per_ns = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
