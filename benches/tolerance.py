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
SETTINGS = [
    ("present", "method=trap klu bypass=1", "16p"),
    ("reltol2m", "method=trap klu bypass=1 reltol=2e-3", "16p"),
    ("reltol5m", "method=trap klu bypass=1 reltol=5e-3", "16p"),
    ("trtol15", "method=trap klu bypass=1 trtol=15", "16p"),
    ("nostep", "method=trap klu bypass=1", ""),
]


def run(setting, corner, periods, base):
    """Run the bench with one setting; return its figures and edge latencies."""
    name, options, step = setting
    work = base / name
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, LETFA_WORK=str(work), LETFA_OPTIONS=options, LETFA_MAX_STEP=step)
    command = [sys.executable, str(ROOT / "benches" / "dco.py"), "walk", "--corner", corner,
               "--periods", str(periods)]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    (work / "bench.log").write_text(result.stdout + result.stderr)
    print(f"{name}: bench finished with status {result.returncode}", flush=True)
    if result.returncode != 0:
        return None
    cpu = re.search(r"cpu_seconds_per_ns = ([0-9.]+)", result.stdout)
    errors = re.search(r"edge_errors = (\d+)", result.stdout)
    if not cpu or not errors:
        return None
    latencies = {}
    for line in (work / "latencies.txt").read_text().splitlines()[1:]:
        path, edge, _, value = line.split()
        latencies[(path, int(edge))] = float(value)
    return float(cpu.group(1)), int(errors.group(1)), latencies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    base = ROOT / "build" / "tolerance" / args.corner
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda s: run(s, args.corner, args.periods, base), SETTINGS))
    if results[0] is None:
        print(f"the present setting failed: see {base / SETTINGS[0][0] / 'bench.log'}")
        return 1
    reference = results[0][2]
    print("setting     options                                  max step  CPU s/ns  "
          "edge errors  edges  worst difference (taps)")
    kept = []
    for (name, options, step), result in zip(SETTINGS, results):
        if result is None:
            print(f"{name:10s}  {options:40s} {step or 'none':>8s}  failed")
            continue
        cpu, errors, latencies = result
        common = sorted(set(latencies) & set(reference))
        worst = max(abs(latencies[k] - reference[k]) for k in common) if common else float("inf")
        complete = len(common) == len(reference)
        print(f"{name:10s}  {options:40s} {step or 'none':>8s}  {cpu:8.2f}  {errors:11d}  "
              f"{len(common):5d}  {worst:.4f}")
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
