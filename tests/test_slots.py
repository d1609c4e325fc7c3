# Heavy-deck memory slot tests

import subprocess
import sys
import time
from pathlib import Path

import pytest

from letfa import slots

ROOT = Path(__file__).resolve().parents[1]


def holder(directory, gigabytes, budget, label="holder", seconds=30):
    """Start a process that holds memory in the ledger and says when it has it."""
    code = ("import sys, time; from letfa import slots\n"
            f"with slots.slot({label!r}, {gigabytes}, sys.argv[1], {budget}, poll=0.05):\n"
            "    print('held', flush=True); time.sleep(float(sys.argv[2]))\n"
            "print('done', flush=True)")
    return subprocess.Popen([sys.executable, "-c", code, str(directory), str(seconds)],
                            stdout=subprocess.PIPE, text=True, cwd=ROOT)


def wait_held(process):
    """Read the holder's output up to the line that says it holds its memory."""
    for line in process.stdout:
        if line.strip() == "held":
            return True
    return False


def test_requests_that_fit_run_together(tmp_path):
    first = holder(tmp_path, 7, 12)
    assert wait_held(first)
    with slots.slot("second", 4, tmp_path, 12, poll=0.05):
        state = slots._read(tmp_path / "ledger.json")
        assert sorted(entry["gb"] for entry in state["holding"]) == [4, 7]
    first.kill()
    first.wait()


def test_request_over_the_budget_waits(tmp_path, capsys):
    first = holder(tmp_path, 7, 12, seconds=1.0)
    assert wait_held(first)
    start = time.monotonic()
    with slots.slot("late", 6, tmp_path, 12, poll=0.05):
        waited = time.monotonic() - start
    first.wait(timeout=20)
    assert waited > 0.5
    assert "waiting for 6 GB" in capsys.readouterr().out


def test_queue_keeps_its_order(tmp_path):
    # a small request behind a large one that waits must wait too
    first = holder(tmp_path, 7, 12, label="first", seconds=1.5)
    assert wait_held(first)
    large = holder(tmp_path, 10, 12, label="large", seconds=0.2)
    time.sleep(0.3)
    small = holder(tmp_path, 1, 12, label="small", seconds=0.2)
    time.sleep(0.3)
    assert small.poll() is None
    state = slots._read(tmp_path / "ledger.json")
    assert [entry["label"] for entry in state["waiting"]] == ["large", "small"]
    for process in (first, large, small):
        process.wait(timeout=20)


def test_crashed_holder_frees_its_memory(tmp_path):
    first = holder(tmp_path, 10, 12)
    assert wait_held(first)
    first.kill()
    first.wait()
    with slots.slot("after", 10, tmp_path, 12, poll=0.05):
        state = slots._read(tmp_path / "ledger.json")
        assert [entry["label"] for entry in state["holding"]] == ["after"]


def test_released_on_error(tmp_path):
    with pytest.raises(RuntimeError):
        with slots.slot("failing", 5, tmp_path, 12, poll=0.05):
            raise RuntimeError("deck failed")
    state = slots._read(tmp_path / "ledger.json")
    assert state["holding"] == [] and state["waiting"] == []


def test_request_larger_than_budget_fails(tmp_path):
    with pytest.raises(ValueError):
        with slots.slot("huge", 13, tmp_path, 12):
            pass
    with pytest.raises(ValueError):
        with slots.slot("none", 0, tmp_path, 12):
            pass


def test_garbled_ledger_fails(tmp_path):
    (tmp_path / "ledger.json").write_text("{not json")
    with pytest.raises(ValueError):
        with slots.slot("reader", 1, tmp_path, 12):
            pass
    (tmp_path / "ledger.json").write_text('{"next": 3}')
    with pytest.raises(ValueError):
        with slots.slot("reader", 1, tmp_path, 12):
            pass


def test_budget_from_meminfo(tmp_path, monkeypatch):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24682352 kB\nMemFree:        10811888 kB\n")
    assert slots.machine_gb(meminfo) == pytest.approx(24.682352)
    monkeypatch.setenv("LETFA_MEMORY_GB", "9.5")
    assert slots.budget_gb() == 9.5
    monkeypatch.setenv("LETFA_MEMORY_GB", "0")
    with pytest.raises(ValueError):
        slots.budget_gb()
    meminfo.write_text("MemFree: 1 kB\n")
    with pytest.raises(ValueError):
        slots.machine_gb(meminfo)


def test_known_decks_have_sizes():
    for sizes in (slots.DECK_GB, slots.KIT_DECK_GB):
        assert sizes.keys() == slots.DECK_GB.keys()
        assert all(size > 0 for size in sizes.values())
        assert sizes["whole deck"] >= max(sizes["range"], sizes["idle core"])
    assert slots.KIT_DECK_GB["whole deck"] > slots.KIT_DECK_GB["range"] > slots.KIT_DECK_GB["idle core"]


def test_kit_cards_take_the_kit_sizes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("LETFA_KIT_CARDS", "1")
    with slots.slot("range", directory=tmp_path, budget=12, poll=0.05):
        state = slots._read(tmp_path / "ledger.json")
        assert [entry["gb"] for entry in state["holding"]] == [slots.KIT_DECK_GB["range"]]
    monkeypatch.delenv("LETFA_KIT_CARDS")
    with slots.slot("range", directory=tmp_path, budget=12, poll=0.05):
        state = slots._read(tmp_path / "ledger.json")
        assert [entry["gb"] for entry in state["holding"]] == [slots.DECK_GB["range"]]
