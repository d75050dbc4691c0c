# =============================================================================
# budget.py: random jitter budget of the loop (estimate)
# =============================================================================
"""Every figure here is an estimate from simulated sensitivities and device
noise, never a measurement of random jitter.

Noise densities are one-sided. L(f) is half the one-sided phase density, as
in tildar.noise, so integrate_jitter turns it into rms jitter."""

import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from tildar import loopcalc
from tildar.noise import integrate_jitter

BOLTZMANN = 1.380649e-23

# -----------------------------------------------------------------------------
# Band and grid of the estimate
# -----------------------------------------------------------------------------
F_LOW      = 10e3
F_HIGH     = 100e6
GRID_LOW   = 1e3
GRID_HIGH  = 1e9
GRID_COUNT = 601

KINDS  = ("ring", "current", "filter", "timing")
GROUPS = ("ring_flicker", "ring_thermal", "pump", "resistor", "reference_path")
LOOP_KEYS = ("carrier", "fref2", "divide", "icp", "kvco", "r", "c1", "c2", "delay", "tune_tau")


class BudgetError(ValueError):
    pass


# =============================================================================
# Impulse sensitivity from charge kicks
# =============================================================================

def kick_shifts(series, kicks, guards, lead=0.0):
    """Edge-time shift left by each kick, from one least-squares fit.

    series is a list of edge-time arrays, one edge a cycle each. Edge i of a
    series is modelled as a_s + T*c_i plus the shifts of every kick whose
    guard has ended before it. Edges from lead before a kick to the end of
    its guard are left out, because the ring's amplitude is still recovering
    there (and a kick on a moving edge can add a crossing). Outside those
    windows no cycle may be missing. Returns (T, shifts, rms residual),
    shifts in seconds (negative when the kick advances the ring).
    """
    kicks = np.asarray(kicks, dtype=float)
    guards = np.broadcast_to(np.asarray(guards, dtype=float), kicks.shape)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("kick times must be a rising, non-empty list")
    rows, times = [], []
    count = len(series)
    for index, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
            raise BudgetError(f"edge series {index} is too short or not rising")
        step = float(np.median(np.diff(edges)))
        inside = np.any((edges[:, None] > kicks - lead) & (edges[:, None] < kicks + guards), axis=1)
        kept = edges[~inside]
        gaps = np.diff(kept) / step
        whole = np.rint(gaps)
        spanned = [np.any((kicks > a - lead) & (kicks < b)) for a, b in zip(kept[:-1], kept[1:])]
        if np.any(np.abs(gaps - whole) > 0.25) or np.any((whole != 1) & ~np.array(spanned)):
            raise BudgetError(f"edge series {index} skips or repeats a cycle")
        cycle = np.concatenate([[0.0], np.cumsum(whole)])
        for time, number in zip(kept, cycle):
            row = np.zeros(count + 1 + kicks.size)
            row[index] = 1.0
            row[count] = number
            row[count + 1:] = (time >= kicks + guards).astype(float)
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    times = np.array(times)

    # every stretch between kicks needs edges
    stretch = matrix[:, count + 1:].sum(axis=1)
    empty = sorted(set(range(kicks.size + 1)) - set(stretch.astype(int)))
    if empty:
        raise BudgetError(f"no edges between kick {empty[0]} and the next")

    scale = 1e-12
    solution, *_ = np.linalg.lstsq(matrix, times / scale, rcond=None)
    residual = times / scale - matrix @ solution
    period = solution[count] * scale
    shifts = solution[count + 1:] * scale
    return float(period), shifts, float(np.sqrt(np.mean(residual ** 2)) * scale)


def sensitivity(shifts, charges, period):
    """Phase per unit charge of each kick, rad/C (positive when it advances)."""
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or np.any(charges == 0) or not period > 0:
        raise BudgetError("shifts and charges must pair up, charges non-zero")
    return -2 * math.pi * shifts / period / charges


def periodic(phases, values, at):
    """Periodic linear interpolation of samples over one cycle (phase 0 to 1)."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise BudgetError("a cycle needs three or more samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


def isf_figures(phases, values, grid=720):
    """DC and rms value over a cycle of sampled sensitivities."""
    x = np.arange(grid) / grid
    curve = periodic(phases, values, x)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


# =============================================================================
# Device noise densities
# =============================================================================

def split_density(frequency, density):
    """White and flicker parts of a current density: S = W + F/f.

    density is in A^2/Hz. The fit weights every point by its own level,
    so both ends of the sweep count. Returns (W in A^2/Hz, F in A^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 4
            or np.any(~np.isfinite(density)) or np.any(density <= 0)
            or np.any(frequency <= 0)):
        raise BudgetError("a density needs four or more positive, finite points")
    matrix = np.column_stack([1.0 / density, 1.0 / (frequency * density)])
    (white, flicker), _ = optimize.nnls(matrix, np.ones_like(density))
    return float(white), float(flicker)


def ring_coefficients(sensitivities, whites, flickers):
    """Phase noise coefficients of one ring node over the cycle's instants.

    Each argument holds one value an instant: rad/C, A^2/Hz and A^2. The
    white part gives L = a_white / (2 pi f)^2 and the flicker part
    L = a_flicker / (f (2 pi f)^2), the cyclostationary form of the
    impulse sensitivity method.
    """
    h = np.asarray(sensitivities, dtype=float)
    white = np.asarray(whites, dtype=float)
    flicker = np.asarray(flickers, dtype=float)
    if not (h.shape == white.shape == flicker.shape) or h.size < 3:
        raise BudgetError("sensitivity and densities must share three or more instants")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("a noise density is negative")
    a_white = 0.5 * np.mean(h ** 2 * white)
    a_flicker = 0.5 * np.mean(h * np.sqrt(flicker)) ** 2
    return float(a_white), float(a_flicker)


def edge_jitter(white, flicker, current, slope, swing):
    """Timing noise of one switching node from its noise at the crossing.

    The node's noise charge over its 20 to 80% transition, divided by the
    current that moves it. Returns (sigma^2 per edge in s^2, flicker
    coefficient of the edge time in s^2, S_t = F_t / f).
    """
    if not (current > 0 and slope > 0 and swing > 0):
        raise BudgetError("edge current, slope and swing must be positive")
    duration = 0.6 * swing / slope
    return 0.5 * white * duration / current ** 2, flicker * (duration / current) ** 2


# =============================================================================
# Loop transfer
# =============================================================================

def open_loop(frequency, loop):
    return loopcalc.open_loop(frequency, loop["icp"], loop["kvco"], loop["r"], loop["c1"],
                              loop["c2"], n=loop["divide"], fref2=loop["fref2"],
                              delay=loop["delay"], tune_tau=loop["tune_tau"])


def transfers(frequency, loop):
    """Reference to output (low-pass, N at DC) and ring to output (high-pass)."""
    gain = open_loop(frequency, loop)
    return loop["divide"] * gain / (1 + gain), 1.0 / (1 + gain)


# =============================================================================
# Source table
# =============================================================================

def read_table(path):
    """Loop parameters and sources from a budget table.

    Lines are `key = value` for the loop and `source NAME KIND WHITE FLICKER`
    for each source. Every loop key and every kind must be there, and every
    number finite; anything else fails.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error})") from None
    loop, sources = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if words[0] == "source" and len(words) == 5 and words[2] in KINDS:
                white, flicker = float(words[3]), float(words[4])
                if not (math.isfinite(white) and math.isfinite(flicker)
                        and white >= 0 and flicker >= 0):
                    raise ValueError
                sources.append({"name": words[1], "kind": words[2],
                                "white": white, "flicker": flicker})
                continue
            found = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
            if found and found.group(1) in LOOP_KEYS and found.group(1) not in loop:
                value = float(found.group(2))
                if not math.isfinite(value) or value < 0:
                    raise ValueError
                loop[found.group(1)] = value
                continue
        except ValueError:
            pass
        raise BudgetError(f"{path}:{number}: cannot read {line!r}")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    absent = [kind for kind in KINDS if kind not in {s["kind"] for s in sources}]
    if absent:
        raise BudgetError(f"{path}: no source of kind {', '.join(absent)}")
    for key in ("carrier", "fref2", "divide", "icp", "kvco", "r", "c1"):
        if not loop[key] > 0:
            raise BudgetError(f"{path}: {key} must be positive")
    return loop, sources


def write_table(path, loop, sources, comments=()):
    lines = [f"# {text}" for text in comments]
    lines += [f"{key:<8} = {loop[key]:.6e}" for key in LOOP_KEYS]
    lines += [f"source {s['name']:<22} {s['kind']:<8} {s['white']:.6e} {s['flicker']:.6e}"
              for s in sources]
    Path(path).write_text("\n".join(lines) + "\n")


# =============================================================================
# Output phase noise and jitter
# =============================================================================

def grid():
    return np.logspace(math.log10(GRID_LOW), math.log10(GRID_HIGH), GRID_COUNT)


def curves(loop, sources, frequency=None):
    """L(f) at the output of each group of sources, dBc/Hz as linear ratios."""
    f = grid() if frequency is None else np.asarray(frequency, dtype=float)
    forward, error = transfers(f, loop)
    omega = 2 * math.pi * f
    to_output = (2 * math.pi / loop["icp"]) ** 2 * np.abs(forward) ** 2
    zero = 1.0 / (2 * math.pi * loop["r"] * loop["c1"])
    out = {group: np.zeros_like(f) for group in GROUPS}
    for source in sources:
        white, flicker = source["white"], source["flicker"]
        if source["kind"] == "ring":
            rate = np.abs(error) ** 2 / omega ** 2
            out["ring_thermal"] += white * rate
            out["ring_flicker"] += flicker / f * rate
        elif source["kind"] == "current":
            out["pump"] += 0.5 * (white + flicker / f) * to_output
        elif source["kind"] == "filter":
            # the resistor's noise reaches vctrl through C1
            branch = (f / zero) ** 2 / (1 + (f / zero) ** 2)
            out["resistor"] += 0.5 * (white * branch + flicker / f) * to_output
        else:
            phase = (2 * math.pi * loop["fref2"]) ** 2 * (white + flicker / f)
            out["reference_path"] += 0.5 * phase * np.abs(forward) ** 2
    return f, out


def jitter(loop, sources, f1=F_LOW, f2=F_HIGH):
    """RMS jitter (s) over [f1, f2] and each group's share of its variance."""
    f, parts = curves(loop, sources)
    total = sum(parts.values())
    sigma = integrate_jitter(f, 10 * np.log10(total), f1, f2, carrier=loop["carrier"])
    shares = {}
    for group, level in parts.items():
        if np.any(level > 0):
            part = integrate_jitter(f, 10 * np.log10(np.maximum(level, 1e-300)), f1, f2,
                                    carrier=loop["carrier"])
        else:
            part = 0.0
        shares[group] = 100.0 * part ** 2 / sigma ** 2
    return sigma, shares


def dominant(shares):
    """The group with the largest share; a tie keeps the first named."""
    if not shares:
        raise BudgetError("no shares to pick from")
    best = None
    for group, value in shares.items():
        if not math.isfinite(value):
            raise BudgetError(f"share of {group} is {value}")
        if best is None or value > shares[best]:
            best = group
    return best
