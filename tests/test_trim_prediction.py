# ==============================================================================
# test_trim_prediction.py  Known answers for the trim search's prediction
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import viltra_measure as measure  # noqa: E402

PERIOD = 1000.0
STEP = 1.093


def launch(tap, fine=(1.5, 0.1), path=(850.0, 8.0)):
    """Equivalent code and τ of a line with τ = a/I + b and D = A/I + B, I = STEP**(3 - tap)."""
    inverse = STEP ** (tap - 3)
    tau = fine[0] * inverse + fine[1]
    delay = path[0] * inverse + path[1]
    return (PERIOD - delay) / tau, tau


def test_prediction_recovers_every_tap():
    predicted = measure.predict_taps({3: launch(3), 5: launch(5)}, range(8), PERIOD, STEP, 3)
    for tap in range(8):
        assert predicted[tap] == pytest.approx(launch(tap)[0], abs=1e-9)


def test_current_independent_part_matters():
    # a rule that scales every delay with 1/I misses tap 1 by many codes here
    shape = {"fine": (1.2, 0.4), "path": (780.0, 70.0)}
    code3, tau3 = launch(3, **shape)
    predicted = measure.predict_taps({3: (code3, tau3), 5: launch(5, **shape)}, [1], PERIOD, STEP, 3)
    scaled = (PERIOD / tau3) * STEP ** (3 - 1) - (PERIOD / tau3 - code3)
    assert predicted[1] == pytest.approx(launch(1, **shape)[0], abs=1e-9)
    assert abs(scaled - predicted[1]) > 5


def test_order_of_launches_does_not_matter():
    forward = measure.predict_taps({3: launch(3), 5: launch(5)}, [0, 6], PERIOD, STEP, 3)
    backward = measure.predict_taps({5: launch(5), 3: launch(3)}, [0, 6], PERIOD, STEP, 3)
    assert forward == pytest.approx(backward)


def test_higher_tap_gives_lower_code():
    predicted = measure.predict_taps({3: launch(3), 5: launch(5)}, range(8), PERIOD, STEP, 3)
    assert all(predicted[tap] > predicted[tap + 1] for tap in range(7))


def test_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.predict_taps({3: launch(3)}, [1], PERIOD, STEP, 3)
    with pytest.raises(measure.MeasureError):
        measure.predict_taps({3: launch(3), 5: (90.0, -1.0)}, [1], PERIOD, STEP, 3)
