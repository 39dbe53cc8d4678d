# ==============================================================================
# viltra_sar.py  Conversions assembled from separate SAR step runs
# ==============================================================================
"""A settled conversion's step depends only on its trial code, so each step can
run on its own from the settled macro. The trial codes come from a prediction:
the equivalent code of a launch at the same temperature. Known step decisions
fix the bits above the first unknown step; the rest are predicted again as the
code nearest the prediction within the interval that those bits leave."""

import math

from viltra_measure import FULL_SCALE, SAR_BITS, MeasureError, _check_code, need, sar_trials, values


# ------------------------------------------------------------------------------
# Trial codes
# ------------------------------------------------------------------------------

def predicted_code(equivalent):
    """The code that a conversion gives for an equivalent code: the last tap earlier than the clock."""
    if not math.isfinite(equivalent):
        raise MeasureError(f"{equivalent!r} is no equivalent code")
    return min(max(math.ceil(equivalent) - 1, 0), FULL_SCALE)


def plan(equivalent, known):
    """The steps still to run, and the code once none are.

    known maps (bit, trial code) to the step's decision, True where the bit is
    kept. Returns (steps, code): steps is a list of (bit, trial) from the
    highest bit down and code is None while any step is unknown; with every
    step known steps is empty and code is the conversion's result.
    """
    guess = predicted_code(equivalent)
    decided = 0
    for bit in range(SAR_BITS - 1, -1, -1):
        trial = decided | (1 << bit)
        if (bit, trial) not in known:
            low, high = decided, decided | ((1 << (bit + 1)) - 1)
            guess = min(max(guess, low), high)
            steps = [(lower, code) for lower, code in zip(range(SAR_BITS - 1, -1, -1), sar_trials(guess))
                     if lower <= bit and (lower, code) not in known]
            return steps, None
        if known[(bit, trial)]:
            decided = trial
    return [], decided


def conversion_steps(code):
    """(bit, trial) of each step of a conversion that ends on code, highest bit first."""
    _check_code(code)
    return list(zip(range(SAR_BITS - 1, -1, -1), sar_trials(code)))


def speculate(equivalent, decide, limit=SAR_BITS):
    """Rounds of step runs until the code is known; decide(steps) runs a round.

    decide takes a list of (bit, trial) and returns {(bit, trial): kept}.
    Returns (code, rounds, known). A round that decides nothing new, or more
    rounds than bits, is an error.
    """
    known = {}
    for rounds in range(1, limit + 1):
        steps, _ = plan(equivalent, known)
        found = decide(steps)
        missing = [step for step in steps if step not in found]
        if missing:
            raise MeasureError(f"no decision for the steps {missing}")
        known |= {step: found[step] for step in steps}
        steps, code = plan(equivalent, known)
        if not steps:
            return code, rounds, known
    raise MeasureError(f"no code after {limit} rounds")


# ------------------------------------------------------------------------------
# Step and conversion logs
# ------------------------------------------------------------------------------

def step_result(log, vdd):
    """(kept, margin in ps) of one step run; the margin is None if the MUX output never rose.

    The margin is the clock edge at the comparator less the MUX output's edge,
    positive for an early edge, which keeps the bit. DEC high is "late".
    """
    found = values(log)
    launch, clock, decision = need(found, "launch_at", "clock_at", "decision")
    if not launch < clock:
        raise MeasureError(f"the deciding clock edge ({clock:.4g} s) is not after the launch ({launch:.4g} s)")
    if not (decision < 0.2 * vdd or decision > 0.8 * vdd):
        raise MeasureError(f"DEC stood at {decision:.3f} V at the decision, neither low nor high")
    kept = decision < 0.2 * vdd
    margin = (clock - found["mux_at"]) * 1e12 if "mux_at" in found else None
    if margin is not None and (margin > 0) != kept and abs(margin) > 50.0:
        raise MeasureError(f"a margin of {margin:.0f} ps contradicts the decision {'kept' if kept else 'cleared'}")
    return kept, margin


def conversion_margins(log, code, steps=SAR_BITS):
    """{(bit, trial): margin in ps} of the steps of a whole conversion.

    The log holds launch_N, clock_N and mux_N for the N-th step (1 to 8), each
    edge measured after that step's launch; a MUX edge after the next launch
    belongs to no step, and that step gets None.
    """
    found = values(log)
    trials = conversion_steps(code)
    margins = {}
    for number, step in enumerate(trials[:steps], start=1):
        launch, clock = need(found, f"launch{number}", f"clock{number}")
        if not launch < clock:
            raise MeasureError(f"step {number}: the clock edge ({clock:.4g} s) is not after the launch")
        edge = found.get(f"mux{number}")
        following = found.get(f"launch{number + 1}")
        if edge is None or (following is not None and edge > following):
            margins[step] = None
        else:
            margins[step] = (clock - edge) * 1e12
    return margins


def largest_difference(split, sequential, tau_ps):
    """Largest |margin difference| in LSB over the steps that both carry a margin, and how many there were."""
    if not tau_ps > 0:
        raise MeasureError(f"a cell delay of {tau_ps} ps")
    common = [step for step in sequential if split.get(step) is not None and sequential[step] is not None]
    if not common:
        raise MeasureError("no step carries a margin in both runs")
    return max(abs(split[step] - sequential[step]) / tau_ps for step in common), len(common)
