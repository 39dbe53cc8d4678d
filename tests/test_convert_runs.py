# ==============================================================================
# test_convert_runs.py  Runs, their reuse, and the convert bench's plan
# ==============================================================================
"""A stand-in ngspice (a shell script on PATH) lets the run tests go without
the kit. The convert bench runs against a stand-in circuit whose launches and
steps follow one equivalent code per temperature."""

import os
import re
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import convert  # noqa: E402
import viltra_decks as decks  # noqa: E402
import viltra_sar as sar  # noqa: E402


@pytest.fixture(autouse=True)
def own_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "CACHE_DIR", tmp_path / "cache")
    monkeypatch.setenv("VILTRA_SLOT_DIR", str(tmp_path / "slots"))


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\necho run >> " + str(tmp_path / "calls") + "\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def calls(tmp_path):
    return len((tmp_path / "calls").read_text().split())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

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


def test_the_same_deck_runs_once(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "echo 'x = 1'")
    included = tmp_path / "cells.spice"
    included.write_text(".subckt a 1 2\n.ends\n")
    deck = f'* first title\n.include "{included}"\nV1 1 0 1\n'
    first = decks.run(tmp_path / "one", deck)
    again = decks.run(tmp_path / "two", deck.replace("first title", "other title"))
    assert first == again and calls(tmp_path) == 1
    assert "the same deck ran in" in capsys.readouterr().out
    assert (tmp_path / "two" / "ngspice.log").read_text() == first


def test_comments_of_an_include_do_not_count(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'x = 1'")
    for name, bench in (("one", "convert"), ("two", "supply")):
        included = tmp_path / f"{name}.spice"
        included.write_text(f"* The cells of bench {bench}\n.subckt a 1 2\n.ends\n")
        decks.run(tmp_path / name, f'* title\n.include "{included}"\n')
    assert calls(tmp_path) == 1


def test_a_changed_include_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'x = 1'")
    included = tmp_path / "cells.spice"
    included.write_text(".subckt a 1 2\n.ends\n")
    deck = f'* title\n.include "{included}"\n'
    decks.run(tmp_path / "one", deck)
    included.write_text(".subckt a 1 2 3\n.ends\n")
    decks.run(tmp_path / "two", deck)
    assert calls(tmp_path) == 2


def test_a_failed_run_is_not_reused(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such model'")
    for name in ("one", "two"):
        with pytest.raises(RuntimeError):
            decks.run(tmp_path / name, "* deck\nV1 1 0 1\n")
    assert calls(tmp_path) == 2


# ------------------------------------------------------------------------------
# Convert bench
# ------------------------------------------------------------------------------

TAU_NS = 1.5
CLOCK_S = 1.1e-6


def circuit(equivalents, whole_code=None, runs=None):
    """A stand-in for run(): every launch and step follows equivalents {temperature: code} on the
    middle trim tap, and each tap above it adds 8 codes."""
    runs = [] if runs is None else runs

    def run(folder, text, files=(), stop=None, priority=0):
        runs.append(folder.name)
        temp = float(re.search(r"^\.temp (\S+)", text, re.M).group(1))
        tap = re.search(r"trim (\d)", text)
        code = equivalents[temp] + 8 * (int(tap.group(1)) - decks.FIRST_TRIM if tap else 0)
        cost = ("Total analysis time (seconds) = 1\nAccepted timepoints = 5\nRejected timepoints = 1\n"
                "Total iterations = 10\nTransient iterations = 10\n")
        if text.startswith("* viltra bias point"):
            return ""
        if text.startswith("* viltra launch"):
            taps = "".join(f"fall{index} = {1e-7 + 8e-7 + index * TAU_NS * 1e-9}\n"
                           for index in decks.TAPS_FOR_TAU)
            check = 1e-7 + (1000 - (code - decks.SELECTED_TAP) * TAU_NS) * 1e-9
            return f"clk1 = 1e-7\nclk2 = 1.1e-6\ncheck = {check}\n{taps}{cost}"
        if text.startswith("* viltra step"):
            trial = int(re.search(r"trial code (\d+)", text).group(1))
            margin = (code - trial) * TAU_NS * 1e-9
            log = f"launch_at = 1e-7\nclock_at = {CLOCK_S}\ndecision = {0.0 if margin > 0 else 1.2}\n{cost}"
            return log + (f"mux_at = {CLOCK_S - margin}\n" if margin > -2e-8 else "")
        if text.startswith("* viltra control"):
            return f"supply = -1.5e-5\n{cost}"
        result = sar.predicted_code(code) if whole_code is None or "after wake" in text else whole_code
        bits = "".join(f"code{bit} = {1.2 if result >> bit & 1 else 0}\n" for bit in range(8))
        steps = "".join(f"launch{number} = {number * 2e-6}\nclock{number} = {number * 2e-6 + 1e-6}\n"
                        f"mux{number} = {number * 2e-6 + 1e-6 - (code - trial) * TAU_NS * 1e-9 + 3e-12}\n"
                        for number, (_, trial) in enumerate(sar.conversion_steps(result), start=1))
        return f"done_at = 2e-5\nsupply = -3e-5\n{bits}{steps}{cost}"
    return run


def bench(tmp_path, monkeypatch, corner, temp, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* corner\n.temp 27\n")
    monkeypatch.setattr(decks, "run", run)
    monkeypatch.setattr(convert, "run", run)
    monkeypatch.setattr(decks, "bias_point", lambda log: {"vbp": 0.6, "vbpc": 0.4})
    monkeypatch.setattr(convert, "build_control", lambda folder: folder / "ctrl.vvp")
    monkeypatch.setattr(convert, "build_step_control", lambda folder, trial, bit: folder / f"{bit}_{trial}.vvp")


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def test_codes_rounds_and_equivalence_at_tt(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, "tt", 27, circuit({0.0: 45.3, 27.0: 83.6, 100.0: 193.5}))
    convert.main()
    found = figures(capsys.readouterr().out)
    assert (found["code_cold"], found["code_room"], found["code_hot"]) == ("45", "83", "193")
    assert found["rounds_room"] == "1" and found["step_runs_room"] == "8"
    assert found["valid"] == "1" and found["first_code_error_lsb"] == "0"
    assert float(found["equivalence_margin_lsb"]) == pytest.approx(0.002, abs=1e-4)
    assert float(found["resolution_c_per_lsb"]) == pytest.approx(100 / 148, abs=1e-4)
    assert float(found["power_uw"]) == pytest.approx(54.0)


def test_a_whole_conversion_that_differs_fails_the_bench(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, "tt", 27, circuit({0.0: 45.3, 27.0: 83.6, 100.0: 193.5}, whole_code=82))
    with pytest.raises(SystemExit):
        convert.main()
    assert "code_whole_room = 82" in capsys.readouterr().out


def test_the_wake_run_converts_at_the_corners_own_temperature(tmp_path, monkeypatch, capsys):
    runs = []
    bench(tmp_path, monkeypatch, "ff", 100, circuit({0.0: 45.3, 27.0: 83.5, 100.0: 196.4}, runs=runs))
    monkeypatch.setenv("VILTRA_PLAN", "all")
    convert.main()
    found = figures(capsys.readouterr().out)
    assert found["code_first"] == found["code_hot"] == "196"
    assert "wake_hot_trim3" in runs and not any(name.startswith("whole") for name in runs)
    assert "power_uw" not in found


def test_a_corner_outside_the_plan_stops_after_the_trim_search(tmp_path, monkeypatch, capsys):
    runs = []
    bench(tmp_path, monkeypatch, "ss", 0, circuit({0.0: 67.0, 27.0: 83.5, 100.0: 206.8}, runs=runs))
    with pytest.raises(SystemExit):
        convert.main()
    assert "trim_tap = 3" in capsys.readouterr().out
    assert not any(name.startswith(("wake", "step", "whole")) for name in runs)


def test_whole_runs_on_another_tap_are_stopped_and_run_again(tmp_path, monkeypatch, capsys):
    runs = []
    bench(tmp_path, monkeypatch, "tt", 27, circuit({0.0: 31.3, 27.0: 70.4, 100.0: 179.5}, runs=runs))
    convert.main()
    found = figures(capsys.readouterr().out)
    assert found["trim_tap"] == "5" and found["code_room"] == found["code_whole_room"] == "86"
    assert "wake_room_trim5" in runs and "whole_room_trim5" in runs


def test_a_step_that_stops_runs_again_at_trtol_1(tmp_path, monkeypatch, capsys):
    runs = []
    inner = circuit({0.0: 45.3, 27.0: 83.6, 100.0: 193.5}, runs=runs)

    texts = {}

    def run(folder, text, files=(), stop=None, priority=0):
        texts[folder.name] = text
        if folder.name == "step_hot_6_192":
            runs.append(folder.name)
            raise RuntimeError("step_hot_6_192: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 8e-07")
        return inner(folder, text, files, stop, priority)

    bench(tmp_path, monkeypatch, "tt", 27, run)
    convert.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert "step_hot_6_192_trtol1" in runs and found["step_retries_hot"] == "1" and found["step_retries_room"] == "0"
    assert found["code_hot"] == "193"
    assert "set xtrtol=7" in texts["step_hot_6_192"] and "set xtrtol=1" in texts["step_hot_6_192_trtol1"]
    assert "runs again at trtol 1" in out


def test_a_step_that_fails_otherwise_fails_the_bench(tmp_path, monkeypatch):
    inner = circuit({0.0: 45.3, 27.0: 83.6, 100.0: 193.5})

    def run(folder, text, files=(), stop=None, priority=0):
        if folder.name == "step_hot_6_192":
            raise RuntimeError("step_hot_6_192: ngspice failed: Error: measure  mux_at  when(WHEN) : out of interval")
        return inner(folder, text, files, stop, priority)

    bench(tmp_path, monkeypatch, "tt", 27, run)
    with pytest.raises(RuntimeError, match="out of interval"):
        convert.main()
