#!/usr/bin/env python3
# ==============================================================================
# cost.py  Simulation cost of one launch and one conversion
# ==============================================================================
"""A benchmark for `make bench`, not a sign-off bench: one launch of the trim
search and one settled conversion at 27 C on the middle trim tap, control in
d_cosim, run side by side. Each prints its CPU seconds, accepted and rejected
time steps, Newton iterations, PSP instances, fine cells crossed and device
evaluations per fine cell crossed."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from viltra_decks import (FIRST_TRIM, SELECTED_TAP, build_control, code_of, conversion_deck,  # noqa: E402
                          equivalent, launch_deck, operating_point, run)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = build_control(folder)
    point = operating_point(folder, 27, FIRST_TRIM)
    with ThreadPoolExecutor(2) as pool:
        launch = pool.submit(run, folder / "launch", launch_deck(27, FIRST_TRIM, SELECTED_TAP, point))
        conversion = pool.submit(run, folder / "conversion", conversion_deck(27, FIRST_TRIM, vvp, point), [vvp])
        logs = {"launch": launch.result(), "conversion": conversion.result()}

    code = code_of(logs["conversion"], vdd)
    print(f"eq_code = {equivalent(logs['launch'])[0]:.3f}")
    print(f"code = {code}")

    cells = {"launch": measure.cells_crossed(SELECTED_TAP), "conversion": measure.conversion_cells_crossed(code)}
    for name, log in logs.items():
        cost = measure.run_cost(log)
        instances = measure.psp_instances(log)
        print(f"{name}_cpu_s = {cost['cpu_s']:.1f}")
        print(f"{name}_steps = {cost['steps']:.0f}")
        print(f"{name}_rejected = {cost['rejected']:.0f}")
        print(f"{name}_iterations = {cost['iterations']:.0f}")
        print(f"{name}_psp_instances = {instances}")
        print(f"{name}_fine_cells_crossed = {cells[name]}")
        print(f"{name}_evaluations_per_cell = "
              f"{measure.evaluations_per_cell(cost['iterations'], instances, cells[name]):.0f}")


if __name__ == "__main__":
    main()
