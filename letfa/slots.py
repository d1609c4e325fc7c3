"""Slots for heavy decks"""

import contextlib
import fcntl
import os
import time
from pathlib import Path

SLOTS = 3
FOLDER = Path(__file__).resolve().parents[1] / "build" / "slots"


def folder():
    return Path(os.environ.get("LETFA_SLOTS", FOLDER))


def try_slot(count=SLOTS, directory=None):
    """Take a free slot and return its open lock file, or None when all are taken."""
    if count < 1:
        raise ValueError(f"need at least one slot, got {count}")
    directory = Path(directory or folder())
    directory.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(directory / f"slot{index}.lock", "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue

        # note the holder for whoever waits
        handle.seek(0)
        handle.truncate()
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        return handle
    return None


@contextlib.contextmanager
def slot(label, count=SLOTS, directory=None, poll=2.0):
    """Hold one of count slots while a heavy deck runs, waiting for one to free.

    The kernel drops a flock when its holder exits, so a crashed run never keeps a slot.
    """
    handle = try_slot(count, directory)
    if handle is None:
        print(f"{label}: waiting for one of {count} heavy-deck slots in {directory or folder()}",
              flush=True)
        while handle is None:
            time.sleep(poll)
            handle = try_slot(count, directory)
    print(f"{label}: took heavy-deck slot {Path(handle.name).stem}", flush=True)
    try:
        yield Path(handle.name)
    finally:
        handle.close()
