# =============================================================================
# stepfit.py: loop bandwidth from a phase-step response
# =============================================================================

import math

import numpy as np
from scipy import optimize

from tildar import loopcalc

# Loop shape used when the caller gives none: the planned filter
SHAPE = {"r": 5e3, "c1": 7.2e-12, "c2": 115e-15, "n": loopcalc.N_DIV, "delay": 0.0}
KVCO_UNIT = 1e9
MIN_POINTS = 8


def _response(times, errors, step):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError("times and errors must be one-dimensional and of equal length")
    if times.size < MIN_POINTS:
        raise ValueError(f"a response needs {MIN_POINTS} or more points, got {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("the response holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step != 0):
        raise ValueError(f"step must be a non-zero number, got {step!r}")
    return times, errors / step


def paired(times, values):
    """Means of successive pairs, which cancel the alternation of a reference duty error."""
    count = len(times) // 2
    times = np.asarray(times[:2 * count], dtype=float).reshape(count, 2).mean(axis=1)
    values = np.asarray(values[:2 * count], dtype=float).reshape(count, 2).mean(axis=1)
    return times, values


def _shape(shape):
    merged = dict(SHAPE)
    merged.update({key: value for key, value in (shape or {}).items() if value is not None})
    return merged


def model_response(times, gain, shape=None):
    """Normalised error of the linear loop whose Icp*Kvco (A*Hz/V) is gain."""
    s = _shape(shape)
    return loopcalc.error_step_response(times, gain / KVCO_UNIT, KVCO_UNIT, s["r"], s["c1"],
                                        s["c2"], s["n"], s["delay"])


def crossover(gain, shape=None):
    s = _shape(shape)
    return loopcalc.crossover(gain / KVCO_UNIT, KVCO_UNIT, s["r"], s["c1"], s["c2"], s["n"])


def fit_bandwidth(times, errors, step, shape=None, pair=True):
    """Unity-gain frequency in Hz of the linear loop that best fits the response.

    times run from the step, errors are the phase error less the settled
    offset, and step is the reference step (positive when the reference
    advances, so that the error starts near +step). shape holds r, c1, c2, n
    and delay of loopcalc's loop, and only Icp*Kvco is fitted. Successive
    pairs are averaged unless pair is False.
    """
    times, normal = _response(times, errors, step)
    if pair:
        times, normal = paired(times, normal)
    if np.mean(normal[:2]) < 0.3:
        raise ValueError("the response does not start near the step with its sign")
    if times[-1] <= times[0]:
        raise ValueError("the response spans no time")

    def cost(log_gain):
        return float(np.sum((model_response(times, math.exp(log_gain), shape) - normal) ** 2))

    # coarse grid of crossovers from a twentieth to twenty times 1/span
    s = _shape(shape)
    span = times[-1]
    grid = []
    for fc in np.geomspace(0.05 / span, 20 / span, 60):
        gain = 2 * math.pi * fc * s["n"] / s["r"]
        grid.append(math.log(gain))
    start = min(grid, key=cost)
    found = optimize.minimize_scalar(cost, bracket=(start - 0.2, start, start + 0.2))
    return crossover(math.exp(found.x), shape)


def compare(transistor, model, step, model_step=None, shape=None):
    """Fitted bandwidths and the peak difference of two step responses.

    transistor and model are (times, errors) pairs. Returns a dict with
    fc_transistor, fc_model (Hz), bandwidth_pct (the difference as a share
    of the transistor's), peak_pct (largest difference of the paired,
    normalised responses over their common span, as a share of the step)
    and step_error_pct, the larger of the two.
    """
    model_step = step if model_step is None else model_step
    fc_transistor = fit_bandwidth(*transistor, step, shape)
    fc_model = fit_bandwidth(*model, model_step, shape)
    bandwidth_pct = abs(fc_model - fc_transistor) / fc_transistor * 100

    t_a, e_a = paired(*_response(*transistor, step))
    t_b, e_b = paired(*_response(*model, model_step))
    common = (t_a >= t_b[0]) & (t_a <= t_b[-1])
    if np.count_nonzero(common) < MIN_POINTS // 2:
        raise ValueError("the two responses share too short a span")
    difference = e_a[common] - np.interp(t_a[common], t_b, e_b)
    peak_pct = float(np.max(np.abs(difference)) * 100)
    return {
        "fc_transistor": fc_transistor,
        "fc_model": fc_model,
        "bandwidth_pct": bandwidth_pct,
        "peak_pct": peak_pct,
        "step_error_pct": max(bandwidth_pct, peak_pct),
    }


def agreement(transistor, model, step, model_step=None, shape=None):
    """step_error_pct of two step responses, as compare() gives it."""
    return compare(transistor, model, step, model_step, shape)["step_error_pct"]
