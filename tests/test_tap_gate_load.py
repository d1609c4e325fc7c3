"""Tap gate bench deck tests."""

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tap_gate_load  # noqa: E402


def gates(text):
    return [line.split() for line in text.splitlines() if line.startswith("xgate")]


@pytest.mark.parametrize("case", sorted(tap_gate_load.CASES))
def test_every_tap_has_eight_gates_and_tap_16_goes_through_the_probe(case):
    cell, pin, high, held = tap_gate_load.CASES[case]
    text = tap_gate_load.deck(case, "fast")
    position = "ABC".index(pin) + 1
    taps = Counter(words[position] for words in gates(text))
    assert taps == Counter({**{"tap%d" % k: 8 for k in range(32) if k != 16}, "gatepin": 8})
    assert {words[-1] for words in gates(text)} == {cell}
    assert "Vsense tap16 gatepin 0" in text
    assert text.count("Vhold") == (8 if held else 0)
    assert text.count("xrestore") == (0 if held else 8)


@pytest.mark.parametrize("case", sorted(tap_gate_load.CASES))
def test_only_tap_16_gates_see_the_row_and_column(case):
    cell, pin, high, held = tap_gate_load.CASES[case]
    text = tap_gate_load.deck(case, "fast")
    for words in gates(text):
        selects = [net for net in words[1:4] if net in ("row", "column")]
        assert selects == ([] if "gatepin" not in words else ["row", "column"] if pin == "C" else ["column", "row"])
    row = "{vdd}" if high[0] else "0"
    column = "{vdd}" if high[1] else "0"
    assert "Vrow row 0 PWL(0 0 5n 0 5.1n %s)" % row in text
    assert "Vcolumn column 0 PWL(0 0 5n 0 5.1n %s)" % column in text
