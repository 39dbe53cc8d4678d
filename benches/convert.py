#!/usr/bin/env python3
# ==============================================================================
# convert.py  Trim search and whole-circuit conversions at one corner
# ==============================================================================
"""Runs under signoff as a command bench, one corner at a time.

The analog blocks are transistors from $SIGNOFF_NETLIST. In the conversions the
control runs as its SystemVerilog in Icarus through d_cosim, behind bridges of
set delay and edge and kit interface cells. On the typical corner the active power is the supply current of the analog
half in the settled conversion at 27 C plus that of the control as kit cells
through one conversion of its own, since a whole conversion with the control
as kit cells would cost half as much again.

The conversions run at the typical corner only. A conversion costs about an
hour of CPU, and the three of one corner beside the typical corner's do not fit
in CI's time on this machine (design notes, section 2.6). At ss and ff the
bench runs the trim launch, prints its figures, and then fails, so that every
row that needs those conversions fails there and stays listed in
signoff/pending.

The conversion at 100 C is the longest run, since its steps cross about 190
fine cells each against 92 at 27 C. It starts on the middle trim tap beside the
trim launch instead of after it, and runs again only if the search picks
another tap, so a wrong guess costs one more conversion and never a wrong code.
The wake run, which gives the first code after the wait, is left out, because
beside it the conversion at 100 C did not finish within the bench's limit.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from viltra_decks import (FIRST_TRIM, build_control, code_of, control_deck, conversion_deck,  # noqa: E402
                          operating_point, run, trim_search)


CONVERSION_CORNERS = ("tt",)


def conversion(folder, name, temp, trim, vvp, first_after_wake=False):
    point = operating_point(folder, temp, trim, not first_after_wake)
    return run(folder / f"convert_{name}_trim{trim}", conversion_deck(temp, trim, vvp, point, first_after_wake), [vvp])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--one", action="store_true", help="one settled conversion at 27 C")
    args = parser.parse_args()
    args.one = args.one or os.environ.get("VILTRA_PLAN") == "one"

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    converting = corner in CONVERSION_CORNERS
    vvp = build_control(folder)
    started = time.time()

    jobs = {"room": (27, False)}
    if not args.one:
        jobs |= {"cold": (0, False), "hot": (100, False)}
    with ThreadPoolExecutor(len(jobs) + 2) as pool:
        early = pool.submit(conversion, folder, "hot", 100, FIRST_TRIM, vvp) if converting and "hot" in jobs else None

        trim, measured, predicted, tau, m_prime, launch_cost = trim_search(folder)
        print(f"# launch_trim: {launch_cost}")
        print(f"eq_code_middle_tap = {measured:.3f}")
        print(f"tau_ns = {tau:.4f}")
        print(f"m_prime = {m_prime:.2f}")
        print(f"trim_tap = {trim}")
        print(f"eq_code_27c = {predicted:.3f}", flush=True)

        if not converting:
            print(f"convert: no conversions at {corner or 'this corner'}: they run at "
                  f"{', '.join(CONVERSION_CORNERS)} only (design notes, section 2.6)", file=sys.stderr)
            sys.exit(1)

        control = pool.submit(run, folder / "control", control_deck())
        futures = {name: pool.submit(conversion, folder, name, temp, trim, vvp, wake)
                   for name, (temp, wake) in jobs.items() if not (name == "hot" and trim == FIRST_TRIM)}
        if early and trim == FIRST_TRIM:
            futures["hot"] = early
        logs = {name: futures[name].result() for name in jobs}
        control_log = control.result()

    codes = {name: code_of(logs[name], vdd) for name in jobs}
    for name, code in codes.items():
        print(f"code_{name} = {code}")
    for name, log in logs.items():
        print(f"# convert_{name}: {measure.run_cost(log)}")
    analog, = measure.need(measure.values(logs["room"]), "supply")
    logic, = measure.need(measure.values(control_log), "supply")
    print(f"analog_uw = {measure.power_uw(analog, vdd):.3f}")
    print(f"control_uw = {measure.power_uw(logic, vdd):.3f}")
    print(f"power_uw = {measure.power_uw(analog, vdd) + measure.power_uw(logic, vdd):.3f}")
    if args.one:
        count = predicted + m_prime
        print(f"# {codes['room']} reads {measure.temperature_from_code(codes['room'], count, m_prime):.1f} C on the "
              "first-order curve X = N27 R(27 C)/R(T) - M' of this run's launch")
        return

    print(f"valid = {int(measure.is_valid(codes['cold'], codes['room'], codes['hot']))}")
    print(f"resolution_c_per_lsb = {measure.resolution(codes['cold'], codes['hot']):.4f}")
    print("# no wake run, so no first_code_error_lsb (design notes, section 2.6)")
    print(f"# wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
