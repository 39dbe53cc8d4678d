"""Conversions assembled from step runs: trial codes, rounds and logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import viltra_sar as sar  # noqa: E402
from viltra_measure import MeasureError  # noqa: E402


def circuit(true_code, runs):
    """A macro whose steps keep every trial at or below true_code; records each round."""
    def decide(steps):
        runs.append(list(steps))
        return {(bit, trial): trial <= true_code for bit, trial in steps}
    return decide


# ------------------------------------------------------------------------------
# Trial codes and rounds
# ------------------------------------------------------------------------------

def test_predicted_code_is_the_last_tap_before_the_clock():
    assert sar.predicted_code(87.63) == 87
    assert sar.predicted_code(88.0) == 87
    assert sar.predicted_code(-3.2) == 0
    assert sar.predicted_code(300.0) == 255


@pytest.mark.parametrize("true_code", [0, 1, 87, 128, 197, 255])
def test_a_right_prediction_takes_one_round_of_eight(true_code):
    runs = []
    code, rounds, known = sar.speculate(true_code + 0.5, circuit(true_code, runs))
    assert (code, rounds, len(runs[0])) == (true_code, 1, 8)
    assert [trial for _, trial in runs[0]][0] == 128


def test_a_miss_at_an_early_bit_predicts_all_ones_below():
    # 191 = 1011 1111 predicted as 193 = 1100 0001: "too large" at bit 6
    runs = []
    code, rounds, _ = sar.speculate(193.4, circuit(191, runs))
    assert (code, rounds) == (191, 2)
    assert runs[1] == [(5, 0xA0), (4, 0xB0), (3, 0xB8), (2, 0xBC), (1, 0xBE), (0, 0xBF)]


def test_a_miss_at_a_late_bit_predicts_all_zeros_below():
    # 88 = 0101 1000 predicted as 87 = 0101 0111: "too small" at bit 3
    runs = []
    code, rounds, _ = sar.speculate(87.9, circuit(88, runs))
    assert (code, rounds) == (88, 2)
    assert runs[1] == [(2, 92), (1, 90), (0, 89)]


def test_a_miss_at_the_last_bit_needs_no_second_round():
    runs = []
    assert sar.speculate(87.5, circuit(86, runs))[:2] == (86, 1)


def test_a_prediction_far_off_still_converges():
    runs = []
    code, rounds, _ = sar.speculate(20.0, circuit(230, runs))
    assert code == 230 and rounds <= 8


def test_a_round_without_its_decisions_fails():
    with pytest.raises(MeasureError):
        sar.speculate(87.5, lambda steps: {})


def test_plan_reuses_known_steps():
    known = {(7, 128): False, (6, 64): True}
    steps, code = sar.plan(87.2, known)
    assert code is None and (7, 128) not in steps and steps[0] == (5, 96)


# ------------------------------------------------------------------------------
# Step logs
# ------------------------------------------------------------------------------

def step_log(mux=None, decision=0.0, clock=1.1e-6):
    lines = ["launch_at = 1.001e-07", f"clock_at = {clock}", f"decision = {decision}"]
    if mux is not None:
        lines.append(f"mux_at = {mux}")
    return "\n".join(lines) + "\n"


def test_an_early_edge_keeps_the_bit_with_a_positive_margin():
    kept, margin = sar.step_result(step_log(mux=1.09995e-6, decision=0.01), 1.2)
    assert kept and margin == pytest.approx(50.0)


def test_a_late_edge_clears_the_bit_with_a_negative_margin():
    kept, margin = sar.step_result(step_log(mux=1.1003e-6, decision=1.19), 1.2)
    assert not kept and margin == pytest.approx(-300.0)


def test_no_mux_edge_leaves_no_margin():
    assert sar.step_result(step_log(decision=1.2), 1.2) == (False, None)


@pytest.mark.parametrize("log", [
    step_log(mux=1.09e-6, decision=0.6),            # DEC between the rails
    step_log(mux=1.0e-6, decision=1.2),             # 100 ns early but "late"
    "launch_at = 1e-07\nclock_at = 1.1e-06\n",      # no decision
    step_log(mux=1.09e-6, decision=0.0, clock=5e-8),  # clock before the launch
    "",
])
def test_a_garbled_step_log_fails(log):
    with pytest.raises(MeasureError):
        sar.step_result(log, 1.2)


def conversion_log(code, margins_ps):
    lines = []
    for number, margin in enumerate(margins_ps, start=1):
        launch = number * 2e-6
        clock = launch + 1e-6
        lines += [f"launch{number} = {launch}", f"clock{number} = {clock}"]
        if margin is not None:
            lines.append(f"mux{number} = {clock - margin * 1e-12}")
    return "\n".join(lines) + "\n"


def test_conversion_margins_follow_the_steps_of_the_code():
    margins = [-1000.0, 500.0, -200.0, 300.0, 50.0, -20.0, -5.0, 10.0]
    found = sar.conversion_margins(conversion_log(87, margins), 87)
    assert list(found) == sar.conversion_steps(87)
    assert [found[step] for step in sar.conversion_steps(87)] == pytest.approx(margins)


def test_a_mux_edge_after_the_next_launch_belongs_to_no_step():
    lines = conversion_log(87, [-1000.0] * 8).splitlines()
    log = "\n".join("mux1 = 4.5e-06" if line.startswith("mux1 ") else line for line in lines)
    assert sar.conversion_margins(log, 87)[(7, 128)] is None


def test_a_conversion_log_without_a_step_fails():
    with pytest.raises(MeasureError):
        sar.conversion_margins(conversion_log(87, [1.0] * 7), 87)


def test_largest_difference_in_both_orders():
    split = {(7, 128): -1000.0, (6, 64): 500.0, (5, 96): None}
    sequential = {(7, 128): -1030.0, (6, 64): 510.0, (5, 96): -40.0}
    forward = sar.largest_difference(split, sequential, 1500.0)
    backward = sar.largest_difference(sequential, split, 1500.0)
    assert forward == backward
    assert forward[0] == pytest.approx(0.02) and forward[1] == 2


def test_largest_difference_needs_common_steps_and_a_delay():
    with pytest.raises(MeasureError):
        sar.largest_difference({(7, 128): None}, {(7, 128): 5.0}, 1500.0)
    with pytest.raises(MeasureError):
        sar.largest_difference({(7, 128): 1.0}, {(7, 128): 5.0}, 0.0)
