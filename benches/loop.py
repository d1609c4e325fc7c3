#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa import measure, waveform  # noqa: E402
from letfa.cosim import INPUTS, OUTPUTS  # noqa: E402

REFERENCE_PERIOD = 10e-9
TAPS = 32
BLOCKS = ["letfa_ring", "letfa_taps", "letfa_tree32", "letfa_fa_path", "letfa_fa", "letfa_tdc"]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "logic" / "cosim" / "letfa_ctrl_cosim.so"


def bus(name, width, separator=""):
    return " ".join(f"{name}{separator}{k}" for k in range(width))


def wrap(text, width=100):
    """Fold a long SPICE line with continuation lines."""
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def leaf_cells(args, workdir):
    """Return the leaf-cell netlist: signoff's, or the build's netlists joined."""
    if args.cells:
        return Path(args.cells)
    joined = workdir / "cells.spice"
    parts = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
    if not parts:
        raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")
    joined.write_text("".join(part.read_text() + "\n" for part in parts))
    return joined


def deck(args, cells, table, measure_ring=False):
    """Return the text of the whole transistor deck, or of the idle core for the ring."""
    vdd = args.vdd
    stop = args.measure_ns if measure_ring else args.stop_ns
    lines = [
        "* LETFA closed loop",
        f".include {args.header}",
        f".include {cells}",
        f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}",
    ]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    lines += [
        "",
        "* supply",
        f"vsupply vdd 0 {vdd}",
        "",
        "* reference through 50 ohm with 40 ps edges",
        f"vref ref_source 0 pulse(0 {vdd} {args.reference_delay}n 40p 40p 4.96n 10n)",
        "rref ref_source ref 50",
        "",
        "* ring and taps",
        wrap(f"xring {bus('node', 32)} pd vdd 0 letfa_ring"),
        wrap(f"xtaps {bus('node', 32)} {bus('tap', 32)} {bus('lt', 8)} vdd 0 letfa_taps"),
        "",
        "* reference buffer",
        "xrefbuf ref ref_int vdd 0 letfa_refbuf",
        "",
        "* time-to-digital converter",
        wrap(f"xtdc {bus('tap', 32)} lt0 lt4 ref_int {bus('code', 32)} {bus('cnt0_', 6)} "
             f"{bus('cnt16_', 6)} {bus('lap0_', 6)} {bus('lap16_', 6)} vdd 0 letfa_tdc"),
        "",
    ]
    if measure_ring:
        lines += [
            "* tap loads of the idle flying adder: its four trees, each set to tap 0, and the gate",
            "* flop clocks and lap logic that the lap taps and counters drive",
        ]
        for name in ("b", "a", "qb", "qa"):
            lines.append(wrap(f"xtree{name} {bus('tap', 32)} 0 0 0 0 0 tree{name} vdd 0 letfa_tree32"))
            lines.append(f"ctree{name} tree{name} 0 5f")
        lines += [f"clt{j} lt{j} 0 12f" for j in range(8)]
        lines += [f"ccnt{name} {name} 0 8f" for name in bus("cnt0_", 6).split() + bus("cnt16_", 6).split()]
    else:
        lines += [
            "* flying adder, one pair for each clock",
            wrap(f"xlink {bus('tap', 32)} {bus('lt', 8)} {bus('cnt0_', 6)} {bus('cnt16_', 6)} "
                 f"{bus('incb', 12)} {bus('inca', 12)} run ldclk clk_core vdd 0 letfa_fa_pair"),
            wrap(f"xquad {bus('tap', 32)} {bus('lt', 8)} {bus('cnt0_', 6)} {bus('cnt16_', 6)} "
                 f"{bus('incqb', 12)} {bus('incqa', 12)} run ldclk clkq_core vdd 0 letfa_fa_pair"),
            "",
            "* output drivers",
            "xdriverclk clk_core clk vdd 0 letfa_driver",
            "xdriverclkq clkq_core clkq vdd 0 letfa_driver",
            "",
            "* pad loads",
            "cclk clk 0 0.5p",
            "cclkq clkq 0 0.5p",
            "",
            "* logic input loads, a flop pin and wire each",
            "cclkcore clk_core 0 10f",
        ]
    lines.append("crefint ref_int 0 5f")
    for name in [f"code{k}" for k in range(32)] + [f"lap0_{k}" for k in range(6)] \
            + [f"lap16_{k}" for k in range(6)]:
        lines.append(f"c{name} {name} 0 2f")

    # idle core: ring released, flying adder replaced by its tap loads
    if measure_ring:
        lines += ["", "* ring released at once",
                  f"vpd pd_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
                  "rpd pd_source pd 1k"]
        lines += ["", ".options method=trap klu bypass=1", ".control", "set num_threads=1",
                  f"tran 2p {stop}n 0 {args.max_step}p", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {table} v(tap0)", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # logic through d_cosim
    preset = round(args.preset * 16)
    count = round(args.taps)
    analog_in = {"ref_int", "clk_core"} | {f"code{k}" for k in range(32)} \
        | {f"lap0_{k}" for k in range(6)} | {f"lap16_{k}" for k in range(6)}
    constants = {"start": 1}
    constants.update({f"cfg_word{k}": preset >> k & 1 for k in range(11)})
    constants.update({f"cfg_n{k}": count >> k & 1 for k in range(9)})
    sensed = [name for name in INPUTS if name in analog_in]
    lines += [
        "",
        "* logic",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        wrap(f"asense [{' '.join(sensed)}] [{' '.join('d_' + n for n in sensed)}] sense"),
        f"vreset reset_source 0 pwl(0 0 {args.reset_ns}n 0 {args.reset_ns + 0.05}n {vdd})",
        "areset [reset_source] [d_rst_n] sense",
        ".model high d_pullup load=1f",
        ".model low d_pulldown load=1f",
    ]
    for name, level in constants.items():
        lines.append(f"a_{name} d_{name} {'high' if level else 'low'}")
    lines += [
        f'.model ctrl d_cosim simulation="{COSIM}" delay=1p',
        wrap(f"actrl [{' '.join('d_' + n for n in INPUTS)}] "
             f"[{' '.join('d_' + n for n in OUTPUTS)}] ctrl"),
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f "
        "t_rise=60p t_fall=60p",
        wrap(f"adrive [{' '.join('d_' + n for n in OUTPUTS)}] [{' '.join(OUTPUTS)}] drive"),
    ]

    probes = ["v(ref_int)", "v(clk)", "v(clkq)", "v(clk_core)", "v(clkq_core)",
              "v(tap0)", "v(run)", "i(vsupply)"]
    lines += [
        "",
        ".options method=trap klu bypass=1",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop}n 0 {args.max_step}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(args, workdir, name="loop", measure_ring=False):
    """Write and run one deck, and return its table and CPU time."""
    cells = leaf_cells(args, workdir)
    table = workdir / f"{name}.txt"
    if table.exists():
        table.unlink()
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck(args, cells, table, measure_ring))

    # load the kit's models fast; without these two settings parsing takes minutes
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    stop = args.measure_ns if measure_ring else args.stop_ns
    print(f"running {name} to {stop} ns in {workdir}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=workdir)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"ngspice took {cpu:.0f} s of CPU", flush=True)
    if result.returncode != 0 or not table.exists():
        print((workdir / f"{name}.log").read_text()[-3000:])
        raise SystemExit(f"ngspice failed with status {result.returncode}")
    return waveform.read_table(table), cpu


def ring_taps(args, workdir):
    """Measure taps per reference cycle on the idle core, for the preset codes."""
    table, cpu = simulate(args, workdir, "ring", measure_ring=True)
    rises = waveform.crossings(table["time"], table["v(tap0)"], args.vdd / 2)
    rises = rises[rises > args.measure_settle_ns * 1e-9]
    if len(rises) < 3:
        raise SystemExit(f"the idle ring gave {len(rises)} tap 0 edges after settling")
    delta = float(rises[-1] - rises[0]) / (len(rises) - 1) / TAPS
    print(f"idle ring: {len(rises) - 1} periods, {cpu:.0f} s of CPU", flush=True)
    return REFERENCE_PERIOD / delta, delta


def settling(args, workdir):
    """Run the behavioural loop fitted to the measured ring, and return its figures."""
    command = [sys.executable, str(ROOT / "benches" / "behavioural.py"), "--corner", args.corner,
               "--header", args.header, "--workdir", str(workdir / "settling"),
               "--taps-per-reference", f"{args.taps:.6f}", "--preset", f"{args.preset}",
               "--cycles", str(args.settling_cycles), "--no-step"]
    if args.cells:
        command += ["--cells", args.cells]
    print(f"running the behavioural settling run at {args.taps:.3f} taps per reference", flush=True)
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


def analyse(args, table):
    """Return the figures of the locked run from its waveforms."""
    time = table["time"]
    half = args.vdd / 2
    tap0 = waveform.crossings(time, table["v(tap0)"], half)
    ring_periods = np.diff(tap0[tap0 > args.settle_ns * 1e-9])
    delta = float(np.mean(ring_periods)) / TAPS
    ref = waveform.crossings(time, table["v(ref_int)"], half)
    clk = waveform.crossings(time, table["v(clk)"], half)
    core = waveform.crossings(time, table["v(clk_core)"], half)
    core_q = waveform.crossings(time, table["v(clkq_core)"], half)
    if len(clk) < 4 or len(ref) < args.window:
        raise SystemExit(f"too few edges: {len(clk)} clock and {len(ref)} reference")

    # phase of clk against each reference edge
    ref = ref[ref > clk[0]]
    phases = measure.reference_phase_taps(ref, clk, delta)
    if phases.size < args.window:
        print(f"the clock gives {phases.size} reference phases, fewer than the window of "
              f"{args.window}, so the run did not hold lock", flush=True)
        return {"locked": 0, "delta_ps": delta * 1e12}, phases
    locked, details = measure.lock_decision(phases, window=args.window)
    start = ref[len(phases) - args.window]
    figures = {
        "locked": int(locked),
        "delta_ps": delta * 1e12,
        "phase_spread_taps": details["spread_taps"],
        "phase_drift_taps": details["drift_taps"],
    }

    # clock figures over the lock window
    window_clk = clk[clk >= start]
    window_core = core[core >= start]
    window_core_q = core_q[core_q >= start]
    figures["f_out_mhz"] = 1e-6 / float(np.mean(np.diff(window_clk)))
    figures["dj_pp_taps"] = measure.period_jitter_pp_taps(window_clk, delta)
    figures["period_core_taps"] = float(np.mean(np.diff(window_core))) / delta
    figures["period_core_pp_taps"] = measure.period_jitter_pp_taps(window_core, delta)
    figures["period_core_q_pp_taps"] = measure.period_jitter_pp_taps(window_core_q, delta)
    figures["quadrature_deg"] = measure.quadrature_degrees(window_core, window_core_q)

    # supply power over the lock window
    keep = time >= start
    current = -np.trapezoid(table["i(vsupply)"][keep], time[keep]) / (time[keep][-1] - start)
    figures["power_mw"] = current * args.vdd * 1e3
    return figures, phases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    parser.add_argument("--taps", type=float, help="taps per reference cycle (default: measured)")
    parser.add_argument("--preset", type=float, help="preset word (default: taps / 6)")
    parser.add_argument("--measure-ns", type=float, default=12.0)
    parser.add_argument("--measure-settle-ns", type=float, default=3.0)
    parser.add_argument("--stop-ns", type=float, default=450.0)
    parser.add_argument("--settle-ns", type=float, default=60.0)
    parser.add_argument("--reset-ns", type=float, default=2.0)
    parser.add_argument("--reference-delay", type=float, default=5.0)
    parser.add_argument("--max-step", type=float, default=16.0, help="ps")
    parser.add_argument("--window", type=int, default=16)
    parser.add_argument("--settling-cycles", type=int, default=80)
    parser.add_argument("--settling", action="store_true",
                        help="run the behavioural settling run at the ring's measured rate first")
    parser.add_argument("--whole-deck", default="",
                        help="corners, comma separated, at which the whole deck runs after settling")
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the table of an earlier whole-deck run in the work folder")
    parser.add_argument("--timing-only", action="store_true",
                        help="run the deck for --stop-ns and report the CPU time alone")
    args = parser.parse_args()
    if args.header is None:
        args.header = str(ROOT / "build" / f"header_{args.corner}.spice")
    workdir = Path(args.workdir or ROOT / "build" / f"loop_{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    for path in [Path(args.header), COSIM]:
        if not path.exists():
            raise SystemExit(f"missing {path}: run make")

    # figures of an earlier run
    if args.analyse_only:
        table = waveform.read_table(workdir / "loop.txt")
        return report(args, table, workdir)

    # preset codes from the idle ring
    delta = None
    if args.taps is None:
        args.taps, delta = ring_taps(args, workdir)
        print(f"idle ring: tap spacing {delta * 1e12:.3f} ps, {args.taps:.3f} taps per reference",
              flush=True)
    if args.preset is None:
        args.preset = round(args.taps / 6 * 16) / 16
    print(f"preset word {args.preset:.4f}, taps per reference {round(args.taps)}", flush=True)

    # behavioural settling run, fitted to this corner's ring
    if args.settling:
        figures = settling(args, workdir)
        print(f"idle_taps_per_reference = {args.taps:.4f}")
        if delta is not None:
            print(f"idle_delta_ps = {delta * 1e12:.4f}")
        for name, value in figures.items():
            print(f"settling_{name} = {value:.6g}")

    # The whole deck needs about 10 GB, so it runs at the corners named here alone, one
    # beside the settling runs of the others.
    if args.settling and args.corner not in args.whole_deck.split(","):
        print(f"the whole transistor deck does not run at {args.corner}", flush=True)
        return 0

    table, cpu = simulate(args, workdir)
    print(f"transistor deck, {args.stop_ns} ns simulated, {cpu:.0f} s of CPU", flush=True)
    if args.timing_only:
        return 0
    return report(args, table, workdir)


def report(args, table, workdir):
    """Print and keep the phase record, and print the figures of a whole-deck run."""
    figures, phases = analyse(args, table)
    np.savetxt(workdir / "phase.txt", phases, header="phase of clk at each reference edge, taps")
    print("phase of clk at each reference edge, in taps:", flush=True)
    print(" ".join(f"{phase:.2f}" for phase in phases))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
