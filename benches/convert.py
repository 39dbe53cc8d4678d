#!/usr/bin/env python3
# ==============================================================================
# convert.py  Trim search and whole-circuit conversions at one corner
# ==============================================================================
"""Runs under signoff as a command bench, one corner at a time. The analog
blocks are transistors from $SIGNOFF_NETLIST, and the control runs as its
SystemVerilog in Icarus through d_cosim.

After the trim search, the conversions at 0, 27 and 100 C are split into their
SAR steps. A settled step depends only on its trial code, so each step runs on
its own from the settled macro and ends at its decision (benches/viltra_step.sv
sets the control to the step). A step whose MUX edge comes after its decision
then has no margin, except in the conversion of the equivalence check, whose
steps run on to their MUX edge. A launch on the chosen tap at the same
temperature predicts the code, whose trial codes run at once; after a step that
decides otherwise, the rest are predicted again within the decided interval
and run in the next round (benches/viltra_sar.py).

Two runs stay whole: the run that wakes from PD at the corner's own
temperature and converts, for the first code, and at tt the settled conversion
at 27 C, whose code and step margins must equal the split conversion's. Both
start on the middle trim tap beside the trim search and are kept if it picks
that tap. The active power at tt is the analog half's supply current in the
settled conversion plus the control's as kit cells in a conversion of its own.

The plan ci (the default, VILTRA_PLAN) converts at tt alone; at ss and ff it
runs the trim search, prints its figures and fails, because all three corners
do not fit in CI's time (design notes, section 2.9). The plan all converts at
every corner. Every run keeps ngspice's trtol of 7 at every corner: the
flush return of viltra_switch carries the whole runs at ss and ff past their
flushes, where they stopped at 7 before (design notes, sections 2.7 and 2.10).
A step run that still stops with "timestep too small" runs again at trtol 1,
and the bench prints it and counts it per conversion.
"""

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
import viltra_sar as sar  # noqa: E402
from viltra_decks import (CHECK_TAPS, COARSE_PRIORITY, FIRST_TRIM, GATE_PRIORITY, LAUNCH_PRIORITY,  # noqa: E402
                          SIDE_PRIORITY, build_control, build_step_control, code_of, control_deck, conversion_deck,
                          launch_on_tap, operating_point, run, step_deck, trim_search)
from run_pool import Stopped  # noqa: E402

TEMPS = {"cold": 0, "room": 27, "hot": 100}
EQUIVALENCE_LSB = 0.1

# step runs keep ngspice's trtol; one that stops runs again at the cut that the
# XSPICE bridges would make
STEP_TRTOL = 7
RETRY_TRTOL = 1

# corners at which each plan converts
PLANS = {"ci": ("tt",), "all": ("tt", "ss", "ff")}

# a whole conversion crosses about 1,000 fine cells and eight coarse lines
WHOLE_PRIORITY = 1000 + 8 * COARSE_PRIORITY

# a prediction launch gates about three rounds of step runs
PREDICT_PRIORITY = LAUNCH_PRIORITY + 3 * (COARSE_PRIORITY + 256)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    own_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    own = min(TEMPS, key=lambda name: abs(TEMPS[name] - own_temp))
    plan = os.environ.get("VILTRA_PLAN", "ci")
    converts = corner in PLANS[plan]
    vvp = build_control(folder)
    started = time.time()

    with ThreadPoolExecutor(128) as pool:
        # The whole runs start on the middle tap beside the trim search, and
        # are kept if the search picks that tap.
        def whole_runs(trim, stop=None):
            runs = {"wake": pool.submit(lambda: run(folder / f"wake_{own}_trim{trim}", conversion_deck(
                TEMPS[own], trim, vvp, operating_point(folder, TEMPS[own], trim, enabled=False), True),
                [vvp], stop, WHOLE_PRIORITY + 2 * COARSE_PRIORITY))}
            if corner == "tt":
                runs["whole"] = pool.submit(lambda: run(folder / f"whole_room_trim{trim}", conversion_deck(
                    27, trim, vvp, operating_point(folder, 27, trim), False), [vvp], stop, WHOLE_PRIORITY))
            return runs

        early_stop = threading.Event()
        early = whole_runs(FIRST_TRIM, early_stop) if converts else {}
        control = pool.submit(run, folder / "control", control_deck(), priority=SIDE_PRIORITY) \
            if converts and corner == "tt" else None

        # trim search
        try:
            point = operating_point(folder, 27, FIRST_TRIM)
            trim, measured, predicted, tau, m_prime, launch_cost, launches = trim_search(
                folder, point, CHECK_TAPS, priority=GATE_PRIORITY if converts else SIDE_PRIORITY)
        except BaseException:
            early_stop.set()
            raise
        print(f"# launch_trim: {launch_cost}")
        print(f"eq_code_middle_tap = {measured:.3f}")
        print(f"tau_ns = {tau:.4f}")
        print(f"m_prime = {m_prime:.2f}")
        print(f"trim_tap = {trim}")
        print(f"eq_code_27c = {predicted:.3f}")
        count = predicted + m_prime
        if not converts:
            print(f"convert: no conversions at {corner} in the plan {plan}, which converts at "
                  f"{', '.join(PLANS[plan])} only (design notes, section 2.9)", file=sys.stderr)
            sys.exit(1)

        if trim == FIRST_TRIM:
            wholes = early
        else:
            early_stop.set()
            for future in early.values():
                try:
                    future.result()
                except Stopped:
                    pass
            print(f"# the whole runs on trim tap {FIRST_TRIM} were stopped; they run on tap {trim}")
            wholes = whole_runs(trim)
        wake, whole = wholes["wake"], wholes.get("whole")
        points = {name: pool.submit(operating_point, folder, temp, trim) for name, temp in TEMPS.items()}

        # a launch on the chosen tap at each temperature predicts its code
        def predict(name):
            if TEMPS[name] == 27 and trim in launches:
                return launches[trim][:2]
            return launch_on_tap(folder, trim, points[name].result(), TEMPS[name], priority=PREDICT_PRIORITY)[:2]

        def split(name):
            # the split conversion of the equivalence check runs each step to its MUX edge
            checked = corner == "tt" and name == "room"
            equivalent, cell_ns = predict(name)
            margins, costs, retries = {}, [], []

            def step(bit, trial):
                image = build_step_control(folder, trial, bit)
                folder_name = f"step_{name}_{bit}_{trial}"

                def attempt(suffix, trtol):
                    return run(folder / f"{folder_name}{suffix}", step_deck(
                        TEMPS[name], trim, image.name, points[name].result(), trial, bit, checked, trtol=trtol),
                        [image], priority=measure.cells_crossed(trial) + COARSE_PRIORITY)

                try:
                    log = attempt("", STEP_TRTOL)
                except RuntimeError as error:
                    # a run that stops at a failed time point never recovers (design notes,
                    # section 2.7); the step runs again at trtol 1, the tighter step control
                    if "timestep too small" not in str(error).lower():
                        raise
                    print(f"# {name} step {bit}, trial {trial}: stopped at trtol {STEP_TRTOL}, runs again at "
                          f"trtol {RETRY_TRTOL}: {error}", flush=True)
                    retries.append((bit, trial))
                    log = attempt(f"_trtol{RETRY_TRTOL}", RETRY_TRTOL)
                kept, margins[(bit, trial)] = sar.step_result(log, vdd)
                costs.append(measure.run_cost(log))
                return kept

            def decide(steps):
                futures = {(bit, trial): pool.submit(step, bit, trial) for bit, trial in steps}
                return {key: future.result() for key, future in futures.items()}

            code, rounds, known = sar.speculate(equivalent, decide)
            return code, rounds, len(known), margins, costs, equivalent, cell_ns, retries

        splits = {name: pool.submit(split, name) for name in TEMPS}
        results = {name: future.result() for name, future in splits.items()}
        wake_log = wake.result()
        whole_log = whole.result() if whole else None
        control_log = control.result() if control else None

    # split conversions
    codes = {}
    for name, (code, rounds, runs, margins, costs, equivalent, cell_ns, retries) in results.items():
        codes[name] = code
        print(f"code_{name} = {code}")
        print(f"# {name}: launch's equivalent code {equivalent:.3f}, {rounds} rounds, {runs} step runs, "
              f"{sum(cost['cpu_s'] for cost in costs):.0f} CPU-s, "
              f"{sum(cost['iterations'] for cost in costs):.0f} iterations")
        print(f"rounds_{name} = {rounds}")
        print(f"step_runs_{name} = {runs}")
        print(f"step_retries_{name} = {len(retries)}")
        for (bit, trial), margin in sorted(margins.items(), reverse=True):
            shown = "no MUX edge before the run's end" if margin is None else \
                f"{margin:.0f} ps, {margin / (cell_ns * 1e3):+.3f} LSB"
            print(f"# {name} step {bit}, trial {trial}: {shown}")
    print(f"valid = {int(measure.is_valid(codes['cold'], codes['room'], codes['hot']))}")
    print(f"resolution_c_per_lsb = {measure.resolution(codes['cold'], codes['hot']):.4f}")

    # wake run against the split conversion at the corner's temperature
    first = code_of(wake_log, vdd)
    print(f"code_first = {first}")
    print(f"# wake_{own}: {measure.run_cost(wake_log)}")
    print(f"first_code_error_lsb = {measure.first_code_error(first, codes[own])}")
    _, _, _, margins, _, _, cell_ns, _ = results[own]
    difference, steps = sar.largest_difference(margins, sar.conversion_margins(wake_log, first), cell_ns * 1e3)
    print(f"wake_margin_difference_lsb = {difference:.4f}")
    print(f"# the wake run's steps against the split steps of the same trial code: {steps} compared")

    # equivalence check and active power at tt
    failed = []
    if whole_log:
        sequential = code_of(whole_log, vdd)
        print(f"code_whole_room = {sequential}")
        print(f"# whole_room: {measure.run_cost(whole_log)}")
        _, _, _, margins, _, _, cell_ns, _ = results["room"]
        difference, steps = sar.largest_difference(margins, sar.conversion_margins(whole_log, sequential),
                                                   cell_ns * 1e3)
        print(f"equivalence_margin_lsb = {difference:.4f}")
        print(f"# the whole conversion at 27 C against the split one: {steps} steps compared")
        if sequential != codes["room"] or difference > EQUIVALENCE_LSB:
            failed.append(f"the whole conversion at 27 C gave {sequential} against the split {codes['room']}, "
                          f"margins within {difference:.3f} LSB against {EQUIVALENCE_LSB}")
        analog, = measure.need(measure.values(whole_log), "supply")
        logic, = measure.need(measure.values(control_log), "supply")
        print(f"analog_uw = {measure.power_uw(analog, vdd):.3f}")
        print(f"control_uw = {measure.power_uw(logic, vdd):.3f}")
        print(f"power_uw = {measure.power_uw(analog, vdd) + measure.power_uw(logic, vdd):.3f}")
    print(f"# {codes['room']} reads {measure.temperature_from_code(codes['room'], count, m_prime):.1f} C on the "
          "first-order curve X = N27 R(27 C)/R(T) - M' of this run's launch")
    print(f"# wall_s = {time.time() - started:.0f}")
    if failed:
        print(f"convert: {failed[0]}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
