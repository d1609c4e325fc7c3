"""Memory slots for heavy decks"""

import contextlib
import fcntl
import json
import os
import time
from pathlib import Path

from letfa import cards

FOLDER = Path(__file__).resolve().parents[1] / "build" / "slots"

# Room left outside the ledger for the build, Python, signoff and the light decks
RESERVE_GB = 5.5

# Peak memory of each heavy deck on the shared cards, rounded up. The range deck holds part of
# the whole deck and takes its figure. The model bench has not been measured on the shared cards
# and keeps its figure on the kit's cards.
DECK_GB = {"whole deck": 0.5, "lock and step decks": 1.0, "clock deck": 0.5, "range": 0.5, "idle core": 0.25, "model": 2.0}

# the same decks on the kit's own cards (LETFA_KIT_CARDS=1)
KIT_DECK_GB = {"whole deck": 7.5, "lock and step decks": 15.0, "clock deck": 7.0, "range": 4.5, "idle core": 2.0, "model": 2.0}


def folder():
    return Path(os.environ.get("LETFA_SLOTS", FOLDER))


def machine_gb(meminfo="/proc/meminfo"):
    """Return the machine's memory in GB from /proc/meminfo."""
    with open(meminfo) as handle:
        for line in handle:
            if line.startswith("MemTotal:"):
                return int(line.split()[1]) / 1e6
    raise ValueError(f"no MemTotal line in {meminfo}")


def budget_gb():
    """Memory that heavy decks may hold at once: LETFA_MEMORY_GB, or the machine less a reserve."""
    if "LETFA_MEMORY_GB" in os.environ:
        budget = float(os.environ["LETFA_MEMORY_GB"])
    else:
        budget = machine_gb() - RESERVE_GB
    if not budget > 0:
        raise ValueError(f"memory budget must be positive, got {budget} GB")
    return budget


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _read(path):
    if not path.exists() or path.stat().st_size == 0:
        return {"next": 0, "waiting": [], "holding": []}
    state = json.loads(path.read_text())
    for key in ("next", "waiting", "holding"):
        if key not in state:
            raise ValueError(f"slot ledger {path} has no '{key}'")
    return state


def _write(path, state):
    # a whole file at every moment: a reader outside the gate never sees a half-written ledger
    part = path.with_name(path.name + f".{os.getpid()}.part")
    part.write_text(json.dumps(state))
    os.replace(part, path)


@contextlib.contextmanager
def _gate(directory):
    with open(directory / "gate.lock", "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _tidy(state):
    """Drop the entries of processes that have ended, so a crashed run frees its memory."""
    for key in ("waiting", "holding"):
        state[key] = [entry for entry in state[key] if _alive(entry["pid"])]
    return state


def request(label, gigabytes, directory, budget):
    """Queue a request and return its ticket."""
    with _gate(directory):
        ledger = directory / "ledger.json"
        state = _tidy(_read(ledger))
        ticket = state["next"]
        state["next"] = ticket + 1
        state["waiting"].append({"ticket": ticket, "pid": os.getpid(), "gb": gigabytes,
                                 "label": label})
        _write(ledger, state)
    return ticket


def try_take(ticket, directory, budget):
    """Take the memory of a queued ticket when it heads the queue and fits the budget."""
    with _gate(directory):
        ledger = directory / "ledger.json"
        state = _tidy(_read(ledger))
        mine = [entry for entry in state["waiting"] if entry["ticket"] == ticket]
        if not mine:
            raise ValueError(f"ticket {ticket} is not queued in {ledger}")
        head = min(entry["ticket"] for entry in state["waiting"])
        held = sum(entry["gb"] for entry in state["holding"])
        if ticket != head or held + mine[0]["gb"] > budget:
            _write(ledger, state)
            return False
        state["waiting"].remove(mine[0])
        state["holding"].append(mine[0])
        _write(ledger, state)
        return True


def release(ticket, directory):
    with _gate(directory):
        ledger = directory / "ledger.json"
        state = _read(ledger)
        for key in ("waiting", "holding"):
            state[key] = [entry for entry in state[key] if entry["ticket"] != ticket]
        _write(ledger, state)


@contextlib.contextmanager
def slot(label, gigabytes=None, directory=None, budget=None, poll=2.0):
    """Hold memory for a heavy deck while it runs, queueing first come, first served.

    A large request at the head of the queue holds back smaller ones behind it, so the whole
    loop deck is never starved by a stream of shorter decks.
    """
    sizes = KIT_DECK_GB if cards.kit_cards() else DECK_GB
    gigabytes = sizes.get(label, sizes["whole deck"]) if gigabytes is None else gigabytes
    budget = budget_gb() if budget is None else budget
    if not 0 < gigabytes <= budget:
        raise ValueError(f"{label}: {gigabytes} GB does not fit a budget of {budget:.1f} GB")
    directory = Path(directory or folder())
    directory.mkdir(parents=True, exist_ok=True)

    ticket = request(label, gigabytes, directory, budget)
    try:
        if not try_take(ticket, directory, budget):
            print(f"{label}: waiting for {gigabytes} GB of the {budget:.1f} GB for heavy decks "
                  f"in {directory}", flush=True)
            while not try_take(ticket, directory, budget):
                time.sleep(poll)
        print(f"{label}: took {gigabytes} GB of the {budget:.1f} GB for heavy decks", flush=True)
        yield ticket
    finally:
        release(ticket, directory)
