#!/usr/bin/env python3
# ==============================================================================
# cost.py  CPU time of one launch and one conversion
# ==============================================================================
"""A benchmark for `make bench`, not a sign-off bench: one launch of the trim
search and one settled conversion at 27 C on the middle trim tap, control in
d_cosim, run side by side, each with its CPU seconds, accepted time steps and
Newton iterations."""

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

    print(f"eq_code = {equivalent(logs['launch'])[0]:.3f}")
    print(f"code = {code_of(logs['conversion'], vdd)}")
    for name, log in logs.items():
        cost = measure.run_cost(log)
        print(f"{name}_cpu_s = {cost['cpu_s']:.1f}")
        print(f"{name}_steps = {cost['steps']:.0f}")
        print(f"{name}_rejected = {cost['rejected']:.0f}")
        print(f"{name}_iterations = {cost['iterations']:.0f}")


if __name__ == "__main__":
    main()
