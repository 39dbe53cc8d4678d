# ==============================================================================
# test_cell_cost.py  Known answers for the cost per fine cell
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import cell_cost  # noqa: E402
from viltra_measure import MeasureError  # noqa: E402


def report(iterations, steps, rejected):
    return (f"Total iterations = {iterations + 30}\n"
            f"Transient iterations = {iterations}\n"
            "Circuit Equations = 2101\n"
            f"Transient timepoints = {steps}\n"
            f"Accepted timepoints = {steps}\n"
            f"Rejected timepoints = {rejected}\n"
            "Total analysis time (seconds) = 6.40467\n"
            "Transient iterations for the last time point = 0\n")


LOG = ("fine_first_at       =  1.964988e-08\n" + report(1146, 245, 112)
       + report(2694, 557, 269) + "cost_cells = 12\n")


# known answer

def test_per_cell_known_answer():
    figures = cell_cost.per_cell(LOG)
    assert figures["steps_per_cell"] == pytest.approx(26.0)
    assert figures["rejected_per_cell"] == pytest.approx(157 / 12)
    assert figures["iterations_per_cell"] == pytest.approx(129.0)


def test_per_cell_divides_by_the_cells_printed():
    figures = cell_cost.per_cell(LOG.replace("cost_cells = 12", "cost_cells = 6"))
    assert figures["steps_per_cell"] == pytest.approx(52.0)


# broken logs

def test_swapped_runs_fail():
    swapped = report(2694, 557, 269) + report(1146, 245, 112) + "cost_cells = 12\n"
    with pytest.raises(MeasureError):
        cell_cost.per_cell(swapped)


def test_garbled_count_fails():
    with pytest.raises(MeasureError):
        cell_cost.per_cell(LOG.replace("Accepted timepoints = 557", "Accepted timepoints = 5x7"))


def test_missing_pair_fails():
    with pytest.raises(MeasureError):
        cell_cost.per_cell(LOG.replace("Rejected timepoints = 269\n", ""))
    with pytest.raises(MeasureError):
        cell_cost.per_cell("cost_cells = 12\n" + report(1146, 245, 112))


def test_third_report_fails():
    with pytest.raises(MeasureError):
        cell_cost.per_cell(LOG + report(4000, 800, 400))


def test_missing_or_zero_cell_count_fails():
    with pytest.raises(MeasureError):
        cell_cost.per_cell(LOG.replace("cost_cells = 12\n", ""))
    with pytest.raises(MeasureError):
        cell_cost.per_cell(LOG.replace("cost_cells = 12", "cost_cells = 0"))


# the script as signoff runs it

def run_script(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(BENCHES / "cell_cost.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_script(tmp_path, LOG)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["steps_per_cell = 26", "rejected_per_cell = 13.0833",
                                           "iterations_per_cell = 129"]


def test_script_exits_nonzero_on_a_missing_pair(tmp_path):
    done = run_script(tmp_path, LOG.replace("Transient iterations = 2694\n", ""))
    assert done.returncode != 0
    assert done.stdout == ""
