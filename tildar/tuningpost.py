# =============================================================================
# tuningpost.py: pole of the ring's tuning path from a vctrl step
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from tildar.measure import crossings
from tildar.waves import read_wrdata, require

OUTPUT         = "v(outp)"
CONTROL        = "v(vctrl)"
STEP_FILE      = "tuning_step.txt"
REFERENCE_FILE = "tuning_reference.txt"

MIN_PERIODS  = 20
TAIL_SHARE   = 0.5
QUIET_SHARE  = 0.02
TAU_GRID     = np.geomspace(1e-12, 20e-9, 100)
DELAY_GRID   = np.linspace(0.0, 400e-12, 41)
CROSSOVERS   = (25e6, 53e6)


class TuningError(ValueError):
    pass


# -----------------------------------------------------------------------------
# vctrl step and phase
# -----------------------------------------------------------------------------
def _half_crossing(times, control, before, after):
    half = (before + after) / 2
    sign = 1.0 if after > before else -1.0
    first = int(np.argmax((control - half) * sign >= 0))
    if first == 0:
        raise TuningError("vctrl starts past the middle of its step")
    ratio = (half - control[first - 1]) / (control[first] - control[first - 1])
    return times[first - 1] + ratio * (times[first] - times[first - 1])


def control_step(times, control, start):
    """Time of the step's midpoint and its size, from vctrl after start."""
    times = np.asarray(times, dtype=float)
    control = np.asarray(control, dtype=float)
    kept = times >= start
    times, control = times[kept], control[kept]
    if times.size < 4:
        raise TuningError("too few vctrl samples after the first output edge")
    if abs(control[-1] - control[0]) < 1e-4:
        raise TuningError(f"vctrl moves by {(control[-1] - control[0]) * 1e3:.3f} mV, "
                          "no step was applied")

    # levels are medians on each side, so that a kick on either end of the
    # run does not set the step size
    middle = _half_crossing(times, control, control[0], control[-1])
    before = float(np.median(control[times < middle]))
    after = float(np.median(control[times > middle]))
    return _half_crossing(times, control, before, after), after - before


def period_means(times, values, edges):
    """Mean of values over each period between consecutive edges."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if edges.size < 2:
        raise TuningError("fewer than two edges to average vctrl over")
    area = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    return np.diff(np.interp(edges, times, area)) / np.diff(edges)


def phase_advance(step_edges, reference_edges):
    """Cycles gained by the stepped run at each of its own edges."""
    covered = (step_edges >= reference_edges[0]) & (step_edges <= reference_edges[-1])
    edges = step_edges[covered]
    cycles = np.arange(step_edges.size)[covered]
    reference_cycles = np.interp(edges, reference_edges, np.arange(reference_edges.size))
    return edges, cycles - reference_cycles


# -----------------------------------------------------------------------------
# Fit of the frequency change per period
# -----------------------------------------------------------------------------
def _ramp(x):
    return np.maximum(x, 0.0)


def _lagged(x, tau):
    """Integral of 1 - exp(-t/tau) from 0 to x, zero before the step."""
    x = _ramp(x)
    return x - tau * -np.expm1(-x / tau)


def _columns(starts, ends, t_step, tau, delay):
    width = ends - starts
    instant = (_ramp(ends - t_step) - _ramp(starts - t_step)) / width
    pole = (_lagged(ends - t_step - delay, tau) - _lagged(starts - t_step - delay, tau)) / width
    return np.column_stack([instant, pole])


def _solve(starts, ends, change, t_step, tau, delay, instant):
    matrix = _columns(starts, ends, t_step, tau, delay)
    if not instant:
        matrix = matrix[:, 1:]
    weights, norm = optimize.nnls(matrix, change)
    if not instant:
        weights = np.concatenate([[0.0], weights])
    return weights, norm


def _fit_form(starts, ends, change, t_step, instant):
    def cost(point):
        tau, delay = math.exp(point[0]), point[1] if not instant else 0.0
        if delay < 0:
            return math.inf
        return _solve(starts, ends, change, t_step, tau, delay, instant)[1]

    delays = [0.0] if instant else DELAY_GRID
    start = min(([math.log(tau), delay] for tau in TAU_GRID for delay in delays), key=cost)
    if instant:
        start = start[:1]
    found = optimize.minimize(cost, start, method="Nelder-Mead",
                              options={"xatol": 1e-5, "fatol": 1e-12, "maxiter": 2000})
    tau = math.exp(found.x[0])
    delay = 0.0 if instant else max(found.x[1], 0.0)
    return tau, delay, float(found.fun)


def fit_pole(starts, ends, change, t_step):
    """Instant share or dead time, and single pole, of a period-averaged step.

    change[k] is the mean frequency change from starts[k] to ends[k], of
    positive sign. Two forms are fitted, an instant part plus a pole and a
    pole after a dead time, and the closer is kept. Both parts together
    would trade against each other once the pole is well under a period.
    """
    forms = [_fit_form(starts, ends, change, t_step, instant) for instant in (True, False)]
    (tau, delay, _), instant = min(zip(forms, (True, False)), key=lambda pair: pair[0][2])
    if tau <= TAU_GRID[0] * 1.01 or tau >= TAU_GRID[-1] / 1.01:
        raise TuningError(f"time constant {tau:.3g} s lies at the end of the fitted range")
    weights, _ = _solve(starts, ends, change, t_step, tau, delay, instant)
    final = float(weights.sum())
    if final <= 0:
        raise TuningError("the fitted frequency change is not positive")
    residual = change - _columns(starts, ends, t_step, tau, delay) @ weights
    return {"tau": tau, "delay": delay, "direct": weights[0] / final, "final": final,
            "residual": float(np.max(np.abs(residual)) / final)}


def tail_line(edges, advance, t_step):
    """Settled frequency change and lag behind an ideal step, from the last edges.

    Over the tail the advance is final * (t - t_step - lag), whatever the
    shape of the response before it.
    """
    tail = edges >= t_step + TAIL_SHARE * (edges[-1] - t_step)
    if np.count_nonzero(tail) < MIN_PERIODS // 2:
        raise TuningError("too few edges in the settled tail")
    slope, intercept = np.polyfit(edges[tail] - t_step, advance[tail], 1)
    return float(slope), float(-intercept / slope)


# -----------------------------------------------------------------------------
# Whole response
# -----------------------------------------------------------------------------
def step_response(step_waves, reference_waves, level):
    """Response of the stepped run against the reference run."""
    for waves in (step_waves, reference_waves):
        require(waves, ["time", OUTPUT, CONTROL])
    step_edges = crossings(step_waves["time"], step_waves[OUTPUT], level)
    reference_edges = crossings(reference_waves["time"], reference_waves[OUTPUT], level)
    if min(step_edges.size, reference_edges.size) < MIN_PERIODS:
        raise TuningError(f"{min(step_edges.size, reference_edges.size)} rising edges, "
                          f"{MIN_PERIODS} or more are needed")

    # vctrl charges from zero at the start of a uic run and takes a kick from
    # the enable edge, which both runs share, so the reference is held still
    # only from the period before the step. The ring's edges couple a ripple
    # into vctrl that is the same in both runs, so the held level is judged
    # on its mean over each ring period.
    t_step, volts = control_step(step_waves["time"], step_waves[CONTROL], step_edges[0])
    window_start = reference_edges[reference_edges < t_step]
    if window_start.size == 0:
        raise TuningError("the reference run has no edge before the step")
    held = reference_edges[reference_edges >= window_start[-1]]
    quiet = np.ptp(period_means(reference_waves["time"], reference_waves[CONTROL], held))
    if quiet > QUIET_SHARE * abs(volts):
        raise TuningError(f"vctrl of the reference run moves by {quiet * 1e3:.3f} mV "
                          f"against a {volts * 1e3:.3f} mV step")

    edges, advance = phase_advance(step_edges, reference_edges)
    starts, ends = edges[:-1], edges[1:]
    change = np.diff(advance) / (ends - starts)
    early = ends <= t_step
    late = starts >= t_step
    if np.count_nonzero(late) < MIN_PERIODS:
        raise TuningError(f"{np.count_nonzero(late)} whole periods after the step, "
                          f"{MIN_PERIODS} or more are needed")
    if not np.any(early):
        raise TuningError("no whole period before the step")

    settled, lag = tail_line(edges, advance, t_step)
    if settled * volts <= 0:
        raise TuningError("the ring frequency moves against the vctrl step")
    drift = float(np.max(np.abs(change[early])))
    if drift > QUIET_SHARE * abs(settled):
        raise TuningError(f"the runs differ by {drift:.4g} Hz before the step, so they "
                          "are not the same ring")

    sign = math.copysign(1.0, settled)
    used = ends > t_step
    fit = fit_pole(starts[used], ends[used], sign * change[used], t_step)

    periods = 1 / np.diff(reference_edges)
    middles = (reference_edges[:-1] + reference_edges[1:]) / 2
    frequency = float(np.interp(t_step, middles, periods))
    return {
        "t_step": t_step,
        "volts": volts,
        "frequency": frequency,
        "settled": settled,
        "lag": lag,
        "pole": 1 / (2 * math.pi * lag) if lag > 0 else math.inf,
        "gain": settled / volts / frequency,
        "fit_pole": 1 / (2 * math.pi * fit["tau"]),
        "tau": fit["tau"],
        "delay": fit["delay"],
        "direct": fit["direct"],
        "residual": fit["residual"],
        "fit_lag": (1 - fit["direct"]) * (fit["tau"] + fit["delay"]),
        "starts": starts, "ends": ends, "change": change,
    }


def phase_cost(pole, frequency):
    """Phase in degrees that a unity-gain pole at pole (Hz) costs at frequency."""
    return math.degrees(math.atan(frequency / pole))


def report(result):
    lines = [
        f"tuning_f_ghz = {result['frequency'] / 1e9:.4f}",
        f"tuning_step_mv = {result['volts'] * 1e3:.4f}",
        f"tuning_pole_mhz = {result['pole'] / 1e6:.1f}",
        f"tuning_lag_ps = {result['lag'] * 1e12:.2f}",
        f"tuning_fit_pole_mhz = {result['fit_pole'] / 1e6:.1f}",
        f"tuning_fit_delay_ps = {result['delay'] * 1e12:.2f}",
        f"tuning_fit_lag_ps = {result['fit_lag'] * 1e12:.2f}",
        f"tuning_direct_pct = {result['direct'] * 100:.2f}",
        f"tuning_residual_pct = {result['residual'] * 100:.2f}",
        f"kvco_step_per_v = {result['gain']:.4f}",
    ]
    for crossover in CROSSOVERS:
        lines.append(f"tuning_phase_{crossover / 1e6:.0f}mhz_deg = "
                     f"{phase_cost(result['pole'], crossover):.3f}")
    return "\n".join(lines)


def fail(message):
    sys.exit(f"tuningpost: {message}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        step_waves = read_wrdata(Path(folder) / STEP_FILE)
        reference_waves = read_wrdata(Path(folder) / REFERENCE_FILE)
        require(step_waves, OUTPUT)
        output = step_waves[OUTPUT]
        level = (np.max(output) + np.min(output)) / 2
        result = step_response(step_waves, reference_waves, level)
    except ValueError as error:
        fail(str(error))
    print(report(result))


if __name__ == "__main__":
    main()
