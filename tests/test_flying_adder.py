"""Bit-true flying adder tests."""

import numpy as np
import pytest

from letfa import flying_adder as fa

DELTA = 55e-12
RUN = 64
# two laps for the start pulse and the adder, then 20 taps
FIRST = RUN + 84


def setup(word, start=FIRST + 0.0, h=None, periods=20, sequence=None):
    if h is None:
        h = np.floor(word * 8 + 0.5) / 16
    offsets = {"b": 0.0, "a": word, "qb": h, "qa": word + h}
    loads = {p: (fa.to_code(start + offsets[p]), fa.to_code(2 * word)) for p in fa.PATHS}
    steps = sequence or [fa.to_code(2 * word)] * (periods + 2)
    increments = {p: list(steps) for p in fa.PATHS}
    return loads, increments


def run(word, periods=20, **kwargs):
    loads, increments = setup(word, periods=periods, **kwargs)
    times = fa.ring_times(0, 32 * 200, DELTA)
    return fa.predict_edges(times, 0, RUN, loads, increments, periods)


def positions(edges):
    return np.array([e.position for e in edges])


def test_whole_word_gives_exact_period():
    edges = run(30.0)
    for path in fa.PATHS:
        assert set(np.diff(positions(edges[path]))) == {60}
    assert np.all(positions(edges["a"]) - positions(edges["b"]) == 30)
    assert edges["b"][0].position == FIRST


def test_half_tap_word_alternates():
    edges = run(30.25)
    steps = np.diff(positions(edges["b"]))
    assert set(steps) == {60, 61}
    assert np.all(steps[1:] != steps[:-1])
    assert np.mean(steps) == pytest.approx(60.5, abs=0.03)


def test_quarter_fraction_pattern():
    edges = run(30.3125, periods=32)
    steps = np.diff(positions(edges["b"]))
    assert set(steps) == {60, 61}
    assert np.count_nonzero(steps == 61) == 19
    assert np.count_nonzero(steps == 60) == 12


def test_quadrature_offset_takes_half_word():
    edges = run(30.0)
    assert np.all(positions(edges["qb"]) - positions(edges["b"]) == 15)
    assert np.all(positions(edges["qa"]) - positions(edges["b"]) == 45)


def test_edges_wrap_past_256_taps():
    edges = run(40.0, periods=12)
    b = positions(edges["b"])
    assert b[-1] > 3 * 256
    assert set(np.diff(b)) == {80}
    for e in edges["b"]:
        assert e.position % 256 == fa.target_tap(e.target)
        assert e.tap == e.position % 32 and e.lap == e.position // 32


def test_times_follow_the_taps():
    times = 1e-9 + DELTA * np.arange(32 * 100) + 1e-12 * np.sin(np.arange(32 * 100))
    loads, increments = setup(24.0)
    edges = fa.predict_edges(times, 0, RUN, loads, increments, 8)
    for e in edges["a"]:
        assert e.time == times[e.position]


def test_toggled_word_keeps_offsets():
    sequence = [fa.to_code(2 * (32.0 if n % 2 == 0 else 31.9375)) for n in range(30)]
    edges = run(31.9375, sequence=sequence)
    b = positions(edges["b"])
    assert np.all(positions(edges["a"]) - b >= 31)
    assert np.all(positions(edges["a"]) - b <= 32)
    assert set(np.diff(b)) <= {63, 64}


def test_start_word_and_edge_words_set_later_steps():
    # The start pulse's word sets T2 - T1, and the word taken at edge k sets T(k+3) - T(k+2).
    loads, increments = setup(30.0)
    increments["b"][0] = fa.to_code(62.0)
    increments["b"][2] = fa.to_code(58.0)
    times = fa.ring_times(0, 32 * 100, DELTA)
    edges = fa.predict_edges(times, 0, RUN, loads, increments, 6)
    assert list(np.diff(positions(edges["b"]))) == [60, 62, 60, 58, 60]


def test_sub_paths_take_the_edges_in_turn():
    loads, increments = setup(30.25)
    increments["a"][3] = fa.to_code(61.0)
    times = fa.ring_times(0, 32 * 200, DELTA)
    edges = fa.predict_edges(times, 0, RUN, loads, increments, 12)
    for path in fa.PATHS:
        assert [e.subpath for e in edges[path]] == [n % 2 for n in range(12)]
        targets = [e.target for e in edges[path]]
        steps = [(b - a) % 4096 for a, b in zip(targets, targets[1:])]
        assert steps[0] == loads[path][1]
        assert steps[1:] == [increments[path][n] for n in range(len(steps) - 1)]
        for e in edges[path]:
            assert e.position % 256 == fa.target_tap(e.target)


def test_start_pulse_follows_the_first_lap_tap_0_after_run():
    assert fa.start_pulse(64) == (80, 88)
    assert fa.start_pulse(65) == (112, 120)
    assert fa.start_pulse(95) == (112, 120)


def test_first_target_waits_for_the_start_pulse_and_adder():
    # The pulse ends at position 88 and the adder needs 16 taps more.
    with pytest.raises(ValueError, match="start pulse"):
        run(30.0, start=RUN + 39.0)
    edges = run(30.0, start=RUN + 40.0)
    assert edges["b"][0].position == RUN + 40
    with pytest.raises(ValueError, match="start pulse"):
        loads, increments = setup(30.0, start=RUN + 40.0)
        fa.predict_edges(fa.ring_times(0, 32 * 100, DELTA), 0, RUN + 1, loads, increments, 4)


def test_second_sub_path_needs_its_arming():
    # T1 is 21 taps after T0 and its flop is clocked 16 taps after T0, before the arming.
    with pytest.raises(ValueError, match="armed"):
        run(10.5, start=FIRST + 0.0)
    edges = run(16.0, start=FIRST + 0.0)
    assert set(np.diff(positions(edges["b"]))) == {32}


def test_sub_path_settling_window():
    # A short start word leaves S0 38 taps from T0 to T2, and its flop 31 to 34 of them.
    loads, increments = setup(15.0)
    increments["b"][0] = fa.to_code(8.0)
    times = fa.ring_times(0, 32 * 100, DELTA)
    with pytest.raises(ValueError, match="settling window"):
        fa.predict_edges(times, 0, RUN, loads, increments, 4)


def test_rejects_bad_codes():
    with pytest.raises(ValueError):
        fa.to_code(1.03)
    with pytest.raises(ValueError):
        fa.target_tap(4096)
    with pytest.raises(ValueError):
        fa.target_tap(-1)


def test_rejects_bad_inputs():
    times = fa.ring_times(0, 32 * 100, DELTA)
    loads, increments = setup(30.0)
    with pytest.raises(ValueError):
        fa.predict_edges(times[::-1], 0, RUN, loads, increments, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, {p: loads[p] for p in ("b", "a")}, increments, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, {p: [5000] * 8 for p in fa.PATHS}, 4)
    with pytest.raises(ValueError):
        fa.predict_edges(times[:300], 0, RUN, loads, increments, 20)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, {p: [960] * 2 for p in fa.PATHS}, 6)


def test_rejects_swapped_paths():
    loads, increments = setup(30.0)
    loads["a"], loads["b"] = loads["b"], loads["a"]
    times = fa.ring_times(0, 32 * 100, DELTA)
    with pytest.raises(ValueError, match="disabled"):
        fa.predict_edges(times, 0, RUN, loads, increments, 4)


def test_rejects_word_too_small_to_settle():
    loads, increments = setup(6.0)
    times = fa.ring_times(0, 32 * 100, DELTA)
    with pytest.raises(ValueError):
        fa.predict_edges(times, 0, RUN, loads, increments, 4)


def test_gate_flop_sits_4_to_7_taps_before_its_target():
    for tap in range(32):
        loads, increments = setup(30.0, start=RUN + 64 + tap)
        times = fa.ring_times(0, 32 * 100, DELTA)
        edge = fa.predict_edges(times, 0, RUN, loads, increments, 1)["b"][0]
        assert edge.position == RUN + 64 + tap


def test_gray_to_binary():
    for value in range(64):
        assert fa.gray_to_binary(fa.gray(value)) == value
    assert fa.gray_to_binary(0b100000) == 63
    with pytest.raises(ValueError):
        fa.gray_to_binary(-1)
    with pytest.raises(ValueError):
        fa.gray_to_binary(1.0)


def ring_rises(laps, start=1e-9, order=range(32)):
    return [start + DELTA * (np.arange(laps) * 32 + k) for k in order]


def test_ring_sequence_orders_positions_from_tap_0():
    rises = ring_rises(4)
    times = fa.ring_sequence(rises, 1e-9 + 5 * DELTA)
    assert times.size == 2 * 32
    assert times[0] == pytest.approx(1e-9 + 32 * DELTA)
    assert np.allclose(np.diff(times), DELTA)


def test_ring_sequence_keeps_crossed_taps_in_their_places():
    rises = ring_rises(3)
    rises[5] = rises[5] + 1.5 * DELTA
    times = fa.ring_sequence(rises, 0.0)
    assert times[5] > times[6]
    assert times[32 + 5] == pytest.approx(1e-9 + (37 + 1.5) * DELTA)


def test_ring_sequence_rejects_a_missing_rise_and_short_input():
    rises = ring_rises(4)
    rises[7] = np.delete(rises[7], 1)
    with pytest.raises(ValueError, match="tap 7"):
        fa.ring_sequence(rises, 0.0)
    with pytest.raises(ValueError):
        fa.ring_sequence(ring_rises(3)[:31], 0.0)
    with pytest.raises(ValueError):
        fa.ring_sequence(ring_rises(1), 1e-9 + DELTA)


def test_ring_sequence_runs_into_the_lap_that_the_end_cut_short():
    rises = ring_rises(3)
    end = 1e-9 + (64 + 10.5) * DELTA
    assert fa.ring_sequence(rises, 0.0).size == 64
    times = fa.ring_sequence(rises, 0.0, end)
    assert times.size == 64 + 11
    assert times[-1] == pytest.approx(1e-9 + 74 * DELTA)
    assert np.allclose(np.diff(times), DELTA)


def test_ring_sequence_stops_the_last_lap_at_a_crossed_tap_not_yet_risen():
    rises = ring_rises(3)
    rises[5] = rises[5] + 1.5 * DELTA
    times = fa.ring_sequence(rises, 0.0, 1e-9 + (64 + 6.2) * DELTA)
    assert times.size == 64 + 5


def test_ring_sequence_rejects_a_missing_rise_in_the_last_lap_and_an_early_end():
    rises = ring_rises(3)
    rises[3] = rises[3][:2]
    with pytest.raises(ValueError, match="tap 3"):
        fa.ring_sequence(rises, 0.0, 1e-9 + (64 + 20) * DELTA)
    assert fa.ring_sequence(rises, 0.0, 1e-9 + (64 + 4) * DELTA).size == 64 + 3
    with pytest.raises(ValueError, match="before tap 0's last rise"):
        fa.ring_sequence(ring_rises(3), 0.0, 1e-9 + 63 * DELTA)


def test_gate_margins_inside_the_low_half():
    # tree output low from 10 to 26, gate opens at 16, edge at 26
    unit = DELTA
    after, before = fa.gate_margins([26.1 * unit], [16 * unit], [2 * unit, 26 * unit],
                                    [10 * unit])
    assert after[0] == pytest.approx(6 * unit)
    assert before[0] == pytest.approx(10 * unit)


def test_gate_margins_negative_when_gate_opens_on_a_high_tree():
    # gate opens at 8 while the tree output is high until 10: fires at once, margin -2
    unit = DELTA
    after, before = fa.gate_margins([8.2 * unit, 40 * unit], [8 * unit, 33 * unit],
                                    [2 * unit, 26 * unit, 42 * unit], [10 * unit, 34 * unit])
    assert after[0] == pytest.approx(-2 * unit)
    assert before[0] == pytest.approx(18 * unit)
    assert after[1] == pytest.approx(-1 * unit)
    assert before[1] == pytest.approx(9 * unit)


def test_gate_dips_keep_only_the_dips_without_an_edge():
    # an edge pulse from 10 to 12 taps with its edge at 11, a partial dip to 1.06 V at 30 and
    # a runt to 0.2 V at 50; the first dip lies before begin
    unit = DELTA
    time = np.arange(0, 60, 0.25) * unit
    values = np.full(time.size, 1.71)
    for centre, depth in ((3, 0.1), (11, 0.0), (30, 1.06), (50, 0.2)):
        values[np.abs(time / unit - centre) < 1] = depth
    dips = fa.gate_dips(time, values, [11 * unit], 0.9 * 1.71, 5 * unit, 3 * unit)
    assert [round(v, 2) for v, _ in dips] == [1.06, 0.2]
    assert dips[1][1] == pytest.approx(49.25 * unit)


def test_gate_dips_count_a_dip_that_ends_with_the_run():
    unit = DELTA
    time = np.arange(0, 10, 0.5) * unit
    values = np.where(time > 8 * unit, 0.5, 1.8)
    assert fa.gate_dips(time, values, [], 1.62, 0.0, unit) == [(0.5, pytest.approx(8.5 * unit))]


def test_gate_dips_leave_out_a_dip_that_starts_after_the_window():
    # the next edge's dip starts at 8.5 taps, after the window's end at 8 taps
    unit = DELTA
    time = np.arange(0, 10, 0.5) * unit
    values = np.where(time > 8 * unit, 0.5, 1.8)
    assert fa.gate_dips(time, values, [], 1.62, 0.0, unit, 8 * unit) == []
    assert len(fa.gate_dips(time, values, [], 1.62, 0.0, unit, 8.5 * unit)) == 1


def test_gate_margins_reject_missing_events():
    with pytest.raises(ValueError, match="no gate opening"):
        fa.gate_margins([1e-9], [2e-9], [0.5e-9], [0.2e-9])
    with pytest.raises(ValueError, match="never rose"):
        fa.gate_margins([3e-9], [2e-9], [0.5e-9], [1e-9])


def test_match_times_finds_a_late_edge_and_a_missing_one():
    expected = 1e-9 * np.arange(1, 9)
    measured = expected + 0.4e-9
    measured[5] += 8 * DELTA
    latencies, wrong, unmatched = fa.match_times(measured, expected, DELTA / 2)
    assert np.median(latencies) == pytest.approx(0.4e-9)
    assert wrong == [5] and unmatched == 0
    latencies, wrong, unmatched = fa.match_times(measured[:6], expected, DELTA / 2)
    assert unmatched == 2 and latencies.size == 6
    _, _, unmatched = fa.match_times(np.append(measured, 20e-9), expected, DELTA / 2)
    assert unmatched == 1
    with pytest.raises(ValueError):
        fa.match_times(measured, expected, 0)


def test_smallest_word_is_set_by_the_arming():
    # Each sub-path has 4 CN - 7 taps to settle, so at CN 15 the arming of S1 binds first.
    edges = run(15.0)
    assert set(np.diff(positions(edges["b"]))) == {30}
    with pytest.raises(ValueError, match="armed"):
        run(13.0)


# match cone, cause tracing and hold release

CELLS_TEXT = """* two cells and a flop
.subckt other a y vdd vss
xn a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends
.subckt letfa_fa_path t0 lap0 vdd vss
xt0 pclk d0 vss vss vdd vdd t0 sky130_fd_sc_hd__dfxtp_1
xwant t0 x vss vss vdd vdd want sky130_fd_sc_hd__xor2_1 $ comment
xeq want
+ lap0 vss vss vdd vdd eq sky130_fd_sc_hd__xnor2_1
xm t0 eq vss vss vdd vdd match0 sky130_fd_sc_hd__and2_1
xx t0 vss vss vdd vdd x sky130_fd_sc_hd__inv_1
.ends
"""
NS = 1e-9


def test_read_cells_takes_gates_and_leaves_flops():
    cells = fa.read_cells(CELLS_TEXT, "letfa_fa_path")
    assert cells == {"want": ["t0", "x"], "eq": ["want", "lap0"], "match0": ["t0", "eq"],
                     "x": ["t0"]}
    assert fa.cone(["match0"], cells) == {"match0", "t0", "eq", "want", "x", "lap0"}


def test_read_cells_rejects_missing_subcircuit_and_bad_cell():
    with pytest.raises(ValueError):
        fa.read_cells(CELLS_TEXT, "letfa_missing")
    with pytest.raises(ValueError):
        fa.read_cells(CELLS_TEXT.replace("xx t0 vss", "xx t0 t0 vss"), "letfa_fa_path")


def trace_case(target_time, lap_time):
    cells = fa.read_cells(CELLS_TEXT, "letfa_fa_path")
    events = {"t0": [target_time], "x": [target_time + 0.05 * NS], "lap0": [lap_time],
              "want": [target_time + 0.1 * NS], "eq": [max(target_time + 0.1 * NS, lap_time) + 0.2 * NS],
              "match0": [max(target_time + 0.1 * NS, lap_time) + 0.35 * NS]}
    sources = {"t0": "target", "lap0": "lap"}
    return cells, events, sources


def test_cause_follows_the_input_that_crossed_last():
    cells, events, sources = trace_case(1.0 * NS, 1.5 * NS)
    assert fa.cause("match0", events["match0"][0], events, cells, sources, 1 * NS) == "lap"
    cells, events, sources = trace_case(1.5 * NS, 1.0 * NS)
    assert fa.cause("match0", events["match0"][0], events, cells, sources, 1 * NS) == "target"
    assert fa.cause("match0", events["match0"][0], events, cells, sources, 0.01 * NS) is None


def test_cause_rejects_missing_crossings_and_undriven_nets():
    cells, events, sources = trace_case(1.0 * NS, 1.5 * NS)
    del events["lap0"]
    with pytest.raises(ValueError):
        fa.cause("match0", 2 * NS, events, cells, sources, 1 * NS)
    cells, events, sources = trace_case(1.0 * NS, 1.5 * NS)
    with pytest.raises(ValueError):
        fa.cause("match0", 2 * NS, events, cells, {"t0": "target"}, 1 * NS)


def test_last_change_keeps_the_kind_asked_for():
    # A target change at 1 ns and a lap change at 3 ns each reach match0.
    cells = fa.read_cells(CELLS_TEXT, "letfa_fa_path")
    events = {"t0": [1.0 * NS], "x": [1.05 * NS], "want": [1.1 * NS], "lap0": [3.0 * NS],
              "eq": [1.3 * NS, 3.2 * NS], "match0": [1.45 * NS, 3.35 * NS]}
    sources = {"t0": "target", "lap0": "lap"}
    nets = sorted(events)
    target = fa.last_change(nets, 0.5 * NS, 5 * NS, "target", events, cells, sources, 1 * NS)
    lap = fa.last_change(nets, 0.5 * NS, 5 * NS, "lap", events, cells, sources, 1 * NS)
    assert target == pytest.approx(1.45 * NS)
    assert lap == pytest.approx(3.35 * NS)
    assert fa.last_change(nets, 2 * NS, 5 * NS, "target", events, cells, sources, 1 * NS) is None


def test_hold_margins_sign_and_clock_fallback():
    edges = [10 * NS, 20 * NS]
    clocks = [11 * NS, 21 * NS]
    releases = [13 * NS, 23 * NS]
    margins = fa.hold_margins(edges, clocks, releases, [12.5 * NS, 23.2 * NS])
    assert margins == pytest.approx([0.5 * NS, -0.2 * NS])
    margins = fa.hold_margins(edges[::-1], clocks, releases, [23.2 * NS, 12.5 * NS])
    assert margins == pytest.approx([-0.2 * NS, 0.5 * NS])
    assert fa.hold_margins(edges[:1], clocks, releases, [None]) == pytest.approx([2 * NS])


def test_hold_margins_reject_missing_release_and_count():
    with pytest.raises(ValueError):
        fa.hold_margins([10 * NS], [11 * NS], [9 * NS], [10.5 * NS])
    with pytest.raises(ValueError):
        fa.hold_margins([10 * NS], [11 * NS], [13 * NS], [])


def depth(net, cells, memo=None):
    """Return the gates from a source to net along the longest path."""
    memo = {} if memo is None else memo
    if net not in cells:
        return 0
    if net not in memo:
        memo[net] = 1 + max(depth(n, cells, memo) for n in cells[net] if n not in ("vdd", "vss"))
    return memo[net]


def test_replica_is_as_deep_as_the_deepest_match():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "spice" / "letfa_fa_path.spice").read_text()
    cells = fa.read_cells(text, "letfa_fa_sub")
    deepest = max(depth(f"match{j}", cells) for j in range(8))
    assert deepest >= 4
    assert depth("settled", cells) >= deepest


def test_second_sub_path_is_armed_by_the_first_sub_paths_gate():
    from pathlib import Path
    import re
    text = (Path(__file__).resolve().parents[1] / "spice" / "letfa_fa_path.spice").read_text()
    lines = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            lines[words[0]] = words
    assert lines["xarmclock"][1] == "gate0" and lines["xarmclock"][-1].endswith("buf_1")
    assert lines["xbegun"][1:4] == ["armclock", "vdd", "runl"]
    assert lines["xarmed1"][1:3] == ["begun", "runl"]
    assert lines["xsub0"][-7:-3] == ["runl", "enable", "gate0", "edgen0"]
    assert lines["xsub1"][-7:-3] == ["armed1", "enable", "gate1", "edgen1"]
    # the gate port is the net that opens the edge's NAND3
    assert re.search(r"^xedge gate tree enable .* edgen sky130_fd_sc_hd__nand3_1", text, re.M)


def test_registered_lap_bit_is_bit_2_of_the_next_count():
    from pathlib import Path
    import re
    text = (Path(__file__).resolve().parents[1] / "spice" / "letfa_fa.spice").read_text()
    gates = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x") and words[-1].endswith(("xor2_1", "and2_1")):
            gates[words[-2]] = (words[-1][-6:-3], words[1], words[2])

    def value(net, nets):
        if net in nets:
            return nets[net]
        kind, a, b = gates[net]
        x, y = value(a, nets), value(b, nets)
        return x ^ y if kind == "xor" else x & y

    for name in ("0", "16"):
        for count in range(64):
            gray = fa.gray(count)
            nets = {f"cnt{name}_{bit}": (gray >> bit) & 1 for bit in range(6)}
            assert value(f"next{name}_2", nets) == ((count + 1) >> 2) & 1
            assert value(f"b{name}_2", nets) == (count >> 2) & 1


def lap_case(match_moves=True):
    cells = fa.read_cells(CELLS_TEXT, "letfa_fa_path")
    events = {"t0": [1.0 * NS, 5.0 * NS], "x": [1.05 * NS, 5.05 * NS], "want": [1.1 * NS, 5.1 * NS],
              "lap0": [3.0 * NS], "eq": [1.3 * NS, 3.2 * NS, 5.3 * NS],
              "match0": [1.45 * NS, 3.35 * NS, 5.45 * NS] if match_moves else [1.45 * NS, 5.45 * NS]}
    events["match0"].append(5.2 * NS)
    events["match0"].sort()
    return cells, events, {"t0": "target", "lap0": "lap"}


def test_gate_delays_count_only_the_driver():
    cells, events, _ = lap_case()
    delays = fa.gate_delays("match0", "eq", events, cells, 1 * NS)
    # 5.2 ns follows t0 (5.0 ns) after eq's last crossing, and 5.45 ns follows eq (5.3 ns).
    assert delays == pytest.approx([0.15 * NS, 0.15 * NS, 0.15 * NS])
    with pytest.raises(ValueError):
        fa.gate_delays("match0", "lap0", events, cells, 1 * NS)


def test_lap_slack_at_the_output_or_through_the_last_gate():
    cells, events, sources = lap_case()
    nets = sorted(fa.cone(["match0"], cells))
    slack = fa.lap_slack([3.5 * NS, 3.3 * NS], nets, "match0", 1 * NS, 0.5 * NS, 0.2 * NS, events,
                         cells, sources, 1 * NS)
    assert slack == pytest.approx([0.15 * NS, -0.05 * NS])
    cells, events, sources = lap_case(match_moves=False)
    slack = fa.lap_slack([3.5 * NS], nets, "match0", 1 * NS, 0.5 * NS, 0.2 * NS, events, cells,
                         sources, 1 * NS)
    assert slack == pytest.approx([0.1 * NS])


def test_lap_slack_fails_without_a_lap_change():
    cells, events, sources = lap_case()
    nets = sorted(fa.cone(["match0"], cells))
    with pytest.raises(ValueError):
        fa.lap_slack([8 * NS], nets, "match0", 1 * NS, 0.5 * NS, 0.2 * NS, events, cells, sources,
                     1 * NS)
