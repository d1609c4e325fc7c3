"""Tap loads of the taps select and TDC benches against the flying adder."""

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import taps_select  # noqa: E402

NETLISTS = ["letfa_fa.spice", "letfa_fa_path.spice", "letfa_merge.spice", "letfa_tree32.spice"]
PAIRS = 2
SELECTS = 32
SELECT_PINS = ["s%d" % b for b in range(5)] + ["row%d" % r for r in range(4)] + ["col%d" % c for c in range(8)]


def statements(text):
    """Join continuation lines and drop comments."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line.split("$")[0])
    return [line.split() for line in lines if line.split()]


def read_subcircuits():
    """{name: (ports, [(instance, nets, cell)])} of the flying-adder netlists."""
    circuits = {}
    for name in NETLISTS:
        body = None
        for words in statements((ROOT / "spice" / name).read_text()):
            if words[0] == ".subckt":
                current, body = words[1], []
                circuits[current] = (words[2:], body)
            elif words[0] == ".ends":
                body = None
            elif body is not None and words[0].lower().startswith("x"):
                words = [word for word in words if "=" not in word]
                body.append((words[0], words[1:-1], words[-1]))
    return circuits


def leaf_pins(circuits, cell, net_index):
    """Leaf cell pins reached from one port of a subcircuit, as a Counter of (cell, pin position)."""
    # a gate drawn from transistors counts as a leaf cell
    if cell not in circuits or all(inner.startswith("sky130_fd_pr__") for _, _, inner in circuits[cell][1]):
        return Counter({(cell, net_index): 1})
    ports, body = circuits[cell]
    net = ports[net_index]
    pins = Counter()
    for _, nets, inner in body:
        for position, other in enumerate(nets):
            if other == net:
                pins += leaf_pins(circuits, inner, position)
    return pins


def deck_instances(deck):
    """Top-level subcircuit instances of a bench deck as (instance, nets, cell)."""
    return [(words[0], words[1:-1], words[-1]) for words in statements((ROOT / "benches" / deck).read_text())
            if words[0].lower().startswith("x")]


def deck_loads(circuits, deck, net):
    """Leaf pins on one net of a deck, less the tap buffers that drive it and the TDC."""
    pins = Counter()
    for _, nets, cell in deck_instances(deck):
        if cell in ("letfa_taps", "letfa_tdc"):
            continue
        for position, other in enumerate(nets):
            if other == net:
                pins += leaf_pins(circuits, cell, position)
    return pins


@pytest.fixture(scope="module")
def circuits():
    return read_subcircuits()


@pytest.mark.parametrize("deck", ["taps_select.sp", "tdc_ring.sp"])
@pytest.mark.parametrize("tap", range(32))
def test_every_tap_carries_the_flying_adders_pins(circuits, deck, tap):
    ports = circuits["letfa_fa_pair"][0]
    adder = Counter()
    for _ in range(PAIRS):
        adder += leaf_pins(circuits, "letfa_fa_pair", ports.index("tap%d" % tap))
    assert adder == Counter({("letfa_tapnand3", 2): 8})
    assert deck_loads(circuits, deck, "tap%d" % tap) == adder


def test_tdc_bench_trees_hold_one_select_as_the_predecode_flops_do():
    trees = [nets for _, nets, cell in deck_instances("tdc_ring.sp") if cell == "letfa_tree32"]
    assert len(trees) == 8
    for nets in trees:
        level = dict(zip(SELECT_PINS, [net != "0" for net in nets[32:49]]))
        assert set(nets[32:49]) <= {"0", "vdd_load"}
        select = sum(level["s%d" % b] << b for b in range(5))
        assert [level["row%d" % r] for r in range(4)] == [r == select >> 3 for r in range(4)]
        assert [level["col%d" % c] for c in range(8)] == [c == select & 7 for c in range(8)]


def pulse_levels(deck):
    """Which select sources are high in the middle of each select, from their PULSE cards."""
    sources = {}
    card = re.compile(r"^V(\w+) src_(\w+) 0 PULSE\(0 \{vdd\} \{tstart\+(\d+)\*hold\} \{edge\} \{edge\} "
                      r"\{(\d*)\*?hold-edge\} \{(\d+)\*hold\}\)", re.MULTILINE)
    for _, name, delay, width, period in card.findall((ROOT / "benches" / deck).read_text()):
        delay, width, period = int(delay), int(width or 1), int(period)
        sources[name] = [select >= delay and (select - delay) % period < width for select in range(SELECTS)]
    return sources


def test_taps_bench_steps_every_select_through_every_tree():
    levels = pulse_levels("taps_select.sp")
    assert sorted(levels) == sorted(SELECT_PINS)
    for select in range(SELECTS):
        assert [levels["s%d" % b][select] for b in range(5)] == [bool((select >> b) & 1) for b in range(5)]
        assert [levels["row%d" % r][select] for r in range(4)] == [r == select >> 3 for r in range(4)]
        assert [levels["col%d" % c][select] for c in range(8)] == [c == select & 7 for c in range(8)]

    # each tree's select pins through their own resistor from the shared sources
    resistors = [(words[1], words[2]) for words in statements((ROOT / "benches" / "taps_select.sp").read_text())
                 if words[0].startswith("R") and words[1].startswith("src_")]
    trees = [(name, nets) for name, nets, cell in deck_instances("taps_select.sp") if cell == "letfa_tree32"]
    assert len(trees) == 8
    for _, nets in trees:
        fed = {}
        for pin, net in zip(SELECT_PINS, nets[32:49]):
            fed[pin] = [source for source, node in resistors if node == net]
        assert fed == {pin: ["src_%s" % pin] for pin in SELECT_PINS}


def test_taps_bench_trees_drive_the_sub_paths_edge_gate(circuits):
    _, body = circuits["letfa_fa_sub"]
    expected = [(cell, nets.index("tree")) for _, nets, cell in body if "tree" in nets and cell != "letfa_tree32"]
    instances = deck_instances("taps_select.sp")
    for _, nets, cell in instances:
        if cell == "letfa_tree32":
            output = nets[49]
            loads = [(other_cell, other.index(output)) for _, other, other_cell in instances
                     if output in other and other_cell != "letfa_tree32"]
            assert loads == expected


def test_taps_bench_shares_power_over_the_trees_in_its_deck():
    trees = [cell for _, _, cell in deck_instances(taps_select.DECK) if cell == "letfa_tree32"]
    assert taps_select.TREES == len(trees)
