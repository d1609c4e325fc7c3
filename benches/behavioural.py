#!/usr/bin/env python3
"""Behavioural closed loop"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letfa import measure, waveform  # noqa: E402

REFERENCE_PERIOD = 10e-9
SUPPLY = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")
WORD_BITS = 11
COUNT_BITS = 9
TAPS = 32


def bus(name, width):
    """Return the nodes of a bus, most significant bit first as d_cosim maps them."""
    return " ".join(f"{name}{k}" for k in reversed(range(width)))


def deck(args, run):
    """Return the text of one deck."""
    stop = args.cycles * REFERENCE_PERIOD + 2e-9
    rate = args.taps_per_reference / REFERENCE_PERIOD
    step = args.step_to / args.taps_per_reference - 1.0 if run["step"] else 0.0
    step_time = args.step_cycle * REFERENCE_PERIOD + 3e-9
    preset = round(args.preset * 16)
    if abs(preset - args.preset * 16) > 1e-9 or not 0 < preset < 2 ** WORD_BITS:
        raise ValueError(f"preset word {args.preset} is not an 11-bit word with 4 fraction bits")
    count = round(args.taps_per_reference)
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    digital_taps = " ".join(f"dtap{k}" for k in range(TAPS))

    lines = ["* behavioural closed loop", f".include {args.header}"]
    lines += [f".include {path}" for path in args.cells]
    lines += [
        f".include {args.kit_cells}",
        ".options method=trap",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* reference through 50 ohm and 40 ps edges into the reference buffer",
        f"vref ref_source 0 pulse(0 {{vdd}} {args.reference_delay}n 40p 40p 4.96n 10n)",
        "rref ref_source ref 50 ; source impedance",
        "xrefbuf ref ref_int vdd vss letfa_refbuf",
        "xrefload ref_int vss vss vdd vdd ref_load sky130_fd_sc_hd__inv_4 ; TDC reference tree",
        "",
        "* behavioural ring",
        f"nring {taps} pd vdd vss ring",
        f".model ring letfa_ring rate={rate:.6e} drift={args.drift:.6e} step={step:.6e}"
        f" step_time={step_time:.6e} step_width=0.5n start={args.start_position}",
        "",
        "* bridges into the logic",
        f"atap [{taps} ref_int] [{digital_taps} dref_int] sense",
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"vreset reset_n 0 pwl(0 0 {args.reset_release}n 0 {args.reset_release + 0.05}n {{vdd}})",
        f"vstart start 0 pwl(0 0 {args.start_time}n 0 {args.start_time + 0.05}n {{vdd}})",
        "acontrol [reset_n start] [drst_n dstart] sense",
    ]

    # preset word and taps per reference as constant bits
    lines.append("")
    lines.append("* preset word and taps per reference")
    for name, value, width in (("word", preset, WORD_BITS), ("count", count, COUNT_BITS)):
        for k in range(width):
            level = "high" if value >> k & 1 else "low"
            lines.append(f"a{name}{k} d{name}{k} {level}")
    lines += [
        ".model high d_pullup load=1f",
        ".model low d_pulldown load=1f",
        "",
        "* flying adder, TDC and loop logic",
        f"alogic [{bus('dtap', TAPS)} dref_int {bus('dword', WORD_BITS)}"
        f" {bus('dcount', COUNT_BITS)} drst_n dstart]"
        " [dclk dclkq dpd] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{args.vvp}"]'
        f' lib_args=["{args.library / "libvvp.so"}" "{args.library / "ivlng"}"'
        f' "{Path(args.workdir) / (run["name"] + "_vvp.log")}"] delay=1p queue_size=4096',
        "",
        "* clocks and power-down back to analog",
        "aout [dclk dclkq dpd] [clk_core clkq_core pd] drive",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f"
        " t_rise=40p t_fall=40p",
        "xdriver clk_core clk vdd vss letfa_driver",
        "xdriverq clkq_core clkq vdd vss letfa_driver",
        "cclk clk 0 0.5p ; link clock load",
        "cclkq clkq 0 0.5p ; link clock load",
        "",
        ".control",
        f"pre_osdi {args.osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {args.max_step}p {stop:.6e} 0 {args.max_step}p",
        f"wrdata {run['table']} v(ref_int) v(clk_core) v(clkq_core) v(pd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(args, run):
    """Write and run one deck, returning the table and the CPU time of ngspice."""
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{run['name']}.sp"
    log_path = workdir / f"{run['name']}.log"
    run["table"] = workdir / f"{run['name']}.txt"
    run["table"].unlink(missing_ok=True)
    deck_path.write_text(deck(args, run))

    # load the kit's models as the kit's own start-up file does
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    # run ngspice
    print(f"running {run['name']} for {args.cycles} reference cycles", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # check for a failed run
    # The Icarus shim reports a time reversal when ngspice rejects a step that the logic has
    # already passed. One within a time step only delays a logic event, so it is counted.
    text = log_path.read_text(errors="replace")
    reversals = [float(a) - float(b) for a, b in REVERSAL.findall(text)]
    text = REVERSAL.sub("", text)
    problems = [line for line in text.splitlines()
                if any(word in line for word in ("Error", "error:", "failed", "Fatal", "aborted"))]
    if reversals and max(reversals) > args.max_step * 1e-12:
        problems.append(f"time reversal of {max(reversals) * 1e12:.2f} ps in the logic")
    if result.returncode != 0 or problems:
        print(f"ngspice failed on {run['name']} (exit {result.returncode}), see {log_path}")
        for line in problems[:10]:
            print(f"  {line.strip()}")
        sys.exit(1)
    run["reversals"] = reversals

    # count flying adder hazards that the logic model reports
    logic_log = Path(args.workdir) / f"{run['name']}_vvp.log"
    if not logic_log.is_file():
        print(f"no logic log {logic_log}")
        sys.exit(1)
    logic_text = logic_log.read_text(errors="replace")
    run["holds"] = logic_text.count("held by its interlock")
    run["late"] = logic_text.count("select late")
    table = waveform.read_table(run["table"], ("v(ref_int)", "v(clk_core)", "v(clkq_core)"))
    stop = args.cycles * REFERENCE_PERIOD
    if table["time"][-1] < stop:
        print(f"{run['name']} stopped at {table['time'][-1]:.4g} s before {stop:.4g} s")
        sys.exit(1)
    return table, cpu


def phases(args, table):
    """Return reference rises, clk_core rises and the phase of clk_core at each reference rise."""
    vdd = args.vdd
    ref = waveform.crossings(table["time"], table["v(ref_int)"], vdd / 2)
    clk = waveform.crossings(table["time"], table["v(clk_core)"], vdd / 2)
    if clk.size < 8:
        raise ValueError(f"clk_core has {clk.size} rising edges")

    # Take reference edges from the first full clock period on.
    ref = ref[ref > clk[1]]
    delta = REFERENCE_PERIOD / args.taps_per_reference
    return ref, clk, measure.reference_phase_taps(ref, clk, delta)


def window_frequency(ref, clk, window):
    """Return the clk_core frequency between the rises after the window's end reference rises."""
    start = int(np.searchsorted(clk, ref[-window]))
    stop = int(np.searchsorted(clk, ref[-1]))
    if stop >= clk.size or stop <= start:
        raise ValueError("no clk rise after the last reference rise of the window")
    return (stop - start) / (clk[stop] - clk[start])


def settle_cycle(phase, mean, spread):
    """Return the index from which every phase stays within spread of mean."""
    outside = np.flatnonzero(np.abs(phase - mean) > spread)
    return int(outside[-1] + 1) if outside.size else 0


def lock_run(args):
    run = {"name": "lock", "step": False}
    table, cpu = simulate(args, run)
    ref, clk, phase = phases(args, table)
    locked, details = measure.lock_decision(phase, window=args.window)

    # count cycles from the start pulse to lock
    ref_all = waveform.crossings(table["time"], table["v(ref_int)"], args.vdd / 2)
    first = settle_cycle(phase, details["mean_taps"], 3.0)
    start_cycle = int(np.searchsorted(ref_all, args.start_time * 1e-9))
    lock_cycle = int(np.searchsorted(ref_all, ref[first])) - start_cycle

    frequency = window_frequency(ref, clk, args.window)

    print(f"locked = {int(locked)}")
    print(f"lock_cycles = {lock_cycle if locked else -1}")
    print(f"phase_wander_taps = {details['spread_taps']:.3f}")
    print(f"phase_drift_taps = {details['drift_taps']:.3f}")
    print(f"phase_mean_taps = {details['mean_taps']:.3f}")
    print(f"output_frequency_mhz = {frequency / 1e6:.4f}")
    print(f"interlock_holds = {run['holds']}")
    print(f"late_selects = {run['late']}")
    print(f"time_reversals = {len(run['reversals'])}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"cpu_seconds_per_reference_cycle = {cpu / args.cycles:.2f}")
    np.savetxt(Path(args.workdir) / "lock_phase.txt", np.column_stack([ref, phase]),
               header="reference_rise_s phase_taps")
    np.savetxt(Path(args.workdir) / "lock_clk_rises.txt", clk, header="clk_core_rise_s")
    return locked


def step_run(args):
    run = {"name": "step", "step": True}
    table, cpu = simulate(args, run)
    ref, clk, phase = phases(args, table)
    step_time = args.step_cycle * REFERENCE_PERIOD + 3e-9
    before = phase[ref < step_time]
    after = phase[ref >= step_time]
    if before.size < 8 or after.size < args.window:
        raise ValueError(f"{before.size} phases before the step and {after.size} after it")

    # compare the response with the phase held before the step
    reference = before[-8:].mean()
    excursion = after - reference
    peak = int(np.argmax(np.abs(excursion)))
    locked, details = measure.lock_decision(after, window=args.window)
    settle = settle_cycle(after, details["mean_taps"], 3.0)
    frequency = window_frequency(ref, clk, args.window)

    samples = " ".join(f"{value:.1f}" for value in excursion[::10])
    print(f"phase after the step every 10 cycles in taps: {samples}")
    print(f"step_peak_phase_taps = {excursion[peak]:.3f}")
    print(f"step_peak_cycle = {peak}")
    print(f"step_settle_cycles = {settle if locked else -1}")
    print(f"step_relocked = {int(locked)}")
    print(f"step_final_phase_shift_taps = {details['mean_taps'] - reference:.3f}")
    print(f"step_output_frequency_mhz = {frequency / 1e6:.4f}")
    print(f"step_interlock_holds = {run['holds']}")
    print(f"step_late_selects = {run['late']}")
    print(f"step_time_reversals = {len(run['reversals'])}")
    print(f"step_cpu_seconds = {cpu:.1f}")
    np.savetxt(Path(args.workdir) / "step_phase.txt", np.column_stack([ref, phase]),
               header="reference_rise_s phase_taps")
    return locked


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", default=os.environ.get("LETFA_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("LETFA_CELLS"),
                        help="leaf-cell netlists, separated by spaces")
    parser.add_argument("--kit-cells", default=None, help="kit standard-cell netlist")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "letfa_ring.osdi"))
    parser.add_argument("--vvp", default=str(ROOT / "build" / "letfa_behavioural.vvp"))
    parser.add_argument("--workdir", default="/tmp/letfa_behavioural")
    parser.add_argument("--cycles", type=int, default=80)
    parser.add_argument("--step-cycles", type=int, default=260)
    parser.add_argument("--window", type=int, default=16)
    parser.add_argument("--taps-per-reference", type=float, default=182.0)
    parser.add_argument("--step-to", type=float, default=185.64)
    parser.add_argument("--step-cycle", type=int, default=60)
    parser.add_argument("--drift", type=float, default=0.0, help="relative rate drift per second")
    parser.add_argument("--preset", type=float, default=30.3125)
    parser.add_argument("--start-position", type=float, default=0.25)
    parser.add_argument("--reference-delay", type=float, default=5.0)
    parser.add_argument("--reset-release", type=float, default=12.0)
    parser.add_argument("--start-time", type=float, default=22.0)
    parser.add_argument("--max-step", type=float, default=5.0, help="ps")
    parser.add_argument("--no-step", action="store_true")
    args = parser.parse_args()

    if args.corner not in SUPPLY:
        print(f"unknown corner {args.corner}")
        return 1
    args.vdd = SUPPLY[args.corner]
    args.workdir = str(Path(args.workdir).resolve())
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("ngspice not found")
        return 1
    args.library = Path(ngspice).resolve().parents[1] / "lib" / "ngspice"
    if args.header is None:
        args.header = str(ROOT / "build" / f"header_{args.corner}.spice")
    if args.cells is None:
        args.cells = " ".join(str(ROOT / "build" / "xschem" / f"{name}.spice")
                              for name in ("letfa_refbuf", "letfa_driver"))
    if args.kit_cells is None:
        args.kit_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                                      "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    args.cells = [str(Path(path).resolve()) for path in args.cells.split()]
    required = [args.header, args.kit_cells, args.osdi, args.vvp, args.library / "libvvp.so"]
    for path in required + args.cells:
        if not Path(path).is_file():
            print(f"missing {path}")
            return 1
    args.header, args.kit_cells, args.osdi, args.vvp = (
        str(Path(path).resolve()) for path in (args.header, args.kit_cells, args.osdi, args.vvp))

    try:
        locked = lock_run(args)
        if not args.no_step:
            args.cycles = args.step_cycles
            step_run(args)
    except ValueError as error:
        print(f"measurement failed: {error}")
        return 1
    return 0 if locked else 2


if __name__ == "__main__":
    sys.exit(main())
