# =============================================================================
# noise.py: phase noise and integrated jitter from edges
# =============================================================================

import math

import numpy as np
from scipy import signal


def phase_noise(edges, nominal_period, segment=None):
    """Single-sideband phase noise L(f) in dBc/Hz of a clock from edge times.

    The time error of edge k is its time less a least-squares line through
    edge index and time, so a small frequency offset from nominal_period
    does not leak into the spectrum. The phase 2*pi*terr/nominal_period,
    sampled once per period, goes through Welch's method with a Hann window
    of segment samples (default: the largest power of two within 1/32 of
    the record) and linear detrend per segment. The one-sided density
    S_phi(f) in rad^2/Hz is halved, L(f) = 10*log10(S_phi(f)/2), so that
    the integral of 10^(L/10) over both sidebands gives the phase variance.
    The zero-frequency bin is dropped. Returns (f in Hz, L in dBc/Hz).
    """
    times = np.asarray(edges, dtype=float)
    if times.ndim != 1 or times.size < 512:
        raise ValueError(f"phase_noise needs at least 512 edges, got {times.size}")
    if np.isnan(times).any():
        raise ValueError("edges contain NaN")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edges are not strictly increasing")
    if not (nominal_period > 0):
        raise ValueError("nominal_period must be positive")

    index = np.arange(times.size, dtype=float)
    line = np.polyval(np.polyfit(index, times, 1), index)
    phase = 2.0 * np.pi * (times - line) / nominal_period

    if segment is None:
        segment = 2 ** int(math.floor(math.log2(times.size / 32)))
    if not 16 <= segment <= times.size:
        raise ValueError(f"segment of {segment} samples does not fit {times.size} edges")

    freq, density = signal.welch(phase, fs=1.0 / nominal_period, window="hann",
                                 nperseg=segment, detrend="linear",
                                 scaling="density", return_onesided=True)
    freq, density = freq[1:], density[1:]
    return freq, 10.0 * np.log10(np.maximum(density, 1e-300) / 2.0)


def integrate_jitter(f, l_dbc, f1, f2, *, carrier):
    """RMS jitter in seconds from L(f) in dBc/Hz integrated over [f1, f2].

    L is taken as straight in dB against log f between points, so each
    interval is integrated exactly as a power law.
    sigma_t = sqrt(2 * integral) / (2*pi*carrier).
    """
    freq = np.asarray(f, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    if freq.ndim != 1 or freq.shape != level.shape or freq.size < 2:
        raise ValueError("f and l_dbc must be equal-length vectors of 2 or more points")
    if np.isnan(freq).any() or np.isnan(level).any():
        raise ValueError("f or l_dbc contains NaN")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("f must be positive and strictly increasing")
    if not (carrier > 0):
        raise ValueError("carrier must be positive")
    if not (freq[0] <= f1 < f2 <= freq[-1]):
        raise ValueError(f"[{f1}, {f2}] Hz is not inside the data "
                         f"[{freq[0]}, {freq[-1]}] Hz")

    # Clip to the band
    log_freq = np.log10(freq)
    ends = np.interp(np.log10([f1, f2]), log_freq, level)
    inside = (freq > f1) & (freq < f2)
    grid = np.concatenate([[f1], freq[inside], [f2]])
    dbc = np.concatenate([[ends[0]], level[inside], [ends[1]]])

    # Power law per interval
    lower, upper = grid[:-1], grid[1:]
    density = 10.0 ** (dbc[:-1] / 10.0)
    slope = np.diff(dbc) / 10.0 / np.log10(upper / lower)
    ratio = upper / lower
    exponent = slope + 1.0
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = np.where(flat,
                    density * lower * np.log(ratio),
                    density * lower * (ratio ** safe - 1.0) / safe)

    return float(math.sqrt(2.0 * np.sum(area)) / (2.0 * np.pi * carrier))
