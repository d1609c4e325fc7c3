#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_bench  # noqa: E402
from letfa import cards, model, noise, tdc, waveform  # noqa: E402

BENCHES = ROOT / "benches"
REFERENCE = 100e6
TAPS = 32
SUPPLY = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
RING_CELLS = ["letfa_delay", "letfa_tapbuf"]
KICKS = 40
BIAS_POINTS = 32

# Bias points: 16 even over the cycle and 8 in each edge of node0, which is where the cell
# conducts and the sensitivity peaks.
BIAS_PHASES = np.sort(np.concatenate((np.arange(16) / 16 + 1 / 32,
                                      np.linspace(-0.035, 0.035, 8) % 1.0,
                                      0.5 + np.linspace(-0.035, 0.035, 8))))
BAND = (1e4, 50e6)

# The TDC's wander is worst where N lies just off a whole number of half taps, where its
# quantization error is a slow sawtooth inside the loop bandwidth.
FRACTION_OFFSETS = np.array([0.001, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16])

# Kick size and width as model_ring.sp sets them. The kick's centre is one width after its start.
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12

# reference cycles that each cold start runs
LOCK_HORIZON = 400

# White noise is read at twice the ring frequency, near the harmonics that fold it down.
WHITE_HARMONIC = 2


def progress(text):
    print(text, flush=True)


def cpu_used():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024**2


def write_corner(folder, header, cells):
    """Write the corner's header, the ring's leaf cells and the kit's fast-load settings."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f"* corner\n.include {header}\n")
    if cells:
        text = f"* leaf cells\n.include {cells}\n"
    else:
        text = "* leaf cells\n" + "".join(
            f".include {ROOT / 'build' / 'xschem' / (name + '.spice')}\n" for name in RING_CELLS)
    (folder / "cells.spice").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run_deck(deck, folder, label):
    """Run a deck of benches/ in its run folder and return the log."""
    log_path = folder / f"{label}.log"
    progress(f"{label}: running {deck} in {folder}")
    before = time.time()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(BENCHES / deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower()]
    if result.returncode != 0 or problems:
        raise SystemExit(f"{label}: ngspice failed (exit {result.returncode}) {problems[:3]}, "
                         f"see {log_path}")
    cpu, memory = cpu_used()
    progress(f"{label}: done in {time.time() - before:.0f} s, CPU of all runs so far {cpu:.0f} s, "
             f"peak memory {memory:.2f} GB")
    return text


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*([-0-9.eE+]+)", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"no {name} in the ngspice log")
    return float(match.group(1))


def measure_ring(folder, vdd):
    """Tap spacing, impulse sensitivity and the cycle's bias points of the loaded ring."""
    log = run_deck("model_ring.sp", folder, "ring")
    period_guess = printed(log, "period")
    kick_start = printed(log, "start")
    spacing = printed(log, "spacing")
    table = waveform.read_table(folder / "ring.txt", ["v(node0)", "v(node8)", "v(node15)",
                                                      "v(node16)", "v(node31)"])
    half = vdd / 2
    kicks = kick_start + KICK_WIDTH + spacing * np.arange(KICKS)

    # Fit the period and the shifts over the crossings after 8 ns, because the ring's period
    # still moves by about 0.2 ps in its first cycles after release. Rises and falls of node0
    # and of node8, a quarter period on, put a crossing in every window.
    events = []
    for name in ("v(node0)", "v(node8)"):
        for rising in (True, False):
            times = waveform.crossings(table["time"], table[name], half, rising)
            events.append(times[times > 8e-9])
    if events[0].size < 4 or events[0][-1] < kicks[-1] + period_guess:
        raise SystemExit(f"ring: {events[0].size} settled rises of node0, too few for {KICKS} kicks")
    phases, sensitivity, period = noise.kick_sensitivity(events, kicks, KICK_CHARGE, period_guess)
    progress(f"ring: period {period * 1e9:.4f} ns, {period_guess * 1e9:.4f} ns before the kicks")

    # Take the median shift off every kick. Every kick delays the simulated ring by a similar
    # amount whatever its phase, most of which lands where the cell holds its output firmly, so
    # it is taken as the simulator's step control reacting to the kick, not as sensitivity.
    baseline = float(np.median(sensitivity))
    sensitivity = sensitivity - baseline
    progress(f"ring: median shift {baseline * 1e-3:+.3f} ps/fC taken off")
    progress("ring: timing shift per charge at each kick phase, ps/fC: " + " ".join(
        f"{p:.3f}:{h * 1e-3:+.3f}" for p, h in sorted(zip(phases, sensitivity))))

    # bias points over the first settled cycle
    start = events[0][0]
    if start + period > kicks[0]:
        raise SystemExit("ring: no whole settled cycle before the first kick")
    bias = noise.bias_points(table["time"], {name: table[f"v({name})"] for name in
                                             ("node15", "node0", "node31", "node16")},
                             start, period, BIAS_PHASES)
    return period, phases, sensitivity, bias, baseline


def measure_noise(folder, bias):
    """Noise current of a cell's output at each bias point of the cycle."""
    names = {"ina": "node15", "outa": "node0", "inb": "node31", "outb": "node16"}
    lines = ["* bias points over one cycle of cell 0"]
    for k in range(BIAS_POINTS):
        lines.append(".param " + " ".join(f"bias_{port}_{k}={bias[node][k]:.6f}"
                                          for port, node in names.items()))
    (folder / "model_bias.spice").write_text("\n".join(lines) + "\n")
    run_deck("model_noise.sp", folder, "noise")
    spectra = [noise.read_noise(folder / f"noise{k}.txt") for k in range(BIAS_POINTS)]
    frequency = spectra[0][0]
    if any(f.shape != frequency.shape or not np.allclose(f, frequency) for f, _ in spectra):
        raise SystemExit("noise: the bias points have different frequency grids")
    return frequency, np.array([density for _, density in spectra])


def measure_tdc(folder, header, cells, samples, vdd, delta):
    """Each flop's rise and fall boundary in taps, from the TDC read-rule bench on source taps
    spaced as the corner's ring spaces them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    progress(f"tdc: read-rule bench on source taps {delta * 1e12:.2f} ps apart (benches/tdc_read.sp)")

    # Give the deck and its reader the corner's tap spacing, and stretch the reference period
    # with it, so that the samples still walk the lap in quarter taps.
    prepare, parameter = tdc_bench.prepare, tdc_bench.deck_parameter
    stretch = delta / 55e-12

    def prepare_at_spacing(deck, work, *rest, **options):
        path = prepare(deck, work, *rest, **options)
        text = path.read_text()
        for old in (".param delta=55p ", ".param tref=0.89375n "):
            if old not in text:
                raise SystemExit(f"tdc: {deck} no longer holds {old.strip()}")
        text = text.replace(".param delta=55p ", f".param delta={delta * 1e12:.4f}p ")
        text = text.replace(".param tref=0.89375n ", f".param tref={0.89375 * stretch:.6f}n ")
        path.write_text(text)
        return path

    def parameter_at_spacing(deck, name):
        value = parameter(deck, name)
        return value * stretch if name == "tref" else value

    tdc_bench.prepare, tdc_bench.deck_parameter = prepare_at_spacing, parameter_at_spacing
    tdc_bench.TAP_PS = delta * 1e12
    arguments = SimpleNamespace(taps="sources", samples=samples, reuse=False)
    try:
        figures = tdc_bench.read_rule(arguments, folder, Path(header), cells, vdd)
    except tdc_bench.BenchError as error:
        raise SystemExit(f"tdc: {error}")
    finally:
        tdc_bench.prepare, tdc_bench.deck_parameter, tdc_bench.TAP_PS = prepare, parameter, 55.0
    cpu, memory = cpu_used()
    progress(f"tdc: done, CPU of all runs so far {cpu:.0f} s, peak memory {memory:.2f} GB")
    return figures, flop_offsets(folder / "tdc_samples.txt")


def flop_offsets(path):
    """Rise and fall boundary offsets of the 32 flops, less their median, from tdc_samples.txt."""
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 8:
            raise SystemExit(f"{path}: garbled line {line!r}")
        rows.append((float(fields[2]), int(fields[3], 16), float(fields[7])))
    if len(rows) < 64:
        raise SystemExit(f"{path}: {len(rows)} samples, too few for the boundaries")
    ring = np.array([row[0] for row in rows])
    readings = np.array([row[2] for row in rows])
    phases = (ring + tdc.sampling_offset(readings, ring)) % TAPS
    offsets = np.zeros((tdc.CODE_BITS, 2))
    for flop in range(tdc.CODE_BITS):
        bits = [(row[1] >> flop) & 1 for row in rows]
        for side, ideal in enumerate(tdc.ideal_boundaries(flop)):
            try:
                offsets[flop, side] = tdc.decision_boundary(phases, bits, ideal, side == 0)[0]
            except ValueError as error:
                raise SystemExit(f"tdc: flop {flop}: {error}")
    return offsets - np.median(offsets)


def measure_tree(folder, header, cells, delta):
    """Delay from the selected tap to the edge gate's output, in taps (benches/fa_tree.sp)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        deck = tdc_bench.prepare("fa_tree.sp", folder, Path(header), cells)
        deck.write_text(deck.read_text().replace(".param delta=55p",
                                                 f".param delta={delta * 1e12:.3f}p"))
        log = tdc_bench.run_ngspice(deck)
    except tdc_bench.BenchError as error:
        raise SystemExit(f"tree: {error}")
    return printed(log, "gate_rise_ps") * 1e-12 / delta


def ring_budget(frequency, phases, sensitivity, current_psd, period, latency, drift=0.0):
    """Free-running and loop-filtered time-error densities of the ring on the analysis grid."""
    h = noise.periodic_interpolate(phases, sensitivity, BIAS_PHASES)
    free = noise.ring_time_psd(frequency, h, current_psd, WHITE_HARMONIC / period,
                               weights=noise.cycle_weights(BIAS_PHASES))
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    filtered = free.copy()
    filtered[inside] *= noise.loop_high_pass(frequency[inside], latency, drift=drift)
    return free, filtered


def loop_figures(enhanced, taps, delta, reading, edge_delay, starts, grid, ring):
    """Latency, transfer, lock time and jitter of the bit-true loop in one mode.

    ring holds the ring's kick phases, sensitivities, current densities on grid and period.
    """
    label = "product's mode" if enhanced else "PI loop"
    drift = model.DRIFT if enhanced else 0.0

    # latency and the closed-loop transfer
    progress(f"model, {label}: bit-true loop at N = {taps:.3f}, edge delay {edge_delay:.2f} taps")
    run = model.simulate(taps, cycles=400, start_position=11.3, edge_delay=edge_delay,
                         tdc=reading, enhanced=enhanced)
    if enhanced and not run.rule_on[-200:].all():
        raise SystemExit("model: the word rule is off in the last 200 samples of the locked run")
    latency = float(model.latency_cycles(run)[-200:].mean())
    bandwidth, peaking = model.bandwidth_and_peaking(latency=latency, drift=drift)

    # cold start from every start phase
    progress(f"model, {label}: cold start from {len(starts)} start phases")
    cycles = noise.lock_time_cycles(taps, starts, reading, edge_delay, cycles=LOCK_HORIZON,
                                    enhanced=enhanced)
    never = sum(value is None for value in cycles)
    if never:
        # a start that never locks is held to the end of its run, which the row then judges
        progress(f"model, {label}: {never} of {len(cycles)} start phases do not lock within "
                 f"{LOCK_HORIZON} cycles")
        lock_cycles = LOCK_HORIZON
    else:
        lock_cycles = max(cycles)
        progress(f"model, {label}: locked flag after {min(cycles)} to {lock_cycles} reference "
                 f"cycles")

    # TDC quantization at the measured N and over its fraction, closest to whole and half N
    fractions = np.concatenate([centre + sign * FRACTION_OFFSETS for centre in (0.0, 0.5, 1.0)
                                for sign in (-1, 1)] + [np.array([0.25, 0.75])])
    fractions = np.unique(fractions[(fractions > 0) & (fractions < 1)])
    progress(f"model, {label}: TDC wander at N and at {fractions.size} fractions of N")
    wander = noise.tdc_wander(taps, delta, tdc_reading=reading, edge_delay=edge_delay,
                              enhanced=enhanced)
    rj_tdc_here = noise.periodogram_rms(wander["frequency"], wander["density"], *BAND)
    worst = (rj_tdc_here, taps, wander)
    for fraction in fractions:
        trial = np.floor(taps) + fraction
        result = noise.tdc_wander(trial, delta, tdc_reading=reading, edge_delay=edge_delay,
                                  enhanced=enhanced)
        value = noise.periodogram_rms(result["frequency"], result["density"], *BAND)
        if value > worst[0]:
            worst = (value, trial, result)
    progress(f"model, {label}: worst TDC wander {worst[0] * 1e12:.2f} ps at N = {worst[1]:.4f}")

    # ring device noise through the loop
    phases, sensitivity, baseline, psd_grid, period = ring
    free, filtered = ring_budget(grid, phases, sensitivity, psd_grid, period, latency, drift)
    _, kept = ring_budget(grid, phases, sensitivity + baseline, psd_grid, period, latency, drift)
    rj_ring = noise.band_rms(grid, filtered, *BAND)
    return {
        "latency_cycles": latency,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "lock_cycles": lock_cycles,
        "lock_time_us": lock_cycles / REFERENCE * 1e6,
        "rj_ring_free_ps": noise.band_rms(grid, free, *BAND) * 1e12,
        "rj_ring_ps": rj_ring * 1e12,
        "rj_ring_median_kept_ps": noise.band_rms(grid, kept, *BAND) * 1e12,
        "rj_tdc_ps": worst[0] * 1e12,
        "rj_tdc_at_n_ps": rj_tdc_here * 1e12,
        "rj_tdc_worst_n": worst[1],
        "rj_ps": float(np.hypot(rj_ring, worst[0])) * 1e12,
        "dj_rms_ps": wander["dj_rms_s"] * 1e12,
        "dj_pp_ps": wander["dj_pp_s"] * 1e12,
    }, (free, filtered, worst)


def plot(path, corner, frequency, free, filtered, wander, rates):
    """Phase noise at the 300 MHz output by source."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    carrier = 2 * np.pi * 300e6
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    keep = (frequency >= 1e4) & (frequency <= 5e7)
    axes.semilogx(frequency[keep], 10 * np.log10(carrier**2 * free[keep] / 2), label="ring, free running")
    axes.semilogx(frequency[keep], 10 * np.log10(carrier**2 * filtered[keep] / 2), label="ring in the loop")
    band = (wander["frequency"] >= BAND[0]) & (wander["frequency"] <= BAND[1])
    axes.semilogx(wander["frequency"][band],
                  10 * np.log10(carrier**2 * wander["density"][band] / 2 + 1e-30),
                  label="TDC quantization", alpha=0.7)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 300 MHz (dBc/Hz)")
    axes.set_title(f"LETFA phase noise by source, {corner}, model ({rates})", fontsize=9)
    axes.set_ylim(-180, -60)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    progress(f"plot written to {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="one netlist of the leaf cells (default: build/xschem)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--tdc-samples", type=int, default=128)
    parser.add_argument("--start-phases", type=int, default=64)
    parser.add_argument("--plot", default=None, help="PNG of the phase noise by source")
    args = parser.parse_args()
    if args.vdd is None:
        args.vdd = float(os.environ.get("SIGNOFF_VDD", SUPPLY.get(args.corner, 1.8)))
    header = Path(args.header or ROOT / "build" / f"header_{args.corner}.spice").resolve()
    cells = Path(args.cells).resolve() if args.cells else None
    for path in [header, cells]:
        if path is not None and not path.is_file():
            raise SystemExit(f"missing {path}: run make")
    workdir = Path(args.workdir or ROOT / "build" / "model" / args.corner).resolve()
    try:
        header = cards.shared_header(header, workdir)
    except cards.HeaderError as error:
        raise SystemExit(f"model bench: {error}")
    progress(f"model bench at {args.corner}, {args.vdd} V, work folder {workdir}")

    # ring with its tap loads, kicked
    write_corner(workdir / "ring", header, cells)
    period, phases, sensitivity, bias, baseline = measure_ring(workdir / "ring", args.vdd)
    delta = period / TAPS
    taps = 1 / REFERENCE / delta

    # noise of one cell at the cycle's bias points
    write_corner(workdir / "noise", header, cells)
    frequency, current_psd = measure_noise(workdir / "noise", bias)

    # TDC boundaries and the tree's delay
    tdc_figures, offsets = measure_tdc(workdir / "tdc", header, cells, args.tdc_samples,
                                      args.vdd, delta)
    reading = noise.MeasuredTdc(noise.boundary_offsets(offsets))
    edge_delay = measure_tree(workdir / "tree", header, cells, delta)
    cpu, memory = cpu_used()
    progress(f"block runs done: {cpu:.0f} s of CPU, peak memory {memory:.2f} GB")

    # The product's mode (calibrating start, drift integrator and word rule) gives the rows,
    # and the plain PI loop is printed beside it for comparison.
    starts = (np.arange(args.start_phases) + 0.37) * TAPS / args.start_phases
    grid = np.geomspace(frequency[0], frequency[-1], 400)
    psd_grid = np.array([np.exp(np.interp(np.log(grid), np.log(frequency), np.log(row + 1e-300)))
                         for row in current_psd])
    ring = (phases, sensitivity, baseline, psd_grid, period)
    product, (free, filtered, worst) = loop_figures(True, taps, delta, reading, edge_delay,
                                                    starts, grid, ring)
    plain, _ = loop_figures(False, taps, delta, reading, edge_delay, starts, grid, ring)

    if args.plot:
        plot(args.plot, args.corner, grid, free, filtered, worst[2],
             f"{delta * 1e12:.1f} ps a tap, TDC at N = {worst[1]:.3f}, product's mode")

    cpu, memory = cpu_used()
    progress("Every figure below comes from the bit-true model fed by this corner's block runs "
             "(schematic).")
    progress("The loop figures are for the product's mode, with the calibrating start, the drift "
             f"integrator at {model.DRIFT_GAIN}/{2**model.DRIFT_SHIFT} of Ki and the word rule. "
             "Those ending in _pi are for the plain PI loop.")
    progress("rj_ps and rj_ps_pi are estimates from simulated sensitivities and device noise: "
             "ngspice's devices are silent in transient.")
    figures = {
        "delta_ps": delta * 1e12,
        "taps_per_reference": taps,
        "edge_delay_taps": edge_delay,
        "tdc_read_errors": tdc_figures["tdc_read_errors"],
        "tdc_largest_boundary_offset_taps": float(np.max(np.abs(offsets))),
        "isf_peak_ps_per_fc": float(np.max(np.abs(sensitivity))) * 1e-3,
        "isf_mean_ps_per_fc": float(np.mean(sensitivity)) * 1e-3,
        "isf_median_taken_off_ps_per_fc": baseline * 1e-3,
        "drift_gain_of_ki": model.DRIFT,
        **product,
        **{f"{name}_pi": value for name, value in plain.items()},
        "cpu_s": cpu,
        "memory_gb": memory,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        raise SystemExit(f"model bench failed: {error}")
