# Shared device card tests

import sys
from pathlib import Path

import numpy as np
import pytest

from letfa import cards

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import make_shared_cards as generator  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cards_models.spice"


def generate(tmp_path, text=None):
    """Run the generator on the test cards, edited where text is given."""
    source = CASE
    if text is not None:
        source = tmp_path / "models.spice"
        source.write_text(text)
    return generator.shared(source)


def statements(text):
    """Statements of a models file, with their spacing made uniform."""
    return [" ".join(line.split()) for _, line in generator.statements(text.splitlines())]


def test_cards_hoisted_once(tmp_path):
    text, count = generate(tmp_path)
    lines = statements(text)
    cards_found = [line for line in lines if line.startswith(".model")]
    assert count == 2
    # reversed, so that ngspice finds the bins in the kit's order
    assert [line.split()[1] for line in cards_found] == [
        "test_hv_model", "test_fet__test_model.2", "test_fet__test_model.1"]
    hoisted = cards_found[1:]
    for card in hoisted:
        assert "rsh = 1 " in card and "swx_nrds" not in card
        assert "(-1.5e-8)" in card


def test_device_passes_every_parameter(tmp_path):
    text, _ = generate(tmp_path)
    device = next(line for line in statements(text) if line.startswith("Mtest_fet"))
    pairs = generator.device_pairs(device)
    assert device.split()[5] == "test_fet__test_model"
    assert pairs["nrd"] == "{nrd*swx_nrds}" and pairs["nrs"] == "{nrs*swx_nrds}"
    for name in ("l", "w", "ad", "as", "pd", "ps", "sa", "sb", "sd", "nf"):
        assert pairs[name] == f"{{{name}}}"
    assert pairs["delvto"] == "{swx_vth*(0.008*8/l+0.992)}"


def test_mismatch_stays_in_subcircuit(tmp_path):
    text, _ = generate(tmp_path)
    lines = statements(text)
    start = lines.index(next(line for line in lines if line.startswith(".subckt test_fet")))
    end = lines.index(".ends test_fet")
    body = " ".join(lines[start:end])
    assert "AGAUSS(0,1.0,1)" in body and "delvto" in body
    outside = " ".join(lines[:start] + lines[end:])
    assert "AGAUSS" not in outside


def test_other_subcircuit_copied_as_it_stands(tmp_path):
    text, _ = generate(tmp_path)
    source = statements(CASE.read_text())
    start = source.index(next(line for line in source if line.startswith(".subckt test_hv")))
    end = source.index(".ends test_hv")
    written = statements(text)
    first = written.index(source[start])
    assert written[first:first + end - start + 1] == source[start:end + 1]


GARBLED = {
    "unbalanced brace": ("nrs = {nrs} sa", "nrs = {nrs sa"),
    "card without a type": (".model test_model.2 nmos", ".model test_model.2"),
    "card with loose text": ("rshg = 0.1\n+ dlc = {1.1E-8", "rshg = 0.1 stray\n+ dlc = {1.1E-8"),
    "rsh set twice": ("+ rsh = {swx_nrds} rshg = 0.1\n+ dlc = {1.1E-8",
                      "+ rsh = {swx_nrds} rsh = 2 rshg = 0.1\n+ dlc = {1.1E-8"),
    "only some cards from the instance": ("rsh = {swx_nrds} rshg = 0.1\n+ dlc = {1.1E-8",
                                          "rsh = 40 rshg = 0.1\n+ dlc = {1.1E-8"),
    "card reads an instance parameter": ("vth0 = 0.49", "vth0 = {0.49+0.01/l}"),
    "card reads a subcircuit expression": ("vth0 = 0.49", "vth0 = {0.49+swx_vth}"),
    "card draws a random value": ("vth0 = 0.49", "vth0 = {0.49+AGAUSS(0,0.01,1)}"),
    "nrd not passed as nrd": ("nrd = {nrd} nrs", "nrd = {0.1} nrs"),
    "nrs missing": ("nrs = {nrs} sa = {sa}", "sa = {sa}"),
    "device on another model": ("b test_model l", "b other_model l"),
    "no ends": (".ends test_hv", ""),
    "nested subcircuit": (".ends test_fet\n", ""),
    "card outside a subcircuit": (".ends test_fet\n", ".ends test_fet\n.model loose nmos level = 54\n"),
    "stray continuation": ("* Cards for", "+ level = 54\n* Cards for"),
    "swx_nrds undefined": ("+ swx_nrds = {89.1*nf/w+443.5}\n", ""),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_cards_raise(tmp_path, case):
    old, new = GARBLED[case]
    source = CASE.read_text()
    assert source.count(old) == 1, f"{case}: the edit does not apply"
    with pytest.raises(generator.CardError):
        generate(tmp_path, source.replace(old, new))


def test_missing_source_raises(tmp_path):
    with pytest.raises(OSError):
        generator.shared(tmp_path / "none.spice")


HEADER = """* tt
.param MC_MM_SWITCH=0
.include /pdk/sky130A/libs.tech/combined/continuous/models_global.spice
{fet}.include /pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.option seed=1
"""
KIT_LINE = ".include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice\n"


def test_header_swap(tmp_path, monkeypatch):
    monkeypatch.delenv(cards.KIT_SWITCH, raising=False)
    shared = tmp_path / "models_fet_shared.spice"
    shared.write_text("* shared\n")
    text = cards.swap(HEADER.format(fet=KIT_LINE), shared)
    assert f".include {shared}\n" in text and "continuous/models_fet.spice" not in text
    assert cards.swap(text, shared) == text


@pytest.mark.parametrize("fet", ["", KIT_LINE * 2, f".include /x/models_fet_shared.spice\n{KIT_LINE}"])
def test_header_swap_needs_one_kit_line(tmp_path, monkeypatch, fet):
    monkeypatch.delenv(cards.KIT_SWITCH, raising=False)
    shared = tmp_path / "models_fet_shared.spice"
    shared.write_text("* shared\n")
    with pytest.raises(cards.HeaderError):
        cards.swap(HEADER.format(fet=fet), shared)


def test_header_swap_needs_the_shared_file(tmp_path, monkeypatch):
    monkeypatch.delenv(cards.KIT_SWITCH, raising=False)
    with pytest.raises(cards.HeaderError):
        cards.swap(HEADER.format(fet=KIT_LINE), tmp_path / "none.spice")


def test_shared_header_written_beside_the_run(tmp_path, monkeypatch):
    monkeypatch.delenv(cards.KIT_SWITCH, raising=False)
    shared = tmp_path / "models_fet_shared.spice"
    shared.write_text("* shared\n")
    header = tmp_path / "header_tt_kit.spice"
    header.write_text(HEADER.format(fet=KIT_LINE))
    path = cards.shared_header(header, tmp_path / "run", shared)
    assert path.parent == (tmp_path / "run").resolve()
    assert str(shared) in path.read_text()
    with pytest.raises(cards.HeaderError):
        cards.shared_header(tmp_path / "none.spice", tmp_path / "run", shared)


def test_kit_switch_keeps_the_kit_cards(tmp_path, monkeypatch):
    shared = tmp_path / "models_fet_shared.spice"
    shared.write_text("* shared\n")
    header = tmp_path / "header_tt_kit.spice"
    header.write_text(HEADER.format(fet=KIT_LINE))
    monkeypatch.setenv(cards.KIT_SWITCH, "1")
    assert cards.shared_header(header, tmp_path / "run", shared) == header.resolve()
    on_shared = HEADER.format(fet=f".include {shared}\n")
    with pytest.raises(cards.HeaderError):
        cards.swap(on_shared, shared)
    with pytest.raises(cards.HeaderError):
        cards.swap(HEADER.format(fet=KIT_LINE * 2), shared)
    monkeypatch.setenv(cards.KIT_SWITCH, "yes")
    with pytest.raises(cards.HeaderError):
        cards.swap(HEADER.format(fet=KIT_LINE), shared)


def bench():
    """The equivalence bench, loaded as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("cards_bench", ROOT / "benches" / "cards.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mismatch_header():
    cards_bench = bench()
    header = ".param MC_MM_SWITCH=0\n.include x\n.option seed=1\n"
    assert cards_bench.with_mismatch(header, 7) == ".param MC_MM_SWITCH=1\n.include x\n.option seed=7\n"
    with pytest.raises(SystemExit):
        cards_bench.with_mismatch(".include x\n.option seed=1\n", 7)
    with pytest.raises(SystemExit):
        cards_bench.with_mismatch(header + ".option seed=2\n", 7)


class FakeRun:
    def __init__(self, time, **nodes):
        self.table = dict(time=time, **nodes)


def pulse(time, shift=0.0):
    """A 1.8 V pulse with 50 ps ramps, rising at 0.3 ns and falling at 0.7 ns."""
    rise = np.clip((time - 0.3e-9 - shift) / 50e-12, 0, 1)
    fall = np.clip((time - 0.7e-9 - shift) / 50e-12, 0, 1)
    return (rise - fall) * 1.8


def test_nominal_comparison_finds_a_shift():
    cards_bench = bench()
    time = np.linspace(0, 1e-9, 1001)
    kit = FakeRun(time, out=pulse(time), flat=np.zeros_like(time))
    same_steps, node_mv, crossing_ps, count, problems = cards_bench.compare_nominal(
        kit, FakeRun(time, out=pulse(time)), ["out"], 1.8)
    assert same_steps and node_mv == 0 and crossing_ps == 0 and count == 2 and not problems
    moved = cards_bench.compare_nominal(kit, FakeRun(time, out=pulse(time, 0.1e-12)), ["out"], 1.8)
    assert moved[2] == pytest.approx(0.1, abs=1e-3) and moved[1] > 2
    silent = cards_bench.compare_nominal(kit, kit, ["flat"], 1.8)
    assert silent[4] == ["flat never rises through 0.900 V", "flat never falls through 0.900 V"]
