# ==============================================================================
# run_pool.py  Run slots shared by every bench, longest run first
# ==============================================================================
"""The slot folder holds `lock`, taken around every check-and-take, one file
`slotN` for each slot, flock'ed by its holder, and one file `ticket-SEQUENCE`
for each waiter, flock'ed by it and holding its pid, priority and sequence.

The kernel drops a process's locks when it dies, so a killed holder frees its
slot, and an unlocked ticket is one whose waiter is dead.
"""

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POLL_S = 0.2

# ngspice runs that the machine may have alive at once
MACHINE_RUNS = 8


class Stopped(RuntimeError):
    """A run stopped on request before its end, whose result is not wanted."""


def _try_lock(path, operation, mode="a"):
    """path opened and flock'ed without waiting; None if another holder has it."""
    try:
        handle = open(path, mode)
    except FileNotFoundError:
        return None
    try:
        fcntl.flock(handle, operation | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextmanager
def _pool_lock(where):
    with open(where / "lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def _waiters(where):
    """Paths of the live tickets, first to be served first; dead tickets are removed."""
    live = []
    for path in where.glob("ticket-*"):
        probe = _try_lock(path, fcntl.LOCK_SH, "r")
        if probe is not None:
            path.unlink(missing_ok=True)
            probe.close()
            continue
        _, priority, sequence = path.read_text().split()
        live.append((-float(priority), int(sequence), path))
    return [path for *_, path in sorted(live)]


def _holders(where, limit):
    """Pids of the processes holding slots among the first `limit`."""
    pids = set()
    for number in range(limit):
        path = where / f"slot{number}"
        probe = _try_lock(path, fcntl.LOCK_SH, "r")
        if probe is not None:
            probe.close()
            continue
        text = path.read_text().split() if path.exists() else []
        pids.add(int(text[0]) if text else -1 - number)
    return pids


def _capacity(where, slots, waiters, limit):
    """Slots that may be held now.

    With VILTRA_SIGNOFF_JOBS set, signoff runs that many jobs, each a deck run
    or a command bench. Every process that holds or waits for a slot is a
    command bench taking one of those jobs, so the deck runs alive number at
    most the jobs left over, and the benches may hold the rest of the
    machine's runs.
    """
    jobs = os.environ.get("VILTRA_SIGNOFF_JOBS")
    if not jobs:
        return slots
    pids = _holders(where, limit) | {int(path.read_text().split()[0]) for path in waiters}
    return max(1, min(limit, MACHINE_RUNS - max(0, int(jobs) - len(pids))))


def _take(where, capacity, rank, limit):
    """A free slot, flock'ed, past the first `rank` free slots, which stay for the waiters ahead."""
    free = []
    for number in range(limit):
        handle = _try_lock(where / f"slot{number}", fcntl.LOCK_EX)
        if handle is not None:
            free.append((number, handle))
    held = limit - len(free)
    chosen = free[rank] if held + rank < capacity and rank < len(free) else None
    for item in free:
        if item is not chosen:
            item[1].close()
    if chosen is None:
        return None
    chosen[1].seek(0)
    chosen[1].truncate()
    chosen[1].write(f"{os.getpid()}\n")
    chosen[1].flush()
    return chosen


@contextmanager
def slot(priority, stop=None, slots=None, where=None):
    """Wait for and hold one run slot; yields its number.

    A larger priority is a longer run and is served first; equal priorities
    are served in the order they began to wait. Raises Stopped if stop, a
    threading.Event, is set while waiting.
    """
    slots = int(os.environ.get("VILTRA_RUN_SLOTS", "5")) if slots is None else slots
    where = Path(where or os.environ.get("VILTRA_SLOT_DIR") or ROOT / "build" / "run-slots")
    if slots < 1:
        raise ValueError(f"run slots must be at least 1, not {slots}")
    where.mkdir(parents=True, exist_ok=True)
    limit = MACHINE_RUNS if os.environ.get("VILTRA_SIGNOFF_JOBS") else slots

    # ticket
    with _pool_lock(where):
        sequence = max((int(path.name.split("-")[1]) for path in _waiters(where)), default=0) + 1
        path = where / f"ticket-{sequence}"
        ticket = open(path, "w")
        fcntl.flock(ticket, fcntl.LOCK_EX)
        ticket.write(f"{os.getpid()} {priority} {sequence}\n")
        ticket.flush()

    # wait for a turn and a free slot
    try:
        while True:
            with _pool_lock(where):
                waiters = _waiters(where)
                capacity = _capacity(where, slots, waiters, limit)
                taken = _take(where, capacity, waiters.index(path), limit)
                if taken is not None or (stop is not None and stop.is_set()):
                    path.unlink()
                    break
            time.sleep(POLL_S)
    finally:
        # An interrupted waiter leaves its ticket unlocked, and the next waiter removes it.
        ticket.close()
    if taken is None:
        raise Stopped("not started, its result is not wanted")

    number, handle = taken
    try:
        yield number
    finally:
        handle.close()
