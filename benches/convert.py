#!/usr/bin/env python3
# ==============================================================================
# convert.py  Trim search and whole-circuit conversions at one corner
# ==============================================================================
"""Runs under signoff as a command bench, one corner at a time.

The analog blocks are transistors from $SIGNOFF_NETLIST. In the conversions the
control runs as its SystemVerilog in Icarus through d_cosim, behind bridges of
set delay and edge and kit interface cells. On the typical corner the active
power is the supply current of the analog half in the settled conversion at
27 C plus that of the control as kit cells through one conversion of its own,
since a whole conversion with the control as kit cells would cost half as much
again.

Two plans, chosen by VILTRA_PLAN:

- ci (the default): the trim launch and, at tt, the settled conversion at 27 C
  and the control's own conversion, for the code at 27 C and the active power.
- all: also the conversions at 0 and 100 C and the run that wakes from PD and
  converts, for valid, the resolution and the first-code error.

A conversion at 27 C costs about an hour of CPU and one at 100 C about two and
a half, and CPU time grows with the machine's load. A CI run that held the
conversions at 0, 27 and 100 C took 151 minutes, over CI's 120-minute bound,
and one with those at 0 and 27 C and the wake run stopped at the bench's
115-minute limit, where the wake run crawled through PD on an earlier trim
decoder (design notes, sections 2.6 and 3.6). So CI runs the plan ci, and the
rows that need the other conversions stay listed in signoff/pending with the
figures of the plan all, run by hand.

In the plan ci the conversions run at the typical corner only: at ss and ff
the bench runs the trim launch, prints its figures, and then fails, so that
every row that needs the conversions fails there and stays listed in
signoff/pending. The plan all converts at every corner. At ss and ff its
conversions take trtol=1, since with the default 7 those at ss stopped with
"timestep too small" just after the first flush and the one at ff, 100 C
after the second (design notes, section 2.7).

The trim search launches on the middle tap and two string steps above it and
predicts every tap from them; it also launches on two more taps to check the
prediction. The conversions start on the middle trim tap beside those
launches. If the search picks it, they are the very runs that would
have followed the launch and are kept; otherwise they are stopped and run
again on the chosen tap. At tt, where the middle tap is chosen, the bench then
takes about the time of its longest conversion instead of the launch's and the
conversion's together.
"""

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from viltra_decks import (CHECK_TAPS, FIRST_TRIM, Stopped, build_control, code_of, control_deck, conversion_deck,  # noqa: E402
                          operating_point, run, trim_search)


# the corners at which each plan converts, and the truncation-error factor there
CONVERSION_CORNERS = {"ci": ("tt",), "all": ("tt", "ss", "ff")}
TRTOL = {"tt": 7, "ss": 1, "ff": 1}


# name: (temperature in C, a run that wakes from PD)
PLANS = {
    "ci": {"room": (27, False)},
    "all": {"room": (27, False), "cold": (0, False), "hot": (100, False), "first": (27, True)},
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plan", choices=PLANS, default=os.environ.get("VILTRA_PLAN", "ci"))
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vvp = build_control(folder)
    started = time.time()
    jobs = PLANS[args.plan]
    converts = corner in CONVERSION_CORNERS[args.plan]

    def conversions(pool, trim, point, stop=None):
        """The plan's conversions on one trim tap, each from its own operating point."""
        points = {name: pool.submit(lambda temp=temp, wake=wake: point if (temp, wake) == (27, False)
                                    else operating_point(folder, temp, trim, not wake))
                  for name, (temp, wake) in jobs.items()}
        return {name: pool.submit(lambda name=name, temp=temp, wake=wake:
                                  run(folder / f"convert_{name}_trim{trim}",
                                      conversion_deck(temp, trim, vvp, points[name].result(), wake, TRTOL[corner]),
                                      [vvp], stop))
                for name, (temp, wake) in jobs.items()}

    with ThreadPoolExecutor(4 * len(jobs) + 2) as pool:
        # The conversions start on the launch's own tap beside the trim launch.
        # If the search picks that tap they are kept, since they are the very
        # runs that would follow it; otherwise they are stopped and run again on
        # the chosen tap. At tt, where the middle tap is chosen, this saves the
        # launch's time from the bench's.
        point = operating_point(folder, 27, FIRST_TRIM)
        early_stop = threading.Event()
        early = conversions(pool, FIRST_TRIM, point, early_stop) if converts else {}
        control = pool.submit(run, folder / "control", control_deck()) if converts and corner == "tt" else None

        try:
            trim, measured, predicted, tau, m_prime, launch_cost = trim_search(folder, point, CHECK_TAPS)
        except BaseException:
            early_stop.set()
            raise
        print(f"# launch_trim: {launch_cost}")
        print(f"eq_code_middle_tap = {measured:.3f}")
        print(f"tau_ns = {tau:.4f}")
        print(f"m_prime = {m_prime:.2f}")
        print(f"trim_tap = {trim}")
        print(f"eq_code_27c = {predicted:.3f}")

        if not converts:
            print(f"convert: no conversions at {corner or 'this corner'} in the plan {args.plan}: it converts at "
                  f"{', '.join(CONVERSION_CORNERS[args.plan])} only (design notes, section 2.6)", file=sys.stderr)
            sys.exit(1)

        if trim == FIRST_TRIM:
            futures = early
        else:
            early_stop.set()
            for name, future in early.items():
                try:
                    future.result()
                except Stopped:
                    pass
                except RuntimeError as error:
                    print(f"# convert_{name}_trim{FIRST_TRIM}, not wanted, had failed: {error}")
            print(f"# the conversions on trim tap {FIRST_TRIM} were stopped; they run on tap {trim}")
            futures = conversions(pool, trim, operating_point(folder, 27, trim))
        logs = {name: future.result() for name, future in futures.items()}
        control_log = control.result() if control else None

    codes = {name: code_of(logs[name], vdd) for name in jobs}
    for name, code in codes.items():
        print(f"code_{name} = {code}")
    for name, log in logs.items():
        cost = measure.run_cost(log)
        print(f"# convert_{name}: {cost}")

        # No row judges the evaluations per cell, so a log without an inventory
        # is reported here and does not void the conversion's own figures.
        try:
            instances = measure.psp_instances(log)
        except measure.MeasureError as error:
            print(f"# convert_{name}: no evaluations per cell, {error}")
            continue
        cells = measure.conversion_cells_crossed(codes[name])
        print(f"# convert_{name}: {instances} PSP instances, {cells} fine cells crossed, "
              f"{measure.evaluations_per_cell(cost['iterations'], instances, cells):.0f} evaluations per cell")
    if control_log:
        analog, = measure.need(measure.values(logs["room"]), "supply")
        logic, = measure.need(measure.values(control_log), "supply")
        print(f"analog_uw = {measure.power_uw(analog, vdd):.3f}")
        print(f"control_uw = {measure.power_uw(logic, vdd):.3f}")
        print(f"power_uw = {measure.power_uw(analog, vdd) + measure.power_uw(logic, vdd):.3f}")
    count = predicted + m_prime
    print(f"# {codes['room']} reads {measure.temperature_from_code(codes['room'], count, m_prime):.1f} C on the "
          "first-order curve X = N27 R(27 C)/R(T) - M' of this run's launch")
    if {"cold", "hot"} <= codes.keys():
        print(f"valid = {int(measure.is_valid(codes['cold'], codes['room'], codes['hot']))}")
        print(f"resolution_c_per_lsb = {measure.resolution(codes['cold'], codes['hot']):.4f}")
    if "first" in codes:
        print(f"first_code_error_lsb = {measure.first_code_error(codes['first'], codes['room'])}")
    if args.plan == "ci":
        print("# plan ci: no conversions at 0 and 100 C and no wake run, so neither valid, resolution_c_per_lsb "
              "nor first_code_error_lsb (design notes, section 2.6)")
    print(f"# wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
