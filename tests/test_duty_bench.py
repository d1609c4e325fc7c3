# Output duty bench: the toggle and output section it simulates

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import duty  # noqa: E402

NETLIST = (ROOT / "spice" / "letfa_fa.spice").read_text()


def instances(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.split("$")[0])
    return {words[0]: words[1:] for words in map(str.split, lines) if words and words[0].startswith("x")}


def test_section_holds_the_toggle_and_output_and_no_path():
    cells = instances(duty.section(NETLIST))
    assert {"xpick", "xtoggle", "xbufp", "xbufn", "xarm", "xfallclock", "xout"} == set(cells)


def test_output_gate_takes_clkb_on_both_inputs():
    out = instances(NETLIST)["xout"]
    assert out[-1] == "sky130_fd_sc_hd__and2_2"
    assert out[:2] == ["clkb", "clkb"]
    assert out[-2] == "clk_out"


def test_outside_loads_are_nets_of_the_section():
    section = duty.section(NETLIST)
    for net in duty.OUTSIDE_LOADS:
        assert f" {net} " in section


def test_quiet_pins_leave_one_input_on_the_net():
    line = duty.pins("a21o_2", "clkb", "load").split()
    assert line[1:4] == ["clkb", "vss", "vss"]
    assert line[-1] == "sky130_fd_sc_hd__a21o_2"
    assert np.count_nonzero(np.array(line) == "clkb") == 1
