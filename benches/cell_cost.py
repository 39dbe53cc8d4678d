# ==============================================================================
# cell_cost.py  Time steps and iterations per fine cell crossed
# ==============================================================================
"""Post script of the cell bench.

benches/cell.sp runs the fine chain twice from reset, once to a cell's crossing
and once to the crossing of a cell cost_cells further on, each run followed by
`rusage all`. The growth of each count between the two reports, divided by
cost_cells, is the cost of one cell.
"""

import os
import re
import sys
from pathlib import Path

from viltra_measure import MeasureError, need, values

COUNTS = {"steps_per_cell": "Accepted timepoints", "rejected_per_cell": "Rejected timepoints",
          "iterations_per_cell": "Transient iterations"}


def reports(text, label):
    """The counts of the two `rusage all` reports under label, in the order of the runs."""
    found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 2:
        raise MeasureError(f"the log has {len(found)} lines '{label} = N', not two")
    try:
        first, second = (int(word) for word in found)
    except ValueError:
        raise MeasureError(f"'{label}' holds no count: {found[0]}, {found[1]}") from None
    if first < 0 or second < first:
        raise MeasureError(f"'{label}' went from {first} to {second}, so the longer run did not come second")
    return first, second


def per_cell(text):
    """{figure: growth per cell} of the accepted steps, rejected steps and Newton iterations."""
    (cells,) = need(values(text), "cost_cells")
    if cells < 1 or cells != int(cells):
        raise MeasureError(f"cost_cells = {cells:g} is no number of cells")
    figures = {}
    for name, label in COUNTS.items():
        first, second = reports(text, label)
        figures[name] = (second - first) / cells
    return figures


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("cell_cost: give the run's log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = per_cell(log.read_text(errors="replace"))
    except (OSError, MeasureError) as error:
        print(f"cell_cost: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
