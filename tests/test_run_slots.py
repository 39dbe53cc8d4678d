"""The run slots that keep the benches' ngspice runs within the machine's share."""

import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import viltra_decks as decks  # noqa: E402


def test_two_slots_are_distinct(tmp_path):
    with decks.run_slot(slots=2, where=tmp_path) as first:
        with decks.run_slot(slots=2, where=tmp_path) as second:
            assert {first, second} == {0, 1}


def test_a_full_pool_waits_until_stopped(tmp_path):
    stop = threading.Event()
    stop.set()
    with decks.run_slot(slots=1, where=tmp_path):
        with pytest.raises(decks.Stopped):
            with decks.run_slot(stop, slots=1, where=tmp_path):
                pass


def test_a_slot_is_free_again_after_use(tmp_path):
    with decks.run_slot(slots=1, where=tmp_path) as first:
        pass
    with decks.run_slot(slots=1, where=tmp_path) as again:
        assert again == first == 0


def test_no_slots_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        with decks.run_slot(slots=0, where=tmp_path):
            pass
