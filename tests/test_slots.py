# Heavy-deck slot tests

import subprocess
import sys
import time
from pathlib import Path

import pytest

from letfa import slots

ROOT = Path(__file__).resolve().parents[1]


def test_three_slots_then_none(tmp_path):
    held = [slots.try_slot(3, tmp_path) for _ in range(3)]
    assert all(handle is not None for handle in held)
    assert len({handle.name for handle in held}) == 3
    assert slots.try_slot(3, tmp_path) is None

    # a released slot is free again
    held[1].close()
    again = slots.try_slot(3, tmp_path)
    assert again is not None and again.name == held[1].name
    for handle in held[::2] + [again]:
        handle.close()


def test_slot_held_by_another_process(tmp_path):
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import sys, time; from letfa import slots; h = slots.try_slot(1, sys.argv[1]); "
         "print('held' if h else 'none', flush=True); time.sleep(30)", str(tmp_path)],
        stdout=subprocess.PIPE, text=True, cwd=ROOT)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert slots.try_slot(1, tmp_path) is None
    finally:
        holder.kill()
        holder.wait()

    # the kernel frees the slot of a killed holder
    handle = slots.try_slot(1, tmp_path)
    assert handle is not None
    handle.close()


def test_slot_waits_for_a_free_one(tmp_path, capsys):
    first = slots.try_slot(1, tmp_path)
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import sys, time; from letfa import slots\n"
         "with slots.slot('wait test', 1, sys.argv[1], poll=0.05): print('ran', flush=True)",
         str(tmp_path)],
        stdout=subprocess.PIPE, text=True, cwd=ROOT)
    time.sleep(0.5)
    assert holder.poll() is None
    first.close()
    output, _ = holder.communicate(timeout=20)
    assert "waiting for one of 1" in output
    assert output.strip().endswith("ran")


def test_no_slots_fails(tmp_path):
    with pytest.raises(ValueError):
        slots.try_slot(0, tmp_path)
