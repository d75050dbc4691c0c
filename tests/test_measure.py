# =============================================================================
# test_measure.py: edge, band, spur, power and loop-fit measures
# =============================================================================

import math

import numpy as np
import pytest
from scipy import signal

from tildar.measure import (band_overlap, crossings, fit_bandwidth,
                            mean_power_mw, phase_errors, spur_dbc,
                            step_error_pct, worst_magnitude, worst_max,
                            worst_min)

PS = 1e-12


# =============================================================================
# crossings
# =============================================================================

FREQ = 1e9
PHASE = 0.3


def sine():
    t = np.linspace(0.0, 3e-9, 3001)
    return t, np.sin(2 * np.pi * FREQ * t + PHASE)


def test_crossings_rise_and_fall_of_sine():
    t, v = sine()
    period = 1 / FREQ
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    first_rise = (2 * np.pi - PHASE) / (2 * np.pi * FREQ)
    first_fall = (np.pi - PHASE) / (2 * np.pi * FREQ)
    assert rise == pytest.approx(first_rise + period * np.arange(3), abs=0.01 * PS)
    assert fall == pytest.approx(first_fall + period * np.arange(3), abs=0.01 * PS)


def test_crossings_off_centre_level():
    t, v = sine()
    rise = crossings(t, v, 0.5)
    fall = crossings(t, v, 0.5, "fall")
    assert rise[0] == pytest.approx((np.pi / 6 - PHASE) / (2 * np.pi * FREQ), abs=0.05 * PS)
    assert fall[0] == pytest.approx((5 * np.pi / 6 - PHASE) / (2 * np.pi * FREQ), abs=0.05 * PS)


def test_crossings_both_is_sorted_union():
    t, v = sine()
    both = crossings(t, v, 0.0, "both")
    union = np.sort(np.concatenate([crossings(t, v, 0.0, "rise"),
                                    crossings(t, v, 0.0, "fall")]))
    assert both == pytest.approx(union)
    assert both.size == 6


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
])
def test_crossings_bad_input_raises(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# =============================================================================
# phase_errors
# =============================================================================

REF2_PERIOD = 800 * PS


@pytest.mark.parametrize("shift", [12 * PS, -12 * PS])
def test_phase_error_sign(shift):
    ref = np.arange(20) * REF2_PERIOD + 100 * PS
    errors = phase_errors(ref, ref + shift)
    assert errors == pytest.approx(np.full(20, shift), abs=1e-6 * PS)


def test_phase_error_picks_nearest_edge():
    ref = np.arange(10) * REF2_PERIOD + 100 * PS
    fb = np.concatenate([[50 * PS - REF2_PERIOD], ref - 12 * PS, [ref[-1] + REF2_PERIOD]])
    assert phase_errors(ref, fb) == pytest.approx(np.full(10, -12 * PS))


def test_phase_error_empty_raises():
    with pytest.raises(ValueError):
        phase_errors([1e-9], [])


# =============================================================================
# Worst-case pickers
# =============================================================================

@pytest.mark.parametrize("values", [[-30, 20], [20, -30]])
def test_worst_pickers(values):
    assert worst_magnitude(values) == -30
    assert worst_max(values) == 20
    assert worst_min(values) == -30


def test_worst_magnitude_keeps_positive_sign():
    assert worst_magnitude([5, -3, 40, -39]) == 40


@pytest.mark.parametrize("picker", [worst_magnitude, worst_max, worst_min])
@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_pickers_bad_input_raises(picker, values):
    with pytest.raises(ValueError):
        picker(values)


# =============================================================================
# band_overlap
# =============================================================================

# (3.0 - 2.7) / 2.7 = 11.11 % and (4.0 - 3.8) / 3.8 = 5.263 %
OVERLAPPING = [(2.0e9, 3.0e9), (2.7e9, 4.0e9), (3.8e9, 5.6e9)]
# (3.0 - 3.2) / 3.2 = -6.25 %
GAPPED = [(2.0e9, 3.0e9), (3.2e9, 4.6e9)]


@pytest.mark.parametrize("order", [1, -1])
def test_band_overlap_least_pair(order):
    assert band_overlap(OVERLAPPING[::order]) == pytest.approx(0.2 / 3.8 * 100)


def test_band_overlap_any_order():
    shuffled = [OVERLAPPING[1], OVERLAPPING[2], OVERLAPPING[0]]
    assert band_overlap(shuffled) == pytest.approx(0.2 / 3.8 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_band_overlap_gap_is_negative(order):
    assert band_overlap(GAPPED[::order]) == pytest.approx(-6.25)


@pytest.mark.parametrize("bands", [
    [(2.0e9, 3.0e9)],
    [(2.0e9, 3.0e9), (4.0e9, 3.5e9)],
    [(2.0e9, 3.0e9), (3.0e9, 3.0e9)],
    [(2.0e9, 3.0e9), (np.nan, 4.0e9)],
])
def test_band_overlap_bad_input_raises(bands):
    with pytest.raises(ValueError):
        band_overlap(bands)


# =============================================================================
# spur_dbc
# =============================================================================

CLOCK = 5e9
SPUR_LOW = 625e6
SPUR_HIGH = 1.25e9


def modulated_edges(peak_low, peak_high, count=2000):
    nominal = np.arange(count) / CLOCK
    return (nominal + 3 * PS
            + peak_low * np.sin(2 * np.pi * SPUR_LOW * nominal)
            + peak_high * np.cos(2 * np.pi * SPUR_HIGH * nominal + 1.0))


def expected_dbc(peak):
    beta = 2 * np.pi * peak * CLOCK
    return 20 * math.log10(beta / 2)


def test_spur_levels():
    spurs = spur_dbc(modulated_edges(0.2 * PS, 0.05 * PS), [SPUR_LOW, SPUR_HIGH])
    # 0.2 ps at 5 GHz: beta = 6.283 mrad, -50.06 dBc
    assert spurs[SPUR_LOW] == pytest.approx(expected_dbc(0.2 * PS), abs=0.2)
    assert spurs[SPUR_HIGH] == pytest.approx(expected_dbc(0.05 * PS), abs=0.2)
    assert spurs[SPUR_LOW] == pytest.approx(-50.06, abs=0.2)


def test_spur_doubles_by_6db():
    single = spur_dbc(modulated_edges(0.2 * PS, 0.05 * PS), [SPUR_LOW])[SPUR_LOW]
    double = spur_dbc(modulated_edges(0.4 * PS, 0.05 * PS), [SPUR_LOW])[SPUR_LOW]
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_on_record_of_partial_periods():
    edges = modulated_edges(0.2 * PS, 0.0, count=1234)
    assert spur_dbc(edges, [SPUR_LOW])[SPUR_LOW] == pytest.approx(expected_dbc(0.2 * PS), abs=0.2)


def test_spur_on_two_offset_periods():
    edges = modulated_edges(0.2 * PS, 0.0, count=17)
    assert spur_dbc(edges, [SPUR_LOW])[SPUR_LOW] == pytest.approx(expected_dbc(0.2 * PS), abs=0.2)


@pytest.mark.parametrize("edges, offsets", [
    (np.arange(10) / CLOCK, [SPUR_LOW]),
    (np.arange(2000) / CLOCK, [0.0]),
    (np.arange(2000) / CLOCK, [3e9]),
    (np.arange(2000)[::-1] / CLOCK, [SPUR_LOW]),
])
def test_spur_bad_input_raises(edges, offsets):
    with pytest.raises(ValueError):
        spur_dbc(edges, offsets)


# =============================================================================
# mean_power_mw
# =============================================================================

def test_power_of_constant_current():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)
    assert mean_power_mw(t, i, 0.7, 2e-9, 7.5e-9) == pytest.approx(0.7)


def test_power_of_square_current():
    # 2 mA for the first half of each 1 ns period, 1 ps edges
    period = 1e-9
    corners = []
    for cycle in range(4):
        start = cycle * period
        corners += [(start, 0.0), (start + 1 * PS, -2e-3),
                    (start + 0.5 * period, -2e-3), (start + 0.5 * period + 1 * PS, 0.0)]
    t, i = np.array(corners).T
    assert mean_power_mw(t, i, 0.7, 0.0, 3e-9) == pytest.approx(0.7, rel=2e-3)
    assert mean_power_mw(t, i, 0.7, 1e-9 + 1 * PS, 1.5e-9) == pytest.approx(1.4, rel=1e-3)
    assert mean_power_mw(t, i, 0.7, 1.5e-9 + 1 * PS, 2e-9) == pytest.approx(0.0, abs=1e-9)


def test_power_credits_returned_charge():
    # 2 mA drawn for 3/4 of each 1 ns period, 2 mA returned for 1/4
    period = 1e-9
    corners = []
    for cycle in range(4):
        start = cycle * period
        corners += [(start, -2e-3), (start + 0.75 * period - 1 * PS, -2e-3),
                    (start + 0.75 * period, 2e-3), (start + period - 1 * PS, 2e-3)]
    t, i = np.array(corners).T
    assert mean_power_mw(t, i, 0.7, 0.0, 3e-9) == pytest.approx(0.7, rel=3e-3)


@pytest.mark.parametrize("amps, mw", [(-1e-3, 0.7), (1e-3, -0.7)])
def test_power_sign_follows_the_supply_current(amps, mw):
    t = np.linspace(0, 10e-9, 101)
    assert mean_power_mw(t, np.full_like(t, amps), 0.7, 1e-9, 9e-9) == pytest.approx(mw)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 2e-9), (1e-9, 11e-9), (3e-9, 2e-9)])
def test_power_window_outside_raises(t0, t1):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        mean_power_mw(t, np.ones_like(t), 0.7, t0, t1)


# =============================================================================
# fit_bandwidth and step_error_pct
# =============================================================================

STEP = 100 * PS


def second_order(fc, zeta, t):
    # open loop (2*zeta*wn*s + wn^2)/s^2, crossover at wc = wn*k
    k = math.sqrt(2 * zeta**2 + math.sqrt(4 * zeta**4 + 1))
    wn = 2 * np.pi * fc / k
    return STEP * signal.step(([1, 0, 0], [1, 2 * zeta * wn, wn**2]), T=t)[1]


def third_order(fc, zero_ratio, pole_ratio, t):
    wc = 2 * np.pi * fc
    wz, wp = wc / zero_ratio, wc * pole_ratio
    gain = wc**2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    # error 1/(1 + G) with G = gain*(1 + s/wz) / (s^2*(1 + s/wp))
    num = [1 / wp, 1, 0, 0]
    den = [1 / wp, 1, gain / wz, gain]
    return STEP * signal.step((num, den), T=t)[1]


def samples(count=250):
    # one sample a ref2 period, the first just after the step
    return 10 * PS + np.arange(count) * REF2_PERIOD


@pytest.mark.parametrize("zeta", [0.5, 0.8, 1.3])
def test_second_order_fit_ratio(zeta):
    t = samples()
    fast = fit_bandwidth(t, second_order(50e6, zeta, t), STEP)
    slow = fit_bandwidth(t, second_order(40e6, zeta, t), STEP)
    assert fast == pytest.approx(50e6, rel=0.01)
    assert fast / slow == pytest.approx(1.25, rel=0.03)


def test_fit_with_phase_noise():
    t = samples()
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 0.01 * STEP, t.size)
    fast = fit_bandwidth(t, second_order(50e6, 0.8, t) + noise, STEP)
    slow = fit_bandwidth(t, second_order(40e6, 0.8, t) + noise, STEP)
    assert fast / slow == pytest.approx(1.25, rel=0.03)


def test_third_order_fit_ratio():
    t = samples()
    fast = fit_bandwidth(t, third_order(50e6, 8, 8, t), STEP, zero_ratio=8, pole_ratio=8)
    slow = fit_bandwidth(t, third_order(40e6, 8, 8, t), STEP, zero_ratio=8, pole_ratio=8)
    assert fast == pytest.approx(50e6, rel=0.01)
    assert fast / slow == pytest.approx(1.25, rel=0.03)


def test_fit_with_negative_step():
    t = samples()
    assert fit_bandwidth(t, -second_order(50e6, 0.8, t), -STEP) == pytest.approx(50e6, rel=0.01)


def test_step_error_identical_is_zero():
    t = samples()
    response = second_order(45e6, 0.8, t)
    assert step_error_pct(t, response, t, response, STEP) == pytest.approx(0.0, abs=0.5)


def test_step_error_known_pair():
    # (50 - 40) / 50 = 20 %, above the peak response difference of 11 %
    t = samples()
    model = second_order(40e6, 0.8, t)
    transistor = second_order(50e6, 0.8, t)
    assert step_error_pct(t, model, t, transistor, STEP) == pytest.approx(20.0, abs=1.0)
    # swapped roles: (50 - 40) / 40 = 25 %
    assert step_error_pct(t, transistor, t, model, STEP) == pytest.approx(25.0, abs=1.0)


def test_step_error_resamples_transistor():
    t_model = samples()
    t_transistor = 10 * PS + np.arange(500) * REF2_PERIOD / 2
    model = second_order(50e6, 0.8, t_model)
    transistor = second_order(50e6, 0.8, t_transistor)
    assert step_error_pct(t_model, model, t_transistor, transistor, STEP) < 0.5


def test_fit_bad_input_raises():
    t = samples()
    response = second_order(50e6, 0.8, t)
    with pytest.raises(ValueError):
        fit_bandwidth(t, np.zeros_like(t), STEP)
    with pytest.raises(ValueError):
        fit_bandwidth(t[:5], response[:5], STEP)
    with pytest.raises(ValueError):
        fit_bandwidth(t, response, 0.0)
    with pytest.raises(ValueError):
        fit_bandwidth(t, response, STEP, zero_ratio=8)
    with pytest.raises(ValueError):
        fit_bandwidth(t, response[:-1], STEP)
