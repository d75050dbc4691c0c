# =============================================================================
# test_stepfit.py: bandwidth fit and model agreement
# =============================================================================

import numpy as np
import pytest

from tildar import stepfit

STEP = 30e-12
GAIN = 2 * np.pi * 50e6 * 4 / 5e3      # about 50 MHz with the planned filter
TIMES = np.arange(1, 129) * 0.4e-9


def response(gain, duty=4e-12):
    """A step response per ref2 cycle with the duty alternation on top."""
    error = STEP * stepfit.model_response(TIMES, gain)
    return TIMES, error + np.where(np.arange(TIMES.size) % 2, duty, -duty)


def test_known_bandwidth():
    fc = stepfit.fit_bandwidth(*response(GAIN), STEP)
    assert fc == pytest.approx(stepfit.crossover(GAIN), rel=0.01)


def test_ratio_and_both_orders():
    slow, fast = response(GAIN), response(1.1 * GAIN)
    ratio = stepfit.fit_bandwidth(*fast, STEP) / stepfit.fit_bandwidth(*slow, STEP)
    forward = stepfit.compare(slow, fast, STEP)
    backward = stepfit.compare(fast, slow, STEP)
    assert ratio == pytest.approx(stepfit.crossover(1.1 * GAIN) / stepfit.crossover(GAIN),
                                  rel=0.01)
    assert forward["bandwidth_pct"] == pytest.approx((ratio - 1) * 100, rel=0.02)
    assert backward["bandwidth_pct"] == pytest.approx((1 - 1 / ratio) * 100, rel=0.02)
    assert forward["peak_pct"] == pytest.approx(backward["peak_pct"], rel=1e-6)
    assert forward["peak_pct"] > 1
    assert stepfit.agreement(slow, fast, STEP) == forward["step_error_pct"]


def test_same_response_agrees():
    assert stepfit.agreement(response(GAIN), response(GAIN), STEP) < 0.5


def test_factor_of_two_is_seen():
    assert stepfit.agreement(response(GAIN), response(2 * GAIN), STEP) > 30


def test_wrong_sign_fails():
    times, error = response(GAIN)
    with pytest.raises(ValueError):
        stepfit.fit_bandwidth(times, -error, STEP)


@pytest.mark.parametrize("cut", [0, 1, 5])
def test_truncated_fails(cut):
    times, error = response(GAIN)
    with pytest.raises(ValueError):
        stepfit.fit_bandwidth(times[:cut], error[:cut], STEP)


def test_garbled_fails():
    times, error = response(GAIN)
    error = error.copy()
    error[10] = np.nan
    with pytest.raises(ValueError):
        stepfit.fit_bandwidth(times, error, STEP)
    with pytest.raises(ValueError):
        stepfit.fit_bandwidth(times[::-1], error, STEP)
    with pytest.raises(ValueError):
        stepfit.fit_bandwidth(times, error[:-1], STEP)
