# ==============================================================================
# test_results_table.py  Known answers for the README results table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results_table  # noqa: E402

LIMITS = {"spec": [{"name": "standby", "max": 1, "unit": "uA"},
                   {"name": "startup", "min": 1},
                   {"name": "noise", "max": 0.15, "unit": "°C"}]}


def record(row, where, value):
    return {"row": row, "where": where, "value": value, "netlist": "schematic"}


def test_worst_is_the_largest_under_a_max_and_the_smallest_over_a_min_in_both_orders():
    assert results_table.worst([0.7, 1.2], {"max": 1}) == 1.2
    assert results_table.worst([1.2, 0.7], {"max": 1}) == 1.2
    assert results_table.worst([2.0, 0.5], {"min": 1}) == 0.5
    assert results_table.worst([0.5, 2.0], {"min": 1}) == 0.5


def test_table_marks_each_row_met_missed_or_not_measured():
    rows = [record("standby", "ff clock=0", "0.738"), record("standby", "ff clock=1", "0.717"),
            record("startup", "tt temp=0", "1"), record("startup", "ss temp=100", "0")]
    lines = results_table.table(LIMITS, rows, "a run").splitlines()
    standby, = [line for line in lines if line.startswith("| standby")]
    startup, = [line for line in lines if line.startswith("| startup")]
    noise, = [line for line in lines if line.startswith("| noise")]
    assert "| 0.738 |" in standby and standby.endswith("| met | schematic |")
    assert "| 1 | 0 |" in startup and "| missed |" in startup
    assert "| not measured |" in noise
    assert "`a run`" in lines[0]


def test_table_fails_on_a_garbled_or_missing_value():
    with pytest.raises(ValueError):
        results_table.table(LIMITS, [record("standby", "ff", "0.7 uA")], "a run")
    with pytest.raises(ValueError):
        results_table.table(LIMITS, [record("standby", "ff", "nan")], "a run")
    with pytest.raises(ValueError):
        results_table.table(LIMITS, [record("standby", "ff", "")], "a run")
