# =============================================================================
# behavpost.py: bandwidth fit of the behavioural loop runs
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from tildar import loopcalc

ICP = loopcalc.PLAN["icp"]
R = loopcalc.PLAN["r"]
C1 = loopcalc.PLAN["c1"]
C2 = loopcalc.PLAN["c2"]

# fb to pump in the deck
DELAY = 47e-12

RUNS = [
    ("behavioural_loop_5g0.txt", 5.0e9),
    ("behavioural_loop_2g5.txt", 2.5e9),
]


# -----------------------------------------------------------------------------
# wrdata reader
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: no header or no data")
    width = len(names)
    rows = [row for row in rows if len(row) == width]
    data = np.array(rows, dtype=float)
    return {name: data[:, k] for k, name in enumerate(names)}


def rising_edges(time, wave, level=0.5):
    """Rising crossings of level, placed by linear interpolation."""
    below = wave[:-1] < level
    above = wave[1:] >= level
    k = np.nonzero(below & above)[0]
    frac = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + frac * (time[k + 1] - time[k])


# -----------------------------------------------------------------------------
# Phase error and fit
# -----------------------------------------------------------------------------

def phase_error(columns):
    """Time of each ref2 edge and its error, fb edge minus ref2 edge."""
    time = columns["time"]
    ref = rising_edges(time, columns["v(ref2_a)"])
    fb = rising_edges(time, columns["v(fb_a)"])
    if len(ref) < 10 or len(fb) < 10:
        raise ValueError("too few edges in the run")
    period = np.median(np.diff(ref))

    # pair each ref2 edge with the nearest fb edge
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    left = fb[nearest - 1]
    right = fb[nearest]
    paired = np.where(np.abs(left - ref) < np.abs(right - ref), left, right)
    error = paired - ref
    keep = np.abs(error) < period / 2
    return ref[keep], error[keep]


def fit_bandwidth(t, normalised, fout):
    """Time scale of the best-fitting linear response, and the fc it scales.

    Kvco is taken as fout per volt, as in the deck.
    """
    fc = loopcalc.crossover(ICP, fout, R, C1, C2)

    def cost(scale):
        model = loopcalc.error_step_response(t * scale, ICP, fout, R, C1, C2)
        return float(np.sum((normalised - model) ** 2))

    best = minimize_scalar(cost, bounds=(0.3, 3.0), method="bounded",
                           options={"xatol": 1e-5})
    return best.x, fc, math.sqrt(best.fun / len(t))


def margin_from_overshoot(overshoot, fout):
    """Phase margin of the linear loop whose delay gives this overshoot.

    The overshoot moves by only about 1% of the step for 8 degrees of delay
    phase at fc, so the figure is coarse.
    """
    args = (ICP, fout, R, C1, C2)
    fc = loopcalc.crossover(*args)
    pm_plain = loopcalc.phase_margin(*args)

    def excess(delay):
        return loopcalc.step_overshoot(*args, delay=delay) - overshoot

    if excess(0.0) >= 0:
        return pm_plain
    longest = 0.25 / fc
    if excess(longest) <= 0:
        raise ValueError("overshoot beyond the delay search range")
    delay = brentq(excess, 0.0, longest, xtol=1e-15)
    return pm_plain - 360.0 * fc * delay


def analyse(path, fout):
    columns = read_wrdata(path)
    ref, error = phase_error(columns)
    fref2 = fout / 4
    step = error[0]

    # The PFD turns each error into one charge packet at its ref2 edge, where
    # the linear loop spreads it over the period around that edge. The step is
    # therefore placed half a period before the first edge. Without that
    # offset the fit reads fc about 13% high.
    t = ref - ref[0] + 0.5 / fref2
    normalised = error / step
    scale, fc_model, rms = fit_bandwidth(t, normalised, fout)

    overshoot = max(0.0, -normalised.min())
    total_delay = loopcalc.loop_delay(fref2, DELAY)
    return {
        "step_ps": step * 1e12,
        "fc_mhz": scale * fc_model / 1e6,
        "fc_model_mhz": fc_model / 1e6,
        "fc_over_fref2": scale * fc_model / fref2,
        "fit_rms_pct": 100 * rms,
        "overshoot_pct": 100 * overshoot,
        "overshoot_model_pct": 100 * loopcalc.step_overshoot(ICP, fout, R, C1, C2,
                                                             delay=total_delay),
        "pm_from_overshoot_deg": margin_from_overshoot(overshoot, fout),
        "pm_model_deg": loopcalc.phase_margin(ICP, fout, R, C1, C2,
                                              fref2=fref2, delay=DELAY),
        "final_error_ps": float(np.mean(error[-20:])) * 1e12,
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit bandwidth and overshoot of the behavioural loop runs.")
    parser.add_argument("folder", nargs="?", default="build",
                        help="folder holding the wrdata files (default build)")
    args = parser.parse_args(argv)

    failed = False
    for name, fout in RUNS:
        path = Path(args.folder) / name
        if not path.exists():
            print(f"behavpost: {path} is missing", file=sys.stderr)
            failed = True
            continue
        result = analyse(path, fout)
        tag = name.split("_")[-1].removesuffix(".txt")
        for key, value in result.items():
            print(f"{key}_{tag} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
