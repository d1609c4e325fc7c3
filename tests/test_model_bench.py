# Model bench reader tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model as bench  # noqa: E402
from letfa import tdc  # noqa: E402


def write_samples(path, late_flop=None, late=0.0):
    """Quarter-tap walk over two laps, read by an ideal TDC with one flop late."""
    lines = ["sample time_ns ring_taps code lap0 lap16 f R"]
    for i, ring in enumerate(np.arange(256) * 16.25 + 0.13):
        code = tdc.ideal_code(ring)
        if late_flop is not None:
            code &= ~(1 << late_flop)
            code |= tdc.ideal_code(ring - late) & (1 << late_flop)
        reading = np.floor(2 * ring) / 2 % 2048
        lines.append(f"{i} {i:.4f} {ring:.3f} {code:08x} 0 0 1 {reading:.1f}")
    path.write_text("\n".join(lines) + "\n")


def test_flop_offsets_ideal_and_late(tmp_path):
    path = tmp_path / "tdc_samples.txt"
    write_samples(path)
    assert np.max(np.abs(bench.flop_offsets(path))) <= 0.125

    # flop 20 reads 0.6 tap late on both edges
    write_samples(path, late_flop=20, late=0.6)
    offsets = bench.flop_offsets(path)
    assert offsets[20] == pytest.approx([0.6, 0.6], abs=0.13)
    assert np.max(np.abs(np.delete(offsets, 20, axis=0))) <= 0.125


def test_flop_offsets_garbled_fails(tmp_path):
    path = tmp_path / "tdc_samples.txt"
    write_samples(path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        bench.flop_offsets(path)
    with pytest.raises((SystemExit, OSError)):
        bench.flop_offsets(tmp_path / "missing.txt")


def test_loop_figures_in_both_modes():
    # a flat cell noise on an ideal TDC at N = 182
    grid = np.geomspace(1e3, 1e9, 400)
    phases = np.arange(32) / 32
    ring = (phases, 1e3 * np.sin(2 * np.pi * phases), 0.0,
            np.full((bench.BIAS_POINTS, grid.size), 1e-24), 5.5e-9)
    product, _ = bench.loop_figures(True, 182.0, 55e-12, None, 3.0, [3.1, 17.9], grid, ring)
    plain, _ = bench.loop_figures(False, 182.0, 55e-12, None, 3.0, [3.1, 17.9], grid, ring)

    # the product's transfer carries the drift term, the PI loop's does not
    assert 2.83 <= product["latency_cycles"] <= 3.33
    expected = bench.model.bandwidth_and_peaking(latency=product["latency_cycles"],
                                                 drift=bench.model.DRIFT)
    assert product["peaking_db"] == pytest.approx(expected[1], abs=1e-9)
    assert product["peaking_db"] > plain["peaking_db"] + 0.2
    assert abs(product["bandwidth_mhz"] - plain["bandwidth_mhz"]) < 0.05

    # the drift integrator and the rule start with the flag, so the lock time is the same
    assert product["lock_cycles"] == plain["lock_cycles"] < bench.LOCK_HORIZON
    for figures in (product, plain):
        assert figures["rj_ps"] >= figures["rj_tdc_ps"] > 0
        assert figures["rj_ps"] >= figures["rj_ring_ps"] > 0
