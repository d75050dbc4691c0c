# =============================================================================
# test_loopbench.py: loop bench figures on synthesised waveforms
# =============================================================================

import math

import numpy as np
import pytest

from tildar import loopbench as bench

VDD = 0.7
STEP = 1e-12


def square(t, rises, width, edge=10e-12):
    knots_t, knots_v = [0.0], [0.0]
    for rise in rises:
        knots_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots_t, knots_v)


def synthesise(fb_lag=5e-12, duty_shift=2e-12, spur_ps=0.1, amps=1e-3):
    stop = 2 * bench.T_CLOSE + bench.SETTLE + bench.SPUR_CYCLES * bench.T_IN
    t = np.arange(0.0, stop, STEP)
    count = int(stop / bench.T_REF2) - 1
    ref2 = np.array([(k + 1) * bench.T_REF2 + (duty_shift if k % 2 else -duty_shift)
                     for k in range(count)])
    fb = np.array([(k + 1) * bench.T_REF2 + fb_lag for k in range(count)])
    period = 1 / bench.F_OUT
    clock = np.arange(1, int(stop / period) - 1) * period
    clock = clock + spur_ps * 1e-12 * np.sin(2 * math.pi * bench.F_IN * clock)
    data = {
        "time": t,
        bench.REF2: square(t, ref2, 60e-12),
        bench.FB: square(t, fb, bench.T_REF2 / 2),
        bench.CLK: square(t, clock, period / 2),
        bench.VCTRL: np.full_like(t, 0.3),
    }
    for name in bench.SUPPLIES:
        data[f"i(v{name})"] = np.full_like(t, -amps if name == "vdd_ana" else 0.0)
    return data, stop


@pytest.fixture(scope="module")
def locked():
    data, stop = synthesise()
    result, _, _ = bench.figures({"vdd": VDD, "t_step": bench.T_CLOSE}, data, stop)
    return result


def test_phase_error_is_the_worst_lag(locked):
    assert locked["phase_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert locked["static_offset_ps"] == pytest.approx(5.0, abs=0.05)


def test_leading_feedback_reads_negative():
    data, stop = synthesise(fb_lag=-5e-12)
    result, _, _ = bench.figures({"vdd": VDD, "t_step": bench.T_CLOSE}, data, stop)
    assert result["phase_error_ps"] == pytest.approx(-7.0, abs=0.05)


def test_input_spur_from_output_edges(locked):
    beta = 2 * math.pi * 0.1e-12 * bench.F_OUT
    assert locked["spur_input_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert locked["spur_reference_dbc"] < locked["spur_input_dbc"] - 20


def test_power_from_supply_current(locked):
    assert locked["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_settled_loop_settles_at_once(locked):
    assert locked["settle_ns"] < 1.0


def test_missing_vector_fails():
    data, stop = synthesise()
    del data[bench.FB]
    with pytest.raises(KeyError):
        bench.figures({"vdd": VDD, "t_step": bench.T_CLOSE}, data, stop)
