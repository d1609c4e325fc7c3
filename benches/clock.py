#!/usr/bin/env python3
"""Clock bench at 300 MHz"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import dco  # noqa: E402
import loop as loop_bench  # noqa: E402
from letfa import flying_adder as fa  # noqa: E402
from letfa import cards, measure, model, slots, waveform  # noqa: E402

TAPS = 32
FRACTION = 16
BUS = {"b": "incb", "a": "inca", "qb": "incqb", "qa": "incqa"}

# output edge of each path: clock and direction
OUTPUT = {"b": ("clk", True), "a": ("clk", False), "qb": ("clkq", True), "qa": ("clkq", False)}

# model run in lock at the corner's N
MODEL_CYCLES = 400
MODEL_START = 1000.3
LOCKED_AFTER = 300

# Targets and words are loaded while the ring starts, with the open-loop bench's spacing of
# the load pulses. Run rises 2 taps before a lap starts, as in that bench.
TARGET_ON = 0.1e-9
LOAD_PULSES = (0.4e-9, 1.6e-9)
WORD_ON = 1.0e-9
LOAD_WIDTH = 0.3e-9
RUN_AFTER_LOAD = 0.3e-9
# two laps for the start pulse and the adder, as in the open-loop bench
START_TAPS = 2 * 32 + 22


class Recorder(model.Loop):
    """The bit-true loop, keeping the four targets of every output period."""

    def start(self):
        super().start()
        self.targets = [dict(self.target)]

    def check_offsets(self):
        super().check_offsets()
        self.targets.append(dict(self.target))


def locked_targets(taps, cycles=MODEL_CYCLES, skip=LOCKED_AFTER):
    """Return each path's targets in sixteenths of a tap over the locked periods of the model."""
    per_cycle = model.ring_cycles(taps, cycles + 2)
    preset = int(round(FRACTION * taps / 6))
    recorder = Recorder(per_cycle, preset, int(round(taps)), MODEL_START)
    run = recorder.run(4 * cycles)
    lock = model.lock_cycle(run)
    if lock is None:
        raise ValueError(f"the model does not lock at N = {taps:.3f}")
    sample = int(np.searchsorted(run.sample_cycle, lock))
    first = int(run.update_edge[min(sample, len(run.update_edge) - 1)])
    if skip <= first or skip > len(recorder.targets) - 64:
        raise ValueError(f"the model locks at period {first}, too late for the window from {skip}")
    return {path: np.array([t[path] for t in recorder.targets[skip:]]) for path in fa.PATHS}


class ClockPlan(dco.Plan):
    """Loads, run and increments of one run, in the ring frame predicted from the idle core."""

    def __init__(self, frame_time, frame_position, delta, run_position, targets, periods):
        self.frame_time = frame_time
        self.frame_position = frame_position
        self.delta = delta
        self.origin = frame_time - frame_position * delta
        self.run_position = run_position
        self.periods = periods
        self.runt = None
        self.paths = fa.PATHS

        # move the model's targets onto the run, keeping B's fraction
        shift = FRACTION * (run_position + START_TAPS) - FRACTION * (targets["b"][0] // FRACTION)
        self.targets = {path: targets[path] + shift for path in fa.PATHS}
        self.loads, self.increments = {}, {}
        for path in fa.PATHS:
            steps = np.diff(self.targets[path][: periods + 4]) % 4096
            self.loads[path] = (int(self.targets[path][0] % 4096), int(steps[0]))
            self.increments[path] = [int(step) for step in steps[1:]]
        words = np.diff(self.targets["b"][: periods + 1]) / (2 * FRACTION)
        self.description = "words " + " ".join(f"{word:.4f}" for word in words)

    def inc_changes(self, path, predicted):
        """Return per-bit (time, level) changes of one path's inc bus."""
        values = [(0.0, 0), (TARGET_ON, self.loads[path][0]), (WORD_ON, self.loads[path][1])]
        begin, _ = fa.start_pulse(self.run_position)
        clocks = [self.time(begin)] + [edge.time for edge in predicted[path]]
        previous = LOAD_PULSES[1]
        for n, clock in enumerate(clocks):
            values.append(((previous + clock) / 2 + 0.2e-9, self.increments[path][n]))
            previous = clock
        return [[(t, (v >> bit) & 1) for t, v in values] for bit in range(fa.WORD_BITS)]


def plan_run(taps, delta, idle_rises, periods):
    """Return the plan of one run from the idle ring's rate and its tap 0 rises."""
    if idle_rises.size < 2:
        raise ValueError("the idle ring gave less than one lap")

    # Release the counter a quarter lap after the first rise, so it reads 1 after the second.
    release = idle_rises[0] + (idle_rises[1] - idle_rises[0]) / 4
    frame_time, frame_position = idle_rises[1], TAPS
    earliest = max(LOAD_PULSES[1] + LOAD_WIDTH + RUN_AFTER_LOAD, release + 0.3e-9)
    run_position = frame_position
    while frame_time + (run_position - frame_position - 2) * delta < earliest:
        run_position += TAPS
    targets = locked_targets(taps)
    plan = ClockPlan(frame_time, frame_position, delta, run_position, targets, periods + 1)
    plan.release = release
    return plan


def stimulus(plan, predicted, vdd):
    """Return the PWL sources of run, the load clock and the four increment buses."""
    sources = {"rstb": [(0.0, 0), (plan.release, 1)],
               "run": [(0.0, 0), (plan.time(plan.run_position - 2), 1)]}
    load = [(0.0, 0)]
    for pulse in LOAD_PULSES:
        load += [(pulse, 1), (pulse + LOAD_WIDTH, 0)]
    sources["ldclk"] = load
    for path in fa.PATHS:
        for bit, changes in enumerate(plan.inc_changes(path, predicted)):
            sources[f"{BUS[path]}{bit}"] = changes
    return "\n".join(dco.pwl_bit(node, node, changes, vdd) for node, changes in sources.items())


def write_run(args, folder, plan, predicted):
    """Write everything that the deck includes and that varies: corner, cells, counters, sources."""
    loop_bench.write_corner(args, folder)

    # the open-loop bench's counters, released by the stimulus instead of at a fixed time
    counters = [line for line in dco.counter_netlist(args.vdd).splitlines()
                if not line.startswith(("vrstb", "rrstb"))]
    (folder / "counters.spice").write_text("\n".join(counters) + "\n")
    (folder / "stimulus.spice").write_text(
        f"* {plan.description}, run at ring position {plan.run_position}\n"
        + stimulus(plan, predicted, args.vdd) + "\n")

    # Stop a lap after the last needed tap, so the ring sequence covers it, and after its edge.
    last = max(predicted["qb"][plan.periods - 1].time, predicted["b"][plan.periods - 1].time)
    stop = last + max(TAPS * plan.delta + 0.1e-9, 1.5e-9)
    (folder / "timing.spice").write_text(f"* stop time\n.csparam stop_time={stop:.6e}\n")
    return stop


def save_plan(folder, taps, delta, plan, stop):
    record = dict(taps=taps, delta=delta, frame_time=plan.frame_time, release=plan.release,
                  frame_position=plan.frame_position, run_position=plan.run_position,
                  periods=plan.periods, stop=stop,
                  targets={path: plan.targets[path].tolist() for path in fa.PATHS})
    (folder / "plan.json").write_text(json.dumps(record))


def load_plan(folder):
    record = json.loads((folder / "plan.json").read_text())
    targets = {path: np.array(values) for path, values in record["targets"].items()}
    plan = ClockPlan(record["frame_time"], record["frame_position"], record["delta"],
                     record["run_position"], targets, record["periods"])
    plan.release = record["release"]
    return record["taps"], plan, record["stop"]


def find_frame(table, plan, vdd):
    """Return the run's own tap 0 rise at the planned frame position, after checking its counter."""
    rises = waveform.crossings(table["time"], table["v(tap0)"], vdd / 2)
    nearest = rises[np.argmin(np.abs(rises - plan.frame_time))]
    if abs(nearest - plan.frame_time) > 8 * plan.delta:
        raise ValueError(f"tap 0 rose at {nearest * 1e9:.3f} ns, not near the planned "
                         f"{plan.frame_time * 1e9:.3f} ns")
    value = dco.lap_value(table, nearest + 16 * plan.delta, vdd)
    if 32 * value != plan.frame_position:
        raise ValueError(f"counter 0 reads {value} after the rise at {nearest * 1e9:.3f} ns, "
                         f"the plan needs {plan.frame_position // 32}")
    return nearest


def analyse(table, plan, taps, stop, vdd):
    """Check every output edge against the bit-true reference and return the figures."""
    t = table["time"]
    half = vdd / 2
    if t[-1] < stop - 2e-12:
        raise ValueError(f"the table ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    # ring positions from the run's own taps and counter
    frame = find_frame(table, plan, vdd)
    rises = [waveform.crossings(t, table[f"v(tap{k})"], half) for k in range(TAPS)]
    tap_times = fa.ring_sequence(rises, frame - plan.delta / 2)
    for lap in range(1, tap_times.size // TAPS):
        position = plan.frame_position + TAPS * lap
        value = dco.lap_value(table, tap_times[TAPS * lap] + 16 * plan.delta, vdd)
        if value != (position // TAPS) % 64:
            raise ValueError(f"counter 0 reads {value} in the lap of position {position}")
    later = [r[r >= frame - plan.delta / 2] for r in rises]
    delta, errors = measure.tap_spacing(later)
    errors -= errors.mean()
    print(f"ring in the run: tap spacing {delta * 1e12:.2f} ps, tap errors "
          f"{errors.min():+.2f} to {errors.max():+.2f} taps, counter 0 on every lap", flush=True)

    # Edges past the run's last whole lap are not checked, but the reference needs their taps.
    measured_taps = tap_times.size
    extra = tap_times[-1] + delta * np.arange(1, 4 * TAPS)
    predicted = plan.predict(np.concatenate([tap_times, extra]))

    # every output edge on its target, and its latency after its tap
    run = plan.time(plan.run_position - 2)
    latency, measured, failures = {}, {}, 0
    for path in fa.PATHS:
        clock, rising = OUTPUT[path]
        count = plan.periods if path in ("b", "qb") else plan.periods - 1
        expected = predicted[path][:count]
        if expected[-1].position - plan.frame_position >= measured_taps:
            raise ValueError(f"path {path} edge {count - 1} lies past the run's last whole lap")
        edges = waveform.crossings(t, table[f"v({clock})"], half, rising)
        edges = edges[edges > run]
        wrong, latencies, kept = dco.check_edges(f"{clock} for path {path}", edges, expected, delta)
        failures += wrong
        latency[path] = latencies
        measured[path] = kept
        taps_hit = " ".join(str(e.tap) for e in expected)
        print(f"path {path}: {latencies.size} of {len(expected)} {clock} edges on taps {taps_hit}, "
              f"{wrong} wrong, latency {latencies.mean() * 1e12:.1f} ps" if latencies.size else
              f"path {path}: no {clock} edge measured", flush=True)
    if failures:
        raise ValueError(f"{failures} output edges missed their targets")

    figures = {"taps_per_reference": taps, "delta_ps": delta * 1e12,
               "edges_checked": sum(v.size for v in latency.values())}

    # what the run alone shows over its few periods
    figures["quad_run_deg"] = measure.quadrature_degrees(measured["b"], measured["qb"])
    figures["duty_clk_run_pct"] = measure.duty_cycle(measured["b"], measured["a"])
    figures["duty_clkq_run_pct"] = measure.duty_cycle(measured["qb"], measured["qa"])
    for path in fa.PATHS:
        figures[f"latency_{path}_ps"] = float(latency[path].mean()) * 1e12

    # the model's locked targets on this ring, with each path's measured latency
    positions = {path: plan.targets[path] // FRACTION for path in fa.PATHS}
    ideal = {path: measure.placed_edges(positions[path], np.zeros(TAPS)) for path in fa.PATHS}
    placed = {path: measure.placed_edges(positions[path], errors,
                                         latency[path].mean() / delta) for path in fa.PATHS}
    figures["quad_model_deg"] = measure.quadrature_degrees(ideal["b"], ideal["qb"])
    figures["duty_clk_model_pct"] = measure.duty_cycle(ideal["b"], ideal["a"])
    figures["duty_clkq_model_pct"] = measure.duty_cycle(ideal["qb"], ideal["qa"])
    figures["model_periods"] = positions["b"].size - 1
    figures["quad_deg"] = measure.quadrature_degrees(placed["b"], placed["qb"])
    figures["duty_clk_pct"] = measure.duty_cycle(placed["b"], placed["a"])
    figures["duty_clkq_pct"] = measure.duty_cycle(placed["qb"], placed["qa"])
    figures["period_pp_taps"] = measure.period_jitter_pp_taps(placed["b"], 1.0)
    figures["period_mean_taps"] = float(np.mean(np.diff(placed["b"])))
    figures["output_mhz"] = 1e-6 / (figures["period_mean_taps"] * delta)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf-cell netlists, separated by spaces (default: build/xschem)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--periods", type=int, default=2, help="whole clk periods on transistors")
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the table and plan of an earlier run in the work folder")
    args = parser.parse_args()
    if args.periods < 2:
        parser.error("need at least two whole periods")
    if args.vdd is None:
        args.vdd = float(os.environ.get("SIGNOFF_VDD", loop_bench.SUPPLY.get(args.corner, 1.8)))
    if args.header is None:
        args.header = str(ROOT / "build" / f"header_{args.corner}.spice")
    if args.cells:
        args.cells = [Path(path) for path in args.cells.split()]
    else:
        args.cells = sorted((ROOT / "build" / "xschem").glob("letfa_*.spice"))
        if not args.cells:
            raise SystemExit("no leaf-cell netlists in build/xschem: run make netlists")
    args.measure_settle_ns = 3.0
    workdir = Path(args.workdir or ROOT / "build" / "clock" / args.corner).resolve()
    try:
        args.header = str(cards.shared_header(args.header, workdir))
    except cards.HeaderError as error:
        raise SystemExit(f"clock bench: {error}")
    folder = workdir / "deck"
    seed = os.environ.get('SIGNOFF_SEED')
    print(f"clock bench at {args.corner}, seed {seed or 'none'}, in {workdir}", flush=True)
    if seed:
        print("mismatch is drawn on the shared device cards, so a seed gives other offsets than "
              "with the kit's file (same spread)", flush=True)

    if args.analyse_only:
        taps, plan, stop = load_plan(folder)
        table = waveform.read_table(folder / "clock.txt")
    else:
        # taps per reference cycle on the idle core, as the loop bench measures them
        taps, delta = loop_bench.ring_taps(args, workdir)
        idle = waveform.read_table(workdir / "idle" / "idle.txt")
        idle_rises = waveform.crossings(idle["time"], idle["v(tap0)"], args.vdd / 2)
        print(f"idle ring: tap spacing {delta * 1e12:.3f} ps, {taps:.3f} taps per reference",
              flush=True)

        # word sequence of the locked model, placed on the predicted ring frame
        try:
            plan = plan_run(taps, delta, idle_rises, args.periods)
            predicted = plan.predict()
        except ValueError as error:
            raise SystemExit(f"planning failed: {error}")
        print(f"model in lock at N = {taps:.3f}: {plan.description}; run at ring position "
              f"{plan.run_position}, first B target at tap {plan.targets['b'][0] / FRACTION:.4f}",
              flush=True)
        folder.mkdir(parents=True, exist_ok=True)
        stop = write_run(args, folder, plan, predicted)
        save_plan(folder, taps, delta, plan, stop)
        with slots.slot("clock deck"):
            table, cpu, memory = loop_bench.simulate(BENCHES / "clock.sp", folder, "clock",
                                                     "clock.txt", stop)
        print(f"cpu_s = {cpu:.0f}")
        print(f"memory_gb = {memory:.2f}")

    try:
        figures = analyse(table, plan, taps, stop, args.vdd)
    except ValueError as error:
        raise SystemExit(f"clock bench failed: {error}")
    print(f"quad_deg, duty_clk_pct, duty_clkq_pct and period_pp_taps: the model's targets over "
          f"{figures['model_periods']} locked periods on this run's taps, each edge moved by its "
          "tap's error and its path's mean latency in this run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
