"""Gated tree netlist tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tools" / "make_flying_adder.py"
GATES = {
    "inv_1": lambda a: not a,
    "and2_1": lambda a, b: a and b,
    "and3_1": lambda a, b, c: a and b and c,
    "nand3_1": lambda a, b, c: not (a and b and c),
    "letfa_tapnand3": lambda a, b, c: not (a and b and c),
}


def generator():
    spec = importlib.util.spec_from_file_location("make_flying_adder", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def subcircuit(text, name):
    """Return (ports, instances) of one subcircuit, each instance as (cell, nets)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.split("$")[0])
    body = None
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports, body = words[2:], []
        elif body is not None and words[:1] == [".ends"]:
            return ports, body
        elif body is not None and words and words[0].startswith("x"):
            body.append((words[-1].replace("sky130_fd_sc_hd__", ""), words[1:-1]))
    raise ValueError("no subcircuit %s" % name)


def evaluate(instances, inputs):
    """Settle the combinational cells of a netlist from the given net values."""
    nets = dict(inputs, vss=False, vdd=True)
    for _ in range(len(instances)):
        for cell, pins in instances:
            if cell in GATES and pins[-1] not in nets:
                arguments = pins[:-5]
                if all(a in nets for a in arguments):
                    nets[pins[-1]] = GATES[cell](*[nets[a] for a in arguments])
    return nets


def test_generated_netlists_match_the_generator():
    module = generator()
    assert (ROOT / "spice" / "letfa_tree32.spice").read_text() == module.tree()
    path = module.adder() + "\n" + module.subpath() + "\n" + module.path()
    assert (ROOT / "spice" / "letfa_fa_path.spice").read_text() == path
    assert (ROOT / "spice" / "letfa_fa.spice").read_text() == module.top()


@pytest.mark.parametrize("select", range(32))
def test_predecode_gates_exactly_tap_select_plus_16(select):
    text = generator().tree()
    _, predecode = subcircuit(text, "letfa_predecode")
    sums = {"sum%d" % (4 + b): bool((select >> b) & 1) for b in range(5)}
    nets = evaluate(predecode, sums)

    # the flops pass their D input
    lines = {}
    for cell, pins in predecode:
        if cell == "dfxtp_1":
            lines[pins[-1]] = nets[pins[1]]
    assert sorted(lines) == sorted(["row%d" % r for r in range(4)] + ["col%d" % c for c in range(8)])
    assert sum(lines.values()) == 2

    # one gate sees its row and column high, and its tap sits on the pin next to ground
    _, tree = subcircuit(text, "letfa_tree32")
    open_gates = [(pins[-1], pins[2]) for cell, pins in tree
                  if cell == "letfa_tapnand3" and lines[pins[0]] and lines[pins[1]]]
    assert open_gates == [("in%d" % select, "tap%d" % ((select + 16) % 32))]


def test_every_tap_has_one_gate_pin_in_each_tree():
    _, tree = subcircuit(generator().tree(), "letfa_tree32")
    taps = sorted(pins[2] for cell, pins in tree if cell == "letfa_tapnand3")
    assert taps == sorted("tap%d" % k for k in range(32))
    assert not [pins for cell, pins in tree if cell == "letfa_tgmux2" and any(p.startswith("tap") for p in pins)]


def test_evaluate_leaves_an_undriven_output_unset():
    nets = evaluate([("and2_1", ["a", "b", "vss", "vss", "vdd", "vdd", "y"])], {"a": True})
    assert "y" not in nets


@pytest.mark.parametrize("group", range(8))
def test_only_the_gate_flop_of_the_registered_group_is_clocked(group):
    _, sub = subcircuit(generator().subpath(), "letfa_fa_sub")
    sums = {"sum%d" % (6 + b): bool((group >> b) & 1) for b in range(3)}
    nets = evaluate(sub, sums)

    # the group flops register one-hot bits on the sub-path clock
    registered = {}
    for cell, pins in sub:
        if cell == "dfxtp_1" and pins[-1].startswith("group"):
            assert pins[0] == "sclk"
            registered[pins[-1]] = nets[pins[1]]
    assert sorted(registered) == ["group%d" % g for g in range(8)]
    assert [g for g, high in registered.items() if high] == ["group%d" % group]

    # gate flop j serves group j + 1 and takes lap tap j through its clock and2
    clocks = {pins[-1]: pins[:2] for cell, pins in sub if cell == "and2_1"}
    flops = [pins for cell, pins in sub if cell == "dfrtp_1" and pins[-1].startswith("g")
             and pins[-1][1:].isdigit()]
    assert len(flops) == 8
    enabled = []
    for pins in flops:
        j = int(pins[-1][1:])
        lap, bit = clocks[pins[0]]
        assert lap == "lt%d" % j and bit == "group%d" % ((j + 1) % 8)
        if registered[bit]:
            enabled.append(j)
    assert enabled == [(group - 1) % 8]


def test_start_flops_stop_clocking_once_the_pulse_has_ended():
    _, pair = subcircuit(generator().top(), "letfa_fa_pair")
    gates = {pins[-1]: pins[:2] for cell, pins in pair if cell == "and2_1"}
    flops = {pins[-1] if cell == "dfrtp_1" else pins[-2]: pins for cell, pins in pair
             if cell in ("dfrtp_1", "dfrbp_1")}
    for flop, lap in (("startsync0", "lt0"), ("startsync1", "lt4"), ("startended", "lt6")):
        assert gates[flops[flop][0]] == [lap, "startopen"]
        assert flops[flop][2] == "runs"
    assert flops["startended"][-1] == "startopen"


def test_merge_puts_each_input_on_top_of_one_stack_and_under_the_other():
    text = (ROOT / "spice" / "letfa_merge.spice").read_text().replace("\n+", " ")
    devices = [line.split()[1:6] for line in text.splitlines() if line.startswith("XM")]
    nmos = [d for d in devices if d[4].endswith("nfet_01v8")]
    pmos = [d for d in devices if d[4].endswith("pfet_01v8")]
    assert len(nmos) == 4 and len(pmos) == 2
    top = sorted(gate for drain, gate, source, _, _ in nmos if drain == "y")
    bottom = sorted(gate for drain, gate, source, _, _ in nmos if source == "vss")
    assert top == bottom == ["a", "b"]
    assert sorted(gate for _, gate, _, _, _ in pmos) == ["a", "b"]
    path = generator().path()
    assert "xedge edgen0 edgen1 edge vdd vss letfa_edge_merge" in path


def test_tap_transistor_is_next_to_ground_and_no_wider_than_the_stack():
    text = generator().tree()
    devices = {}
    in_gate = False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "letfa_tapnand3"]:
            in_gate = True
        elif in_gate and words[:1] == [".ends"]:
            break
        elif in_gate and words and words[0].startswith("x"):
            width = float(next(w for w in words if w.startswith("w="))[2:])
            devices[words[0]] = (words[1:5], words[5], width)
    nmos = {name: d for name, d in devices.items() if d[1] == "sky130_fd_pr__nfet_01v8"}
    assert len(nmos) == 3 and len(devices) == 6
    tap = [d for d in nmos.values() if d[0][1] == "C"]
    assert len(tap) == 1 and "VGND" in (tap[0][0][0], tap[0][0][2])
    assert tap[0][2] <= min(d[2] for d in nmos.values())
