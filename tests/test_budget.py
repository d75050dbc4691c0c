# =============================================================================
# test_budget.py: jitter budget, kick sensitivity and loop transfer
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from tildar import budget
from tildar.noisebench import BenchError, read_raw

CASES = Path(__file__).parent / "cases" / "noise"
PERIOD = 200e-12
CARRIER = 5e9


# =============================================================================
# Output spectrum and integral
# =============================================================================

def analytic_ring_jitter(a_white, f1, f2):
    # L = a / (2 pi f)^2, both sidebands
    integral = a_white / (2 * math.pi) ** 2 * (1 / f1 - 1 / f2)
    return math.sqrt(2 * integral) / (2 * math.pi * CARRIER)


def test_ring_thermal_integral():
    loop, sources = budget.read_table(CASES / "budget_good.txt")
    sigma, shares = budget.jitter(loop, sources)
    assert sigma == pytest.approx(analytic_ring_jitter(1e3, 10e3, 100e6), rel=0.01)
    assert shares["ring_thermal"] == pytest.approx(100.0, abs=0.1)
    assert shares["pump"] == 0.0


def test_ring_slopes():
    loop, sources = budget.read_table(CASES / "budget_good.txt")
    sources = [dict(s, flicker=1e9) if s["kind"] == "ring" else s for s in sources]
    f, parts = budget.curves(loop, sources)
    band = (f > 1e5) & (f < 1e8)
    thermal = np.polyfit(np.log10(f[band]), 10 * np.log10(parts["ring_thermal"][band]), 1)[0]
    flicker = np.polyfit(np.log10(f[band]), 10 * np.log10(parts["ring_flicker"][band]), 1)[0]
    assert thermal == pytest.approx(-20.0, abs=0.05)
    assert flicker == pytest.approx(-30.0, abs=0.05)


def test_jitter_scales_with_root_of_noise():
    loop, sources = budget.read_table(CASES / "budget_good.txt")
    base, _ = budget.jitter(loop, sources)
    doubled = [dict(s, white=4 * s["white"]) for s in sources]
    assert budget.jitter(loop, doubled)[0] == pytest.approx(2 * base, rel=1e-6)


# =============================================================================
# Impulse sensitivity from kicks
# =============================================================================

def known_isf(phase, dc=0.2, peak=5e14):
    return peak * (dc + np.cos(2 * np.pi * phase))


def kick_record(charge=20e-18, count=24, spacing=4, guard=1.5):
    """Two edge series of a ring whose kicks shift it by a known sensitivity."""
    phases = (np.arange(count) + 0.5) / count
    kicks = (10 + spacing * np.arange(count) + phases) * PERIOD
    shifts = -known_isf(phases) * charge * PERIOD / (2 * math.pi)
    cycles = np.arange(10 + spacing * count + 4)
    series = []
    for offset in (0.0, 0.5):
        edges = (cycles + offset) * PERIOD + 3e-12
        for kick, shift in zip(kicks, shifts):
            edges = np.where(edges > kick, edges + shift, edges)
        series.append(edges)
    return series, kicks, np.full(count, guard * PERIOD), phases, charge


def test_kick_sensitivity_recovered():
    series, kicks, guards, phases, charge = kick_record()
    period, shifts, residual = budget.kick_shifts(series, kicks, guards)
    h = budget.sensitivity(shifts, np.full(len(kicks), charge), period)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-17
    assert np.allclose(h, known_isf(phases), rtol=1e-4, atol=1e10)


def test_kick_sign_advances_phase():
    # a charge that moves edges earlier must read as positive sensitivity
    series, kicks, guards, phases, charge = kick_record()
    _, shifts, _ = budget.kick_shifts(series, kicks, guards)
    h = budget.sensitivity(shifts, np.full(len(kicks), charge), PERIOD)
    first = np.argmin(np.abs(phases - 0.02))
    assert shifts[first] < 0 and h[first] > 0


def test_isf_dc_and_rms():
    phases = np.arange(48) / 48
    dc, rms = budget.isf_figures(phases, known_isf(phases))
    assert dc == pytest.approx(0.2 * 5e14, rel=0.01)
    assert rms == pytest.approx(5e14 * math.sqrt(0.2 ** 2 + 0.5), rel=0.01)


def test_kick_without_edges_fails():
    series, kicks, guards, _, _ = kick_record()
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(series, kicks, np.full(len(kicks), 5 * PERIOD))


def test_kick_series_skipping_a_cycle_fails():
    series, kicks, guards, _, _ = kick_record()
    series[0] = np.delete(series[0], 4)
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(series, kicks, guards)


# =============================================================================
# Densities and edge timing
# =============================================================================

def test_split_density():
    f = np.logspace(3, 10, 36)
    white, flicker = budget.split_density(f, 4e-24 + 2e-16 / f)
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-16, rel=1e-3)


@pytest.mark.parametrize("density", [np.full(36, -1e-24), np.full(36, np.nan), np.full(3, 1e-24)])
def test_split_density_bad_input(density):
    with pytest.raises(budget.BudgetError):
        budget.split_density(np.logspace(3, 10, density.size), density)


def test_ring_coefficients():
    a_white, a_flicker = budget.ring_coefficients([2e15] * 4, [1e-23, 3e-23, 1e-23, 3e-23],
                                                  [0.0, 4e-16, 0.0, 4e-16])
    assert a_white == pytest.approx(0.5 * 4e30 * 2e-23)
    assert a_flicker == pytest.approx(0.5 * (2e15 * 1e-8) ** 2)


def test_edge_jitter():
    sigma2, flicker = budget.edge_jitter(1e-23, 1e-15, 100e-6, 20e9, 0.7)
    duration = 0.6 * 0.7 / 20e9
    assert sigma2 == pytest.approx(0.5 * 1e-23 * duration / 1e-8)
    assert flicker == pytest.approx(1e-15 * (duration / 100e-6) ** 2)


# =============================================================================
# Loop transfer
# =============================================================================

LOOP = {"carrier": 5e9, "fref2": 1.25e9, "divide": 4, "icp": 50e-6, "kvco": 5e9,
        "r": 5e3, "c1": 7.2e-12, "c2": 115e-15, "delay": 30e-12, "tune_tau": 0.0}


def test_tuning_pole_adds_peaking_in_band():
    # a 400 MHz pole in the tuning path lowers the margin, so the error
    # transfer peaks higher near the crossover than without it
    frequency = np.logspace(6, 9, 301)
    _, plain = budget.transfers(frequency, LOOP)
    _, lagged = budget.transfers(frequency, dict(LOOP, tune_tau=1 / (2 * math.pi * 400e6)))
    assert np.max(np.abs(lagged)) > np.max(np.abs(plain)) * 1.02


def test_closed_loop_limits():
    forward, error = budget.transfers(np.array([1e2, 5e9]), LOOP)
    assert abs(forward[0]) == pytest.approx(4.0, rel=1e-3)
    assert abs(error[0]) < 1e-3
    assert abs(error[1]) == pytest.approx(1.0, abs=0.01)
    assert abs(forward[1]) < 0.05


def test_pump_reaches_output_through_low_pass():
    sources = [{"name": "ring", "kind": "ring", "white": 0.0, "flicker": 0.0},
               {"name": "pump", "kind": "current", "white": 1e-24, "flicker": 0.0},
               {"name": "filter", "kind": "filter", "white": 0.0, "flicker": 0.0},
               {"name": "path", "kind": "timing", "white": 0.0, "flicker": 0.0}]
    f, parts = budget.curves(LOOP, sources, np.array([1e3]))
    expected = 0.5 * 1e-24 * (2 * math.pi * 4 / LOOP["icp"]) ** 2
    assert parts["pump"][0] == pytest.approx(expected, rel=1e-3)


# =============================================================================
# Source table and picker
# =============================================================================

@pytest.mark.parametrize("name", ["budget_missing_loop.txt", "budget_missing_kind.txt",
                                  "budget_garbled.txt", "budget_negative.txt",
                                  "budget_unknown_kind.txt", "budget_absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(budget.BudgetError):
        budget.read_table(CASES / name)


@pytest.mark.parametrize("shares, expected", [
    ({"pump": 10.0, "ring_flicker": 60.0, "resistor": 30.0}, "ring_flicker"),
    ({"ring_flicker": 60.0, "pump": 10.0, "resistor": 30.0}, "ring_flicker"),
    ({"resistor": 30.0, "pump": 70.0}, "pump"),
    ({"pump": 70.0, "resistor": 30.0}, "pump"),
])
def test_dominant_in_both_orders(shares, expected):
    assert budget.dominant(shares) == expected


def test_dominant_rejects_nan():
    with pytest.raises(budget.BudgetError):
        budget.dominant({"pump": float("nan"), "resistor": 1.0})


# =============================================================================
# Raw files of the frozen states
# =============================================================================

def test_read_raw():
    data = read_raw(CASES / "raw_small.raw")
    assert list(data["xdut.p1"]) == [0.1, 0.2]
    assert data["time"][1] == pytest.approx(1e-12)


def test_read_raw_truncated():
    with pytest.raises(BenchError):
        read_raw(CASES / "raw_truncated.raw")
