# ==============================================================================
# test_convert_runs.py  Runs that are stopped, and the conversions started early
# ==============================================================================
"""A stand-in ngspice (a shell script on PATH) lets these tests run without
the kit: run() must return a clean log, fail on an error line, and stop on
request; the convert bench must keep the conversions started on the middle
tap when the search picks it, and stop and rerun them when it does not."""

import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import convert  # noqa: E402
import viltra_decks as decks  # noqa: E402


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Total analysis time (seconds) = 1.5'")
    log = decks.run(tmp_path / "ok", "* deck\n")
    assert "Total analysis time (seconds) = 1.5" in log
    assert (tmp_path / "ok" / "deck.sp").read_text() == "* deck\n"


def test_run_fails_on_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        decks.run(tmp_path / "bad", "* deck\n")


def test_run_stops_on_request(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 60")
    stop = threading.Event()
    threading.Timer(0.5, stop.set).start()
    started = time.time()
    with pytest.raises(decks.Stopped):
        decks.run(tmp_path / "long", "* deck\n", stop=stop)
    assert time.time() - started < 30


def bench(tmp_path, monkeypatch, corner, plan, chosen):
    """The convert bench with every run and measure replaced; the folders of the conversions that ran."""
    finished = []

    def fake_run(folder, text, files=(), stop=None):
        if folder.name.startswith("convert_") and folder.name.endswith(f"trim{decks.FIRST_TRIM}") \
                and chosen != decks.FIRST_TRIM:
            while not stop.is_set():
                time.sleep(0.05)
            raise decks.Stopped(folder.name)
        finished.append(folder.name)
        return f"supply = 5e-5\n* {folder.name.split('_')[1] if '_' in folder.name else folder.name}\n"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(sys, "argv", ["convert.py", "--plan", plan])
    monkeypatch.setattr(convert, "run", fake_run)
    monkeypatch.setattr(convert, "build_control", lambda folder: folder / "ctrl.vvp")
    monkeypatch.setattr(convert, "operating_point", lambda *args: {"vbp": 0.6})
    monkeypatch.setattr(convert, "conversion_deck", lambda *args: "* conversion\n")
    monkeypatch.setattr(convert, "control_deck", lambda: "* control\n")
    monkeypatch.setattr(convert, "trim_search", lambda folder, point, checks=(): (chosen, 93.2, 90.0, 1.7, 491.0, {}))
    codes = {"cold": 41, "room": 66, "hot": 150, "first": 66}
    monkeypatch.setattr(convert, "code_of", lambda log, vdd: codes[log.split("* ")[-1].strip()])
    monkeypatch.setattr(convert.measure, "run_cost", lambda log: {})
    return finished


def test_early_conversions_kept_on_the_middle_tap(tmp_path, monkeypatch, capsys):
    finished = bench(tmp_path, monkeypatch, "tt", "ci", decks.FIRST_TRIM)
    convert.main()
    assert sorted(finished) == ["control", f"convert_room_trim{decks.FIRST_TRIM}"]
    out = capsys.readouterr().out
    assert "code_room = 66" in out and "were stopped" not in out


def test_early_conversions_stopped_on_another_tap(tmp_path, monkeypatch, capsys):
    finished = bench(tmp_path, monkeypatch, "ff", "all", 6)
    convert.main()
    assert sorted(finished) == ["convert_cold_trim6", "convert_first_trim6", "convert_hot_trim6",
                                "convert_room_trim6"]
    out = capsys.readouterr().out
    assert f"conversions on trim tap {decks.FIRST_TRIM} were stopped" in out
    assert "code_hot = 150" in out and "first_code_error_lsb = 0" in out


def test_no_conversions_at_ss_in_plan_ci(tmp_path, monkeypatch):
    finished = bench(tmp_path, monkeypatch, "ss", "ci", 1)
    with pytest.raises(SystemExit):
        convert.main()
    assert finished == []
