# Open-loop flying-adder bench: sub-path nets, stimulus schedule and edge attribution

import sys
from pathlib import Path

import numpy as np
import pytest

from letfa import flying_adder as fa
from letfa import waveform

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402

DELTA = 71e-12
VDD = 1.71


def test_node_names_of_a_path_and_its_sub_paths():
    assert dco.node_name("b", "pclk") == "xlink.xpath_rise.pclk"
    assert dco.node_name("a", "gate", 1) == "xlink.xpath_fall.gate1"
    assert dco.node_name("qb", "lapb2", 0) == "xquad.lapb2_s0"
    assert dco.node_name("qa", "lt5", 1) == "lt5"


def test_every_match_cone_reads_the_sub_path_copy_and_both_counters():
    cells, cones = dco.match_cone(ROOT / "spice" / "letfa_fa_path.spice")
    for j, cone in cones.items():
        assert {"t6", "t7", "t8"} <= cone
        assert any(net.startswith("lap") for net in cone)
    assert {n for c in cones.values() for n in c if n.startswith("lapb")} == {"lapb0", "lapb1", "lapb2"}


def test_start_word_goes_on_the_bus_between_the_load_and_the_start_pulse():
    plan = dco.Plan(7.5e-9, 128, DELTA, "toggle16", 6)
    predicted = plan.predict()
    begin, end = fa.start_pulse(plan.run_position)
    assert predicted["b"][0].position >= end + fa.ADDER_TAPS
    assert plan.run_time() < plan.time(plan.run_position)
    bits = plan.inc_changes("b", predicted)
    times = sorted({t for bit in bits for t, _ in bit[1:]})
    values = []
    for when in times:
        values.append(sum(next(level for t, level in reversed(bit) if t <= when) << n
                          for n, bit in enumerate(bits)))
    changes = [(t, v) for t, v in zip(times, values)]
    assert plan.time(begin) > plan.load_start + dco.LOAD_AFTER[1]
    on_start = [v for t, v in changes if t < plan.time(begin)][-1]
    assert on_start == plan.increments["b"][0]
    clocks = plan.path_clocks(predicted["b"])
    on_first = [v for t, v in changes if t < clocks[0]][-1]
    assert on_first == plan.increments["b"][1]


def test_every_path_clock_takes_its_own_word_at_cn_16():
    plan = dco.Plan(7.5e-9, 128, DELTA, "toggle16", 6)
    predicted = plan.predict()
    for path in fa.PATHS:
        bits = plan.inc_changes(path, predicted)
        times = np.array(sorted({t for bit in bits for t, _ in bit[1:]}))

        def word(when):
            return sum(next(level for t, level in reversed(bit) if t <= when) << n
                       for n, bit in enumerate(bits))

        for n, clock in enumerate(plan.path_clocks(predicted[path])):
            assert word(clock) == plan.increments[path][n + 1]
            # no change within 8 taps either side of the clock
            assert np.all(np.abs(times - clock) > 8 * DELTA)


def test_each_edge_goes_to_the_sub_path_whose_gate_fell_last():
    time = np.linspace(0, 10e-9, 10001)

    def low_pulses(starts):
        level = np.ones_like(time)
        for start in starts:
            level[(time >= start) & (time < start + 0.2e-9)] = 0
        return VDD * level

    table = waveform.Table({"time": time,
                            f"v({dco.node_name('b', 'edgen0')})": low_pulses([1e-9, 5e-9]),
                            f"v({dco.node_name('b', 'edgen1')})": low_pulses([3e-9])})
    edges = [1.02e-9, 3.02e-9, 5.02e-9, 7.02e-9]
    assert dco.fired_subpaths(table, "b", edges, DELTA, VDD) == [0, 1, 0, -1]


def test_trace_targets_are_the_reference_targets():
    sys.path.insert(0, str(ROOT / "tools"))
    import fa_trace
    plan = dco.Plan(7.5e-9, 128, DELTA, "toggle16", 6)
    predicted = plan.predict()
    for path in fa.PATHS:
        codes = fa_trace.targets(plan, path, plan.periods)
        assert [e.target for e in predicted[path]] == codes[:len(predicted[path])]
    assert len(fa_trace.save_list()) == 4 * 3 * fa.WORD_BITS


def test_a_late_output_keeps_its_last_edge_and_counts_a_stray_one():
    expected = [fa.Edge("b", n, 0, 32 * n, n * 32 * DELTA) for n in range(6)]
    lag = 24 * DELTA
    measured = np.array([e.time + lag for e in expected])
    errors, latencies, kept = dco.check_edges("clk_core", measured, expected, DELTA)
    assert errors == 0 and kept.size == 6
    errors, _, _ = dco.check_edges("clk_core", np.append(measured, measured[-1] + 32 * DELTA),
                                   expected, DELTA)
    assert errors == 0
    errors, _, _ = dco.check_edges("clk_core", np.append(measured, measured[-1] + 12 * DELTA),
                                   expected, DELTA)
    assert errors == 1


def test_bench_start_keeps_run_before_the_lap_and_its_own_offset():
    plan = dco.Plan(7.5e-9, 128, DELTA, "toggle16", 6)
    assert plan.run_ring == plan.run_position - dco.RUN_LEAD_TAPS
    assert plan.run_time() == plan.time(plan.run_position - dco.RUN_LEAD_TAPS)
    assert plan.predict()["b"][0].position == int(plan.run_position + dco.START_OFFSET)


def test_clamp_low_word_follows_the_sequencer_clamp():
    # N = 141 at 71 ps and 114 at 88 ps, each word the clamp's floor of N * 2155 / 1024
    assert dco.clamp_low_word(71e-12) == 296 / 16
    assert dco.clamp_low_word(88e-12) == 239 / 16


def test_sequencer_start_puts_the_first_targets_n_half_and_cn_after_run():
    # N = 141 and CN 18.5 give a lead of 89 taps; N = 227 and CN 49 give 162.5
    for case, delta, offsets in (("clamp_low", 71e-12, {"b": 89, "a": 107, "qb": 98, "qa": 116}),
                                 ("w49", 44e-12, {"b": 162, "a": 211, "qb": 187, "qa": 236})):
        plan = dco.Plan(7.5e-9, 128, delta, case, 4, "lead")
        assert plan.run_ring == plan.run_position
        assert plan.run_ring % fa.LAP == dco.RUN_AFTER_LAP
        assert plan.run_time() == plan.time(plan.run_ring)
        predicted = plan.predict()
        for path, offset in offsets.items():
            first = predicted[path][0]
            assert first.position - plan.run_ring == offset
            assert first.subpath == 0 and predicted[path][1].subpath == 1
        _, end = fa.start_pulse(plan.run_position)
        assert end - plan.run_ring == 52


def stimulus_at(bits, when):
    return sum(next(level for t, level in reversed(bit) if t <= when) << n for n, bit in enumerate(bits))


def test_restart_drops_run_between_edges_and_loads_fresh_first_targets():
    plan = dco.Plan(7.5e-9, 128, DELTA, "clamp_low", 4, "restart")
    predicted = plan.predict()
    plan.add_restart(predicted)
    restarted = plan.predict_restart()
    drop = plan.restart["drop"]
    assert predicted["b"][dco.RESTART_EDGE].time < drop < predicted["qb"][dco.RESTART_EDGE].time
    assert plan.restart["run_ring"] % fa.LAP == dco.RUN_AFTER_LAP
    again = plan.restart_time()
    assert again > plan.restart["load_start"] + dco.LOAD_AFTER[1] + dco.LOAD_WIDTH
    assert restarted["b"][0].position - plan.restart["run_ring"] == 89
    assert restarted["b"][0].time > again

    # both loads and the start pulse of the restart take their own codes
    bits = plan.inc_changes("qa", predicted, restarted)
    for bit in bits:
        assert [t for t, _ in bit] == sorted(t for t, _ in bit)
    load_start = plan.restart["load_start"]
    loads = plan.restart["loads"]["qa"]
    assert stimulus_at(bits, load_start + dco.LOAD_AFTER[0] + 0.1e-9) == loads[0]
    assert stimulus_at(bits, load_start + dco.LOAD_AFTER[1] + 0.1e-9) == loads[1]
    begin, _ = fa.start_pulse(plan.restart["run_position"])
    assert stimulus_at(bits, plan.time(begin)) == plan.restart["increments"]["qa"][0]
    assert stimulus_at(bits, restarted["qa"][0].time) == plan.restart["increments"]["qa"][1]


def test_reset_nodes_cover_every_run_reset_flop():
    nodes = dco.reset_nodes(fa.PATHS)
    assert len(nodes) == len(set(nodes)) == 2 * 7 + 4 * 1 + 4 * 2 * 10
    for node in ("xlink.startsync0", "xquad.clkp", "xlink.xpath_rise.begun",
                 "xquad.xpath_fall.xsub1.seen", "xlink.xpath_fall.xsub0.g7"):
        assert node in nodes

    # every flop with a reset pin in the pair, path and sub-path netlists, by its Q output
    flops, inside = {}, None
    for name in ("letfa_fa.spice", "letfa_fa_path.spice"):
        text = (ROOT / "spice" / name).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if words and words[0] == ".subckt":
                inside = words[1]
            elif words and "__dfr" in words[-1]:
                flops.setdefault(inside, set()).add(words[8])
    assert flops == {"letfa_fa_pair": set(dco.PAIR_RESETS), "letfa_fa_path": set(dco.PATH_RESETS),
                     "letfa_fa_sub": set(dco.SUB_RESETS)}


def test_first_edges_catch_a_late_edge_and_a_missing_one():
    plan = dco.Plan(7.5e-9, 128, DELTA, "clamp_low", 4, "lead")
    predicted = plan.predict()
    measured = {p: np.array([e.time for e in predicted[p]]) + 1e-9 for p in fa.PATHS}
    assert dco.first_edges("test", plan, predicted, measured, plan.run_ring, plan.loads, DELTA) == 0
    late = dict(measured)
    late["a"] = late["a"].copy()
    late["a"][1] += DELTA
    assert dco.first_edges("test", plan, predicted, late, plan.run_ring, plan.loads, DELTA) == 1
    missing = dict(measured)
    missing["qb"] = missing["qb"][:1]
    assert dco.first_edges("test", plan, predicted, missing, plan.run_ring, plan.loads, DELTA) == 1
    moved = {p: plan.loads[p] for p in fa.PATHS}
    assert dco.first_edges("test", plan, predicted, measured, plan.run_ring - 1, moved, DELTA) == 4


def summary_inputs(skews_ps, errors_taps):
    """Steered clocks 1.3 ns and 1.302 ns on S0, and S1 later by each path's skew."""
    steered, periods, reference = {}, {}, {}
    for path, skew in skews_ps.items():
        steered[(path, 0)] = [1.300e-9, 1.302e-9]
        steered[(path, 1)] = [1.300e-9 + skew * 1e-12, 1.302e-9 + skew * 1e-12]
        periods[path] = [61.0 + e for e in errors_taps[path]]
        reference[path] = [61.0] * len(errors_taps[path])
    return steered, periods, reference


def test_summary_passes_a_matched_path_and_gives_its_figures():
    figures, failures = dco.subpath_summary(*summary_inputs({"b": 1.5}, {"b": [0.1, -0.05, 0.0]}))
    assert failures == []
    mean, spread, count = figures["steered"][("b", 0)]
    assert abs(mean - 1.301e-9) < 1e-15 and abs(spread - 2e-12) < 1e-15 and count == 2
    assert abs(figures["skew_ps"]["b"] - 1.5) < 1e-6
    assert abs(figures["period_error_taps"]["b"][0] - 0.1) < 1e-9 and figures["period_error_taps"]["b"][1] == 0


def test_summary_fails_a_late_second_sub_path_and_an_early_one():
    for skew in (12.0, -12.0):
        figures, failures = dco.subpath_summary(*summary_inputs({"b": skew}, {"b": [0.0]}))
        assert abs(figures["skew_ps"]["b"] - skew) < 1e-6
        assert len(failures) == 1 and "path b" in failures[0]


def test_summary_picks_the_worst_path_in_either_order():
    for order in (("b", "a"), ("a", "b")):
        skews = {p: {"b": 3.0, "a": -5.0}[p] for p in order}
        errors = {p: {"b": [0.2, 0.0], "a": [0.0, -0.1]}[p] for p in order}
        figures, failures = dco.subpath_summary(*summary_inputs(skews, errors))
        assert figures["subpath_skew_ps_max"][1] == "a" and abs(figures["subpath_skew_ps_max"][0] - 5.0) < 1e-6
        value, path, n = figures["period_error_taps_max"]
        assert (path, n) == ("b", 0) and abs(value - 0.2) < 1e-9
        # both paths' skews and path b's period fail
        assert len(failures) == 3


def test_summary_fails_a_short_period_and_leaves_unbound_paths_alone():
    inputs = summary_inputs({"b": 0.0, "qa": 0.0}, {"b": [0.0, -0.16], "qa": [0.3, 0.0]})
    figures, failures = dco.subpath_summary(*inputs)
    assert [f.split("'")[0] for f in failures] == ["path b", "path qa"]
    assert figures["period_error_taps"]["b"] == (figures["period_error_taps"]["b"][0], 1)
    _, failures = dco.subpath_summary(*inputs, bound=["b"])
    assert len(failures) == 1 and failures[0].startswith("path b")


def test_summary_refuses_missing_and_garbled_inputs():
    steered, periods, reference = summary_inputs({"b": 0.0}, {"b": [0.0, 0.0]})
    del steered[("b", 1)]
    with pytest.raises(ValueError, match="S1"):
        dco.subpath_summary(steered, periods, reference)
    steered, periods, reference = summary_inputs({"b": 0.0}, {"b": [0.0, 0.0]})
    steered[("b", 0)] = [float("nan")]
    with pytest.raises(ValueError):
        dco.subpath_summary(steered, periods, reference)
    steered, periods, reference = summary_inputs({"b": 0.0}, {"b": [0.0, 0.0]})
    reference["b"] = [61.0]
    with pytest.raises(ValueError, match="periods"):
        dco.subpath_summary(steered, periods, reference)
    with pytest.raises(ValueError):
        dco.subpath_summary(steered, {}, reference)
    steered, periods, reference = summary_inputs({"b": 0.0}, {"b": [0.0]})
    periods["b"] = []
    reference["b"] = []
    with pytest.raises(ValueError):
        dco.subpath_summary(steered, periods, reference)


def test_group_clocks_must_fall_inside_the_hold():
    laps = np.array([10.0, 42.0]) * DELTA
    clears, releases = np.array([20.0]) * DELTA, np.array([30.0]) * DELTA
    # lap tap clocks are skipped, a group clock at 22 is 2 taps inside the clear, one at 29 is 1
    # tap before the release, and one at 33 comes 3 taps after it
    clocks = np.array([11.0, 22.0, 29.0, 33.0, 43.0]) * DELTA
    found = dco.group_clock_margins(clocks, laps, clears, releases, False, 0.0, 60 * DELTA, DELTA)
    assert [round(m, 6) for m, _ in found] == [2.0, 1.0, -3.0]
    # held from the start with no clear seen, and released from the start
    found = dco.group_clock_margins(np.array([5.0]) * DELTA, laps, [], releases, True, 0.0, 60 * DELTA, DELTA)
    assert [round(m, 6) for m, _ in found] == [5.0]
    found = dco.group_clock_margins(np.array([5.0]) * DELTA, laps, [], releases, False, 0.0, 60 * DELTA, DELTA)
    assert [round(m, 6) for m, _ in found] == [-5.0]


def test_split_checkable_keeps_edges_on_the_measured_ring_and_names_the_others():
    def edge(path, index, position):
        return fa.Edge(path, index, 0, position, 1e-9 + (position - 96) * DELTA)

    predicted = {"b": [edge("b", n, 110 + 30 * n) for n in range(3)],
                 "qa": [edge("qa", n, 125 + 30 * n) for n in range(3)]}
    # ring measured from 96 to 175, last target checked before position 150's time
    kept, missed = dco.split_checkable(predicted, 96, 80, 1e-9 + 54.5 * DELTA)
    assert [e.position for e in kept["b"]] == [110, 140]
    assert [e.position for e in kept["qa"]] == [125]
    reasons = {(e.path, e.index): reason for e, reason in missed}
    assert set(reasons) == {("b", 2), ("qa", 1), ("qa", 2)}
    assert "past the last measured ring position 175" in reasons[("qa", 2)]
    assert "run's end" in reasons[("b", 2)] and "run's end" in reasons[("qa", 1)]


def test_split_checkable_never_keeps_an_edge_after_a_missed_one():
    early = fa.Edge("b", 1, 0, 120, 1e-9)
    late = fa.Edge("b", 0, 0, 200, 2e-9)
    kept, missed = dco.split_checkable({"b": [late, early]}, 96, 80, 5e-9)
    assert kept["b"] == []
    assert [(e.index, reason) for e, reason in missed] == [
        (0, "past the last measured ring position 175"), (1, "after an edge that was not checked")]


def test_report_unchecked_counts_bound_and_unbound_paths(capsys):
    missed = [(fa.Edge("qa", 5, 0, 483, 4e-8), "past the last measured ring position 479"),
              (fa.Edge("b", 5, 0, 470, 4e-8), "past the last measured ring position 469")]
    assert dco.report_unchecked(missed, ["b"]) == (1, 1)
    assert dco.report_unchecked(missed, ["qa"]) == (1, 1)
    assert dco.report_unchecked(missed[:1], ["b", "qa"]) == (1, 0)
    assert dco.report_unchecked([], ["b"]) == (0, 0)
    out = capsys.readouterr().out
    assert "path qa edge 5 at tap 3 lap 15 (position 483) not checked" in out
    assert "edges_unchecked = 0" in out


def test_earlier_frame_needs_the_same_deck_and_netlist(tmp_path):
    source, work = tmp_path / "earlier", tmp_path / "now"
    for folder in (source, work):
        folder.mkdir()
        (folder / "netlist.spice").write_text("* cells\n")
        (folder / "frame.sp").write_text(f".include {folder / 'netlist.spice'}\ncslow0 node0 0 6f\n")
    (source / "frame.txt").write_text("time v(tap0)\n")
    deck = work / "frame.sp"
    assert dco.earlier_frame(work, deck, str(source)) == source / "frame.txt"

    # another node load, another netlist or no table
    deck.write_text(f".include {work / 'netlist.spice'}\ncslow0 node0 0 0f\n")
    assert dco.earlier_frame(work, deck, str(source)) is None
    deck.write_text(f".include {work / 'netlist.spice'}\ncslow0 node0 0 6f\n")
    (work / "netlist.spice").write_text("* other cells\n")
    assert dco.earlier_frame(work, deck, str(source)) is None
    (work / "netlist.spice").write_text("* cells\n")
    (source / "frame.txt").unlink()
    assert dco.earlier_frame(work, deck, str(source)) is None
