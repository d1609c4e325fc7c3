"""Ring and driver bench figures."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from letfa.measure import duty_cycle, tap_spacing
from letfa.waveform import crossings, read_table

TAPS = 32
LAP_TAPS = 8
REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_HEADER = "build/header_tt.spice"


def _mean_over(time, values, start, stop):
    """Return the time average of values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples between {start:.4g} s and {stop:.4g} s")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError(f"a sample between {start:.4g} s and {stop:.4g} s is not a number")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def _edge_time(starts, ends):
    """Return the mean time from each end crossing back to the start crossing just before it."""
    pairs = [end - starts[starts < end][-1] for end in ends if np.any(starts < end)]
    if not pairs:
        raise ValueError("no complete edge between the 20 and 80 percent levels")
    return float(np.mean(pairs))


def rising_events(rises):
    """Merge per-tap rise times into one time-ordered list of (time, tap) pairs."""
    events = [(float(t), k) for k, times in enumerate(rises) for t in times]
    events.sort()
    return np.array([e[0] for e in events]), np.array([e[1] for e in events], dtype=int)


def single_wavefront(tap_numbers):
    """Return True when successive rising taps always advance by exactly one position."""
    if len(tap_numbers) < 2 * TAPS:
        return False
    return bool(np.all(np.diff(tap_numbers) % TAPS == 1))


def spacing_errors(times, tap_numbers, delta):
    """Return each spacing between successive rising taps minus delta, in taps."""
    if not single_wavefront(tap_numbers):
        raise ValueError("tap edges are not one wavefront, spacings are undefined")
    return np.diff(times) / delta - 1.0


def ring_figures(table, settle, release=1e-9):
    """Return the ring bench figures from a table of tap and lap-tap waveforms."""
    time = table["time"]
    vdd = float(np.mean(table["supply"]))
    level = vdd / 2

    # collect rising edges
    rises = [crossings(time, table[f"v(tap{k})"], level, rising=True) for k in range(TAPS)]
    all_times, all_taps = rising_events(rises)
    if all_times.size == 0:
        raise ValueError("no tap rises at all, the ring did not start")

    # Judge the start from the second lap after release on, because the released cell's two
    # outputs leave power-down at different times and the first lap's taps may come out of order.
    start = single_wavefront(all_taps[TAPS:])

    # measure settled laps
    settled = [r[r >= settle] for r in rises]
    delta, position_errors = tap_spacing(settled)
    times, taps = rising_events(settled)
    errors = spacing_errors(times, taps, delta)
    lap_starts = settled[0]
    period = (lap_starts[-1] - lap_starts[0]) / (lap_starts.size - 1)

    # compare lap taps with taps 4j
    lap_errors = []
    lap_offsets = []
    for j in range(LAP_TAPS):
        laps = crossings(time, table[f"v(lt{j})"], level, rising=True)
        reference = settled[4 * j]
        half_lap = period / 2
        laps = laps[(laps >= reference[0] - half_lap) & (laps <= reference[-1] + half_lap)]
        if laps.size == 0:
            raise ValueError(f"lap tap {j} has no rising edge after {settle:.4g} s")
        nearest = reference[np.argmin(np.abs(reference[:, None] - laps[None, :]), axis=0)]
        lap_errors.append(np.max(np.abs(laps - nearest)) / delta)
        lap_offsets.extend((laps - nearest) / delta)

    # time the tap edges between 20 and 80 percent
    tap_rises, tap_falls = [], []
    for k in range(TAPS):
        keep = time >= settle
        tap = table[f"v(tap{k})"][keep]
        low_rise = crossings(time[keep], tap, 0.2 * vdd, rising=True)
        high_rise = crossings(time[keep], tap, 0.8 * vdd, rising=True)
        high_fall = crossings(time[keep], tap, 0.8 * vdd, rising=False)
        low_fall = crossings(time[keep], tap, 0.2 * vdd, rising=False)
        tap_rises.append(_edge_time(low_rise, high_rise))
        tap_falls.append(_edge_time(high_fall, low_fall))

    # average supply power over whole laps
    first, last = lap_starts[0], lap_starts[-1]
    ring_power = vdd * _mean_over(time, table["ring_current"], first, last)
    taps_power = vdd * _mean_over(time, table["taps_current"], first, last)

    # hold current before release
    held = vdd * _mean_over(time, table["ring_current"], 0.2 * release, 0.9 * release)

    fundamental = start and abs(period / (TAPS * delta) - 1) < 0.02
    return {
        "delta_ps": delta * 1e12,
        "ring_mhz": 1e-6 / period,
        "ring_period_ns": period * 1e9,
        "period_over_32_delta": period / (TAPS * delta),
        "spacing_error_max_taps": float(np.max(np.abs(errors))),
        "position_error_max_taps": float(np.max(np.abs(position_errors))),
        "lap_tap_error_max_taps": float(max(lap_errors)),
        "lap_tap_offset_mean_taps": float(np.mean(lap_offsets)),
        "tap_rise_20_80_ps": float(max(tap_rises)) * 1e12,
        "tap_fall_80_20_ps": float(max(tap_falls)) * 1e12,
        "power_ring_mw": ring_power * 1e3,
        "power_taps_mw": taps_power * 1e3,
        "power_mw": (ring_power + taps_power) * 1e3,
        "powerdown_ring_uw": held * 1e6,
        "laps_measured": lap_starts.size - 1,
        "first_edge_ns": all_times[0] * 1e9,
        "start_fundamental": int(fundamental),
    }


def buffer_figures(table, settle):
    """Return the figures of a driver or buffer bench from a table of its input and output."""
    time = table["time"]
    vdd = float(np.mean(table["supply"]))
    keep = time >= settle
    time = time[keep]
    output = table["v(out)"][keep]
    source = table["v(in)"][keep]

    # find edges
    rises = crossings(time, output, vdd / 2, rising=True)
    falls = crossings(time, output, vdd / 2, rising=False)
    input_rises = crossings(time, source, vdd / 2, rising=True)
    input_falls = crossings(time, source, vdd / 2, rising=False)
    if rises.size < 3 or falls.size < 3:
        raise ValueError("output has fewer than 3 rising and falling edges")

    # measure 20 to 80 percent edges
    low_rise = crossings(time, output, 0.2 * vdd, rising=True)
    high_rise = crossings(time, output, 0.8 * vdd, rising=True)
    high_fall = crossings(time, output, 0.8 * vdd, rising=False)
    low_fall = crossings(time, output, 0.2 * vdd, rising=False)
    rise = _edge_time(low_rise, high_rise)
    fall = _edge_time(high_fall, low_fall)

    # delay from the input edges
    rise_delay = np.mean([r - input_rises[input_rises < r][-1] for r in rises if np.any(input_rises < r)])
    fall_delay = np.mean([f - input_falls[input_falls < f][-1] for f in falls if np.any(input_falls < f)])

    period = (rises[-1] - rises[0]) / (rises.size - 1)
    power = vdd * _mean_over(time, table["block_current"][keep], rises[0], rises[-1])
    return {
        "frequency_mhz": 1e-6 / period,
        "duty_percent": duty_cycle(rises, falls),
        "input_duty_percent": duty_cycle(input_rises, input_falls),
        "rise_20_80_ps": rise * 1e12,
        "fall_80_20_ps": fall * 1e12,
        "delay_rise_ps": rise_delay * 1e12,
        "delay_fall_ps": fall_delay * 1e12,
        "power_mw": power * 1e3,
    }


def prepare_deck(deck, header, cells, table_path, tap_load="tapload"):
    """Return the deck text with the header, leaf cells, tap load and table path put in."""
    lines = []
    cells_done = False
    loads = 0
    for line in Path(deck).read_text().splitlines():
        line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))
        if line.startswith("xtapload") and line.endswith(" tapload"):
            line = line[: -len("tapload")] + tap_load
            loads += 1
        if line.startswith(".include build/header_"):
            line = f".include {header}"
        elif line.startswith(".include build/xschem/") and cells:
            if cells_done:
                continue
            line, cells_done = f".include {cells}", True
        elif line.startswith("wrdata "):
            fields = line.split()
            fields[1] = str(table_path)
            line = " ".join(fields)
        lines.append(line)
    if tap_load != "tapload" and loads != 32:
        raise ValueError(f"{deck}: {loads} tap loads found where 32 were to take {tap_load}")
    return "\n".join(lines) + "\n"


def run_deck(deck, header, cells, workdir, tap_load="tapload"):
    """Run one deck through ngspice from the repository root and return its table."""
    table_path = Path(workdir) / "table.txt"
    deck_path = Path(workdir) / Path(deck).name
    deck_path.write_text(prepare_deck(REPOSITORY / deck, header, cells, table_path, tap_load))
    log_path = Path(workdir) / "ngspice.log"

    # Run with the kit's spinit as the only .spiceinit, because its nf handling (ngbehavior hsa)
    # moves multi-finger devices and a file in HOME may say otherwise.
    spinit = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "ngspice", "spinit")
    if not spinit.is_file():
        raise RuntimeError(f"kit spinit not found at {spinit}")
    shutil.copy(spinit, Path(workdir) / ".spiceinit")
    environment = dict(os.environ, HOME=str(workdir))

    print(f"running ngspice on {deck} with {header}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=REPOSITORY, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    problems = [line for line in log_path.read_text().splitlines()
                if "error" in line.lower() or "fatal" in line.lower()]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): {problems[:10]}")
    return read_table(table_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ring or driver bench and print its figures.")
    parser.add_argument("bench", choices=["ring", "driver", "refbuf"])
    parser.add_argument("--header", default=os.environ.get("LETFA_HEADER", DEFAULT_HEADER))
    parser.add_argument("--cells", default=os.environ.get("LETFA_CELLS", ""))
    parser.add_argument("--settle", type=float, default=None, help="seconds before measuring")
    parser.add_argument("--tap-load", choices=["gated", "open"], default="gated",
                        help="eight gated-tree NAND3 inputs a tap, or the earlier four open tree inputs")
    args = parser.parse_args(argv)

    # run and measure
    try:
        with tempfile.TemporaryDirectory(prefix=f"letfa_{args.bench}_") as workdir:
            deck = "benches/ring_refbuf.sp" if args.bench == "refbuf" else f"benches/{args.bench}.sp"
            tap_load = "tapload" if args.tap_load == "gated" else "tapload_open"
            table = run_deck(deck, args.header, args.cells, workdir, tap_load)
            if args.bench == "ring":
                figures = ring_figures(table, 10e-9 if args.settle is None else args.settle)
            else:
                figures = buffer_figures(table, 3e-9 if args.settle is None else args.settle)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{args.bench} bench failed: {error}", file=sys.stderr)
        return 1

    print(f"{args.bench} bench done")
    if args.bench == "ring":
        print(f"tap load = {args.tap_load}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
