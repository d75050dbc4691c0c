# =============================================================================
# measure.py: edge, band, spur, power and loop-response measures
# =============================================================================
import math

import numpy as np
from scipy import integrate, optimize

EDGES = ("rise", "fall", "both")


# =============================================================================
# Input checks
# =============================================================================

def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if np.isnan(array).any():
        raise ValueError(f"{name} contains NaN")
    return array


def _time_base(t, name="t", minimum=2):
    array = _vector(t, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


# =============================================================================
# Edges and phase error
# =============================================================================

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    t = _time_base(t)
    v = _vector(v, "v", 2)
    if math.isnan(level):
        raise ValueError("level is NaN")

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        selected = rising
    elif edge == "fall":
        selected = falling
    else:
        selected = rising | falling

    index = np.nonzero(selected)[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge, positive when fb lags ref."""
    ref = _vector(ref_edges, "ref_edges")
    fb = np.sort(_vector(fb_edges, "fb_edges"))

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


# =============================================================================
# Worst-case pickers
# =============================================================================

def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    array = _vector(values, "values")
    return float(array[np.argmax(np.abs(array))])


def worst_max(values):
    return float(np.max(_vector(values, "values")))


def worst_min(values):
    return float(np.min(_vector(values, "values")))


# =============================================================================
# Band overlap
# =============================================================================

def band_overlap(bands):
    """Least overlap in % between adjacent ring bands, negative for a gap.

    Each band is (flo, fhi), its frequency at the bottom and top of the
    tuning window. Bands are ranked by centre frequency, so their order in
    the list does not matter. For each adjacent pair the overlap is
    (fhi of the slower band - flo of the faster band) / flo of the faster band.
    """
    table = np.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("bands must be a list of (flo, fhi) pairs")
    if table.shape[0] < 2:
        raise ValueError(f"band_overlap needs at least 2 bands, got {table.shape[0]}")
    if np.isnan(table).any():
        raise ValueError("bands contain NaN")
    low, high = table[:, 0], table[:, 1]
    if np.any(low >= high):
        bad = int(np.argmax(low >= high))
        raise ValueError(f"band {bad} has flo >= fhi ({low[bad]} >= {high[bad]})")
    if np.any(low <= 0):
        raise ValueError("band frequencies must be positive")

    order = np.argsort(0.5 * (low + high), kind="stable")
    low, high = low[order], high[order]
    overlaps = (high[:-1] - low[1:]) / low[1:] * 100.0
    return float(np.min(overlaps))


# =============================================================================
# Spurs from edge times
# =============================================================================

def spur_dbc(edges, offsets):
    """Spur level in dBc at each offset frequency, from rising-edge times.

    A least-squares line through edge index and edge time gives the mean
    period T0, and the residual is the time error of each edge. The phase
    deviation 2*pi*terr/T0 is fitted with a cosine and a sine at each offset
    over a record truncated to a whole number of offset periods. The peak
    deviation beta gives a sideband of 20*log10(beta/2) dBc.
    Returns {offset_hz: dbc}.
    """
    times = _time_base(edges, "edges", minimum=3)
    freqs = _vector(offsets, "offsets")
    if np.any(freqs <= 0):
        raise ValueError("offsets must be positive")

    index = np.arange(times.size, dtype=float)
    period = np.polyfit(index, times, 1)[0]
    nyquist = 0.5 / period
    if np.any(freqs >= nyquist):
        raise ValueError(f"offsets must lie below half the clock rate ({nyquist:.4g} Hz)")

    span = times[-1] - times[0]
    if span < 2.0 / freqs.min() * (1.0 - 1e-9):
        raise ValueError(
            f"edges span {span:.4g} s, less than 2 periods of the lowest offset "
            f"({2.0 / freqs.min():.4g} s)")

    result = {}
    for offset in freqs:
        # Fit the line together with the tone. A ramp and a sine are not
        # orthogonal even over whole periods, so a separate line fit takes
        # part of the tone with it (1 dB low over two periods).
        periods = math.floor(span * offset + 1e-9)
        keep = times < times[0] + periods / offset - 0.5 * period
        k = index[keep]
        tk = times[keep]
        angle = 2.0 * np.pi * offset * tk
        design = np.column_stack([np.ones_like(k), k, np.cos(angle), np.sin(angle)])
        coeffs = np.linalg.lstsq(design, tk, rcond=None)[0]
        terr_peak = math.hypot(coeffs[2], coeffs[3])
        beta = 2.0 * np.pi * terr_peak / coeffs[1]
        result[float(offset)] = 20.0 * math.log10(beta / 2.0) if beta > 0 else -math.inf
    return result


# =============================================================================
# Supply power
# =============================================================================

def mean_power_mw(t, i, vdd, t0, t1):
    """Power drawn from a supply over [t0, t1] in mW, -mean(i) * vdd.

    i is the current of the supply's voltage source as ngspice gives it,
    negative while the source delivers. The mean is signed, so charge that
    flows back into the supply during part of a cycle is credited.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape:
        raise ValueError(f"t and i differ in length ({t.size} and {i.size})")
    t = _time_base(t)
    i = _vector(i, "i", 2)
    if not (t1 > t0):
        raise ValueError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] lies outside the data [{t[0]}, {t[-1]}]")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    current = np.interp(grid, t, i)
    return float(-integrate.trapezoid(current, grid) / (t1 - t0) * vdd * 1e3)


# =============================================================================
# Loop step response
# =============================================================================

def _crossover_rad(zeta):
    # unity gain of (2*zeta*wn*s + wn^2)/s^2, in units of wn
    return math.sqrt(2.0 * zeta**2 + math.sqrt(4.0 * zeta**4 + 1.0))


def _error_response(x, shape, zero_ratio, pole_ratio):
    """Normalised phase error after a unit phase step, time x = wc*t.

    With the crossover at 1 rad/s the second-order loop has
    G(s) = (2*zeta*wn*s + wn^2)/s^2 and the third-order loop has
    G(s) = K*(1 + s/wz) / (s^2*(1 + s/wp)) with wz = 1/zero_ratio and
    wp = pole_ratio. The error is the step response of 1/(1 + G).
    """
    if zero_ratio is None:
        wn = 1.0 / _crossover_rad(shape)
        if abs(shape - 1.0) < 1e-6:
            return np.exp(-wn * x) * (1.0 - wn * x)
        num = [1.0, 0.0]
        den = [1.0, 2.0 * shape * wn, wn**2]
    else:
        wz = 1.0 / zero_ratio
        wp = pole_ratio
        gain = abs(1.0 + 1j / wp) / abs(1.0 + 1j / wz)
        num = [1.0 / wp, 1.0, 0.0]
        den = [1.0 / wp, 1.0, gain / wz, gain]

    # The error transform num/den has simple poles here, so its inverse is
    # a sum of exponentials, far faster than a general step solver.
    poles = np.roots(den)
    residues = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)
    return np.real(np.exp(np.outer(x, poles)) @ residues)


def _fit(t, response, step, zero_ratio, pole_ratio, t_step):
    t = np.asarray(t, dtype=float)
    response = np.asarray(response, dtype=float)
    if t.shape != response.shape:
        raise ValueError(f"t and response differ in length ({t.size} and {response.size})")
    t = _time_base(t, minimum=8)
    response = _vector(response, "response", 8)
    if not step or math.isnan(step):
        raise ValueError("step must be a non-zero number")
    if (zero_ratio is None) != (pole_ratio is None):
        raise ValueError("zero_ratio and pole_ratio must be given together")
    if zero_ratio is not None and not (zero_ratio > 1.0 and pole_ratio > 1.0):
        raise ValueError("zero_ratio and pole_ratio must both exceed 1")

    keep = t >= t_step
    elapsed = t[keep] - t_step
    target = response[keep] / step
    if elapsed.size < 8 or elapsed[-1] <= 0:
        raise ValueError("fewer than 8 samples after the step")
    if abs(target[0]) < 0.3:
        raise ValueError("response does not start near the step")

    third = zero_ratio is not None

    def residual(params):
        wc = math.exp(params[0])
        shape = params[1] if not third else None
        model = _error_response(wc * elapsed, shape, zero_ratio, pole_ratio)
        return model - target

    # Starting point from a coarse grid
    crossovers = np.log(np.geomspace(0.3, 300.0, 41) / elapsed[-1])
    if third:
        starts = [[log_wc] for log_wc in crossovers]
        bounds = (-np.inf, np.inf)
    else:
        starts = [[log_wc, zeta] for log_wc in crossovers for zeta in (0.5, 0.8, 1.2)]
        bounds = ([-np.inf, 0.05], [np.inf, 10.0])
    start = min(starts, key=lambda params: float(np.sum(residual(params) ** 2)))

    solution = optimize.least_squares(residual, start, bounds=bounds)
    return math.exp(solution.x[0]) / (2.0 * np.pi)


def fit_bandwidth(t, response, step, zero_ratio=None, pole_ratio=None, t_step=0.0):
    """Unity-gain frequency fc in Hz fitted to a phase-step error response.

    response is the phase error sampled at times t, starting near step at
    t_step and decaying to zero. Without ratios a second-order type-II loop
    with free damping is fitted. With zero_ratio = fc/fz and
    pole_ratio = fp/fc the third-order loop of that shape is fitted, and
    fc is its only free parameter.
    """
    return _fit(t, response, step, zero_ratio, pole_ratio, t_step)


def step_error_pct(t_a, r_a, t_b, r_b, step, zero_ratio=None, pole_ratio=None,
                   t_step=0.0):
    """Model agreement in % between response a (model) and b (transistors).

    The larger of the fitted-bandwidth difference as a share of b's
    bandwidth and the peak difference of the two responses over a's time
    base, each divided by the step.
    """
    fc_a = fit_bandwidth(t_a, r_a, step, zero_ratio, pole_ratio, t_step)
    fc_b = fit_bandwidth(t_b, r_b, step, zero_ratio, pole_ratio, t_step)
    bandwidth_pct = abs(fc_a - fc_b) / fc_b * 100.0

    t_a = np.asarray(t_a, dtype=float)
    t_b = np.asarray(t_b, dtype=float)
    common = (t_a >= max(t_b[0], t_step)) & (t_a <= t_b[-1])
    if np.count_nonzero(common) < 2:
        raise ValueError("the two responses share no time span")
    resampled = np.interp(t_a[common], t_b, np.asarray(r_b, dtype=float))
    peak_pct = np.max(np.abs(np.asarray(r_a, dtype=float)[common] - resampled)) \
        / abs(step) * 100.0
    return float(max(bandwidth_pct, peak_pct))
