# =============================================================================
# test_loopcalc.py: checks of the linear loop model
# =============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from tildar import loopcalc

ICP = 50e-6
KVCO = 5e9
R = 5e3
C1 = 7.2e-12
C2 = 115e-15
FREF2 = 1.25e9


# -----------------------------------------------------------------------------
# Hand-computed case
# -----------------------------------------------------------------------------

def test_second_order_loop_matches_hand_numbers():
    # With C2 = 0, |G| = K sqrt(1 + (w tz)^2) / w^2, where K = Icp Kvco / (N C1)
    # = 8.6806e15 and K tz = Icp R Kvco / N = 3.125e8 rad/s. Then
    # w^2 = ((K tz)^2 + sqrt((K tz)^4 + 4 K^2)) / 2 gives fc = 49.93 MHz and
    # PM = atan(w tz) = 84.94 degrees.
    fc = loopcalc.crossover(ICP, KVCO, R, C1, 0.0)
    pm = loopcalc.phase_margin(ICP, KVCO, R, C1, 0.0)
    assert fc == pytest.approx(49.93e6, rel=0.01)
    assert pm == pytest.approx(84.94, abs=0.5)


def test_zero_and_pole():
    fz, fp = loopcalc.zero_pole(R, C1, C2)
    assert fz == pytest.approx(1 / (2 * math.pi * R * C1))
    assert fp == pytest.approx((C1 + C2) / (2 * math.pi * R * C1 * C2))
    assert loopcalc.zero_pole(R, C1, 0.0)[1] == math.inf


def test_delay_costs_phase_only():
    plain = loopcalc.crossover(ICP, KVCO, R, C1, C2)
    delayed = loopcalc.crossover(ICP, KVCO, R, C1, C2, fref2=FREF2, delay=50e-12)
    assert delayed == pytest.approx(plain, rel=1e-6)

    pm_plain = loopcalc.phase_margin(ICP, KVCO, R, C1, C2)
    pm_delayed = loopcalc.phase_margin(ICP, KVCO, R, C1, C2, fref2=FREF2, delay=50e-12)
    expected = math.degrees(2 * math.pi * plain * (0.5 / FREF2 + 50e-12))
    assert pm_plain - pm_delayed == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------
# Pump current
# -----------------------------------------------------------------------------

def test_doubling_icp_raises_fc_and_lowers_margin():
    # Above the zero fc follows Icp, below it fc follows sqrt(Icp). At the
    # plan values fc sits ten times above the zero, so the factor is near 2.
    fc1 = loopcalc.crossover(ICP, KVCO, R, C1, C2)
    fc2 = loopcalc.crossover(2 * ICP, KVCO, R, C1, C2)
    assert 1.85 < fc2 / fc1 < 2.0

    pm1 = loopcalc.phase_margin(ICP, KVCO, R, C1, C2, fref2=FREF2, delay=50e-12)
    pm2 = loopcalc.phase_margin(2 * ICP, KVCO, R, C1, C2, fref2=FREF2, delay=50e-12)
    assert pm2 < pm1 - 5


# -----------------------------------------------------------------------------
# Phase-step response
# -----------------------------------------------------------------------------

def test_error_step_response_sign_and_integral():
    t = np.linspace(0, 2e-6, 200001)
    e = loopcalc.error_step_response(t, ICP, KVCO, R, C1, C2)
    assert e[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(e[-1]) < 1e-6
    assert e.min() < 0

    # A type II loop returns vctrl to its start, so the error integrates to
    # zero and its first moment is -1/K with K = Icp Kvco / (N (C1 + C2)).
    area = trapezoid(np.abs(e), t)
    assert abs(trapezoid(e, t)) < 1e-6 * area
    k = ICP * KVCO / (4 * (C1 + C2))
    assert trapezoid(t * e, t) == pytest.approx(-1 / k, rel=1e-3)


def test_error_step_response_before_step_is_zero():
    e = loopcalc.error_step_response([-1e-9, 0.0], ICP, KVCO, R, C1, 0.0)
    assert e[0] == 0.0
    assert e[1] == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("r, c1, c2", [(-5e3, C1, C2), (R, 0.0, C2), (R, C1, -1e-15),
                                       (math.nan, C1, C2)])
def test_garbled_filter_raises(r, c1, c2):
    with pytest.raises(ValueError):
        loopcalc.crossover(ICP, KVCO, r, c1, c2)
    with pytest.raises(ValueError):
        loopcalc.error_step_response([0.0], ICP, KVCO, r, c1, c2)


def test_garbled_loop_raises():
    with pytest.raises(ValueError):
        loopcalc.open_loop(1e6, 0.0, KVCO, R, C1, C2)
    with pytest.raises(ValueError):
        loopcalc.phase_margin(ICP, KVCO, R, C1, C2, fref2=-1.0)
    with pytest.raises(ValueError):
        loopcalc.phase_margin(ICP, KVCO, R, C1, C2, delay=-1e-12)


# -----------------------------------------------------------------------------
# Tuning pole of the ring
# -----------------------------------------------------------------------------

def test_tuning_pole_costs_its_phase_at_the_crossover():
    tau = 1 / (2 * math.pi * 345.5e6)
    plain = loopcalc.phase_margin(ICP, KVCO, R, C1, C2, fref2=FREF2)
    fc = loopcalc.crossover(ICP, KVCO, R, C1, C2, tune_tau=tau)
    pole_deg = math.degrees(math.atan(2 * math.pi * fc * tau))
    # the pole's own phase at the new crossover, the rest of the loop unchanged
    rest = loopcalc.open_loop(fc, ICP, KVCO, R, C1, C2, fref2=FREF2)
    expected = 180 + math.degrees(np.angle(rest)) - pole_deg
    moved = loopcalc.phase_margin(ICP, KVCO, R, C1, C2, fref2=FREF2, tune_tau=tau)
    assert moved == pytest.approx(expected, abs=0.01)
    # near 8 degrees at 50 MHz: half or twice the pole would miss by 4
    assert plain - moved == pytest.approx(pole_deg, abs=1.0)
    assert 6 < pole_deg < 10
    gain = loopcalc.open_loop(fc, ICP, KVCO, R, C1, C2, tune_tau=tau)
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)


def test_tuning_pole_negative_fails():
    with pytest.raises(ValueError):
        loopcalc.open_loop(1e6, ICP, KVCO, R, C1, C2, tune_tau=-1e-12)
