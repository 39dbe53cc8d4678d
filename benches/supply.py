#!/usr/bin/env python3
# ==============================================================================
# supply.py  Supply sensitivity from equivalent codes at 27 C
# ==============================================================================
"""Equivalent codes from single launches at 1.08, 1.20 and 1.32 V and 27 C after
the trim search, on the chosen trim tap. The code gain that turns LSB into
degrees is measured in the same bench, from launches at 0 and 100 C on the same
tap at the corner's own supply. The gain of the first-order curve
X = N27 R(27 C)/R(T) - M' is printed beside it as a comment, for comparison
only."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from viltra_decks import (SELECTED_TAP, SIDE_PRIORITY, equivalent, launch_deck, operating_point, run,  # noqa: E402
                          trim_search)

SUPPLIES = (1.08, 1.20, 1.32)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    trim, _, predicted, _, m_prime, _, _ = trim_search(folder)
    print(f"trim_tap = {trim}")

    # name: (temperature in C, supply in V or None for the corner's own)
    points = {f"vdd{vdd:.2f}": (27, vdd) for vdd in SUPPLIES}
    points |= {f"{temp}c": (temp, None) for temp in measure.GAIN_TEMPS_C}

    def launch(name, temp, vdd):
        point = operating_point(folder, temp, trim, vdd=vdd)
        return equivalent(run(folder / f"launch_{name}", launch_deck(temp, trim, SELECTED_TAP, point, vdd),
                                  priority=SIDE_PRIORITY))[0]

    with ThreadPoolExecutor(len(points)) as pool:
        futures = {name: pool.submit(launch, name, temp, vdd) for name, (temp, vdd) in points.items()}
        codes = {name: future.result() for name, future in futures.items()}

    for name, code in codes.items():
        print(f"eq_code_{name.replace('.', 'p')} = {code:.3f}")
    gain = measure.code_gain({temp: codes[f"{temp}c"] for temp in measure.GAIN_TEMPS_C})
    sensitivity = measure.supply_sensitivity({vdd: codes[f"vdd{vdd:.2f}"] for vdd in SUPPLIES}, gain)
    print(f"gain_lsb_per_c = {gain:.4f}")
    print(f"# first-order gain {measure.first_order_gain(predicted + m_prime):.4f} LSB/C "
          f"at N27 {predicted + m_prime:.1f}, for comparison only")
    print(f"sensitivity_c_per_mv = {sensitivity:.5f}")


if __name__ == "__main__":
    main()
