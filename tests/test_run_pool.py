# ==============================================================================
# test_run_pool.py  Order and limits of the shared run slots
# ==============================================================================

import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import run_pool  # noqa: E402

CHILD = """
import sys, time
sys.path.insert(0, {benches!r})
import run_pool
with run_pool.slot({priority}, slots=1, where={where!r}):
    print("held", flush=True)
    with open({log!r}, "a") as log:
        log.write("remote\\n")
    time.sleep({hold})
"""


def child(where, priority, hold=0.0):
    script = CHILD.format(benches=str(BENCHES), priority=priority, where=str(where),
                          log=str(where / "served"), hold=hold)
    return subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True)


def wait_for_tickets(where, count):
    deadline = time.time() + 5
    while len(list(where.glob("ticket-*"))) < count:
        assert time.time() < deadline, f"fewer than {count} waiters registered"
        time.sleep(0.01)


def served_in_order(where, priorities):
    """Waiters started one after another behind a held slot; the priorities in the order served."""
    served = []

    def wait(priority, name):
        with run_pool.slot(priority, slots=1, where=where):
            served.append(name)

    threads = []
    with run_pool.slot(0, slots=1, where=where):
        for name, priority in enumerate(priorities):
            threads.append(threading.Thread(target=wait, args=(priority, name)))
            threads[-1].start()
            wait_for_tickets(where, len(threads))
    for thread in threads:
        thread.join(5)
    return served


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

def test_two_slots_are_distinct(tmp_path):
    with run_pool.slot(1, slots=2, where=tmp_path) as first:
        with run_pool.slot(1, slots=2, where=tmp_path) as second:
            assert {first, second} == {0, 1}


def test_a_full_pool_waits_until_stopped(tmp_path):
    stop = threading.Event()
    stop.set()
    with run_pool.slot(1, slots=1, where=tmp_path):
        with pytest.raises(run_pool.Stopped):
            with run_pool.slot(1, stop, slots=1, where=tmp_path):
                pass
    assert not list(tmp_path.glob("ticket-*"))


def test_a_waiter_stops_while_waiting(tmp_path):
    stop = threading.Event()
    threading.Timer(0.3, stop.set).start()
    started = time.time()
    with run_pool.slot(1, slots=1, where=tmp_path):
        with pytest.raises(run_pool.Stopped):
            with run_pool.slot(1, stop, slots=1, where=tmp_path):
                pass
    assert 0.3 <= time.time() - started < 1.0


def test_a_slot_is_free_again_after_use(tmp_path):
    with run_pool.slot(1, slots=1, where=tmp_path) as first:
        pass
    with run_pool.slot(1, slots=1, where=tmp_path) as again:
        assert again == first == 0


def test_no_slots_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        with run_pool.slot(1, slots=0, where=tmp_path):
            pass


def test_never_more_held_than_slots(tmp_path):
    held, most, count = [0], [0], threading.Lock()

    def run(priority):
        with run_pool.slot(priority, slots=3, where=tmp_path):
            with count:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with count:
                held[0] -= 1

    threads = [threading.Thread(target=run, args=(index % 3,)) for index in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert most[0] == 3 and held[0] == 0


# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

def test_longest_run_is_served_first(tmp_path):
    served = served_in_order(tmp_path, [1, 3, 2])
    assert served == [1, 2, 0]


def test_equal_priorities_are_first_come_first_served(tmp_path):
    assert served_in_order(tmp_path, [2, 2, 2]) == [0, 1, 2]


def test_a_waiter_in_another_process_is_ranked(tmp_path):
    def wait():
        with run_pool.slot(1, slots=1, where=tmp_path):
            with open(tmp_path / "served", "a") as log:
                log.write("local\n")

    local = threading.Thread(target=wait)
    with run_pool.slot(0, slots=1, where=tmp_path):
        local.start()
        wait_for_tickets(tmp_path, 1)
        remote = child(tmp_path, 5)
        wait_for_tickets(tmp_path, 2)
    local.join(5)
    assert remote.communicate(timeout=5)[0].strip() == "held"
    assert (tmp_path / "served").read_text().split() == ["remote", "local"]


# ------------------------------------------------------------------------------
# Dead processes
# ------------------------------------------------------------------------------

def test_a_ticket_of_a_dead_process_does_not_block(tmp_path):
    gone = subprocess.Popen([sys.executable, "-c", "pass"])
    gone.wait()
    (tmp_path / "ticket-1").write_text(f"{gone.pid} 9 1\n")
    with run_pool.slot(1, slots=1, where=tmp_path) as number:
        assert number == 0
    assert not (tmp_path / "ticket-1").exists()


def test_a_killed_holder_frees_its_slot(tmp_path):
    holder = child(tmp_path, 1, hold=60)
    assert holder.stdout.readline().strip() == "held"
    holder.kill()
    holder.wait()
    stop = threading.Event()
    timer = threading.Timer(2, stop.set)
    timer.start()
    with run_pool.slot(1, stop, slots=1, where=tmp_path) as number:
        assert number == 0
    timer.cancel()


# ------------------------------------------------------------------------------
# Share of the machine beside signoff's own jobs
# ------------------------------------------------------------------------------

def held_at_once(where, tries):
    """Slots this process can hold at once, up to tries."""
    stop = threading.Event()
    stop.set()
    held = []
    try:
        for _ in range(tries):
            context = run_pool.slot(1, stop, where=where)
            context.__enter__()
            held.append(context)
    except run_pool.Stopped:
        pass
    finally:
        for context in held:
            context.__exit__(None, None, None)
    return len(held)


def test_one_bench_leaves_the_other_jobs_their_deck_runs(tmp_path, monkeypatch):
    # four jobs, one of them this bench: three deck runs may be alive beside it
    monkeypatch.setenv("VILTRA_SIGNOFF_JOBS", "4")
    assert held_at_once(tmp_path, 10) == 5


def test_a_second_bench_takes_a_job_from_the_deck_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("VILTRA_SIGNOFF_JOBS", "4")
    holder = subprocess.Popen([sys.executable, "-c", CHILD.format(
        benches=str(BENCHES), priority=1, where=str(tmp_path), log=str(tmp_path / "served"), hold=30)
        .replace("slots=1, ", "")], stdout=subprocess.PIPE, text=True, env=dict(os.environ))
    try:
        assert holder.stdout.readline().strip() == "held"
        assert held_at_once(tmp_path, 10) == 5
    finally:
        holder.kill()
        holder.wait()
