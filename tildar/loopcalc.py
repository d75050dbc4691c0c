# =============================================================================
# loopcalc.py: linear model of the charge-pump loop
# =============================================================================

import math

import numpy as np
from scipy import signal

N_DIV = 4


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def _check(icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, fref2=None, delay=0.0, tune_tau=0.0):
    _positive("icp", icp)
    _positive("kvco_hz_per_v", kvco_hz_per_v)
    _positive("r", r)
    _positive("c1", c1)
    _positive("n", n)
    if not (np.isfinite(c2) and c2 >= 0):
        raise ValueError(f"c2 must be zero or positive, got {c2!r}")
    if not (np.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or positive, got {delay!r}")
    if fref2 is not None:
        _positive("fref2", fref2)
    if not (np.isfinite(tune_tau) and tune_tau >= 0):
        raise ValueError(f"tune_tau must be zero or positive, got {tune_tau!r}")


def loop_delay(fref2=None, delay=0.0):
    """Half a ref2 period for the PFD's sampling, plus the divider and PFD delay."""
    return (0.5 / fref2 if fref2 else 0.0) + delay


# -----------------------------------------------------------------------------
# Filter and open loop
# -----------------------------------------------------------------------------

def zero_pole(r, c1, c2):
    _check(1.0, 1.0, r, c1, c2)
    fz = 1.0 / (2 * math.pi * r * c1)
    fp = math.inf if c2 == 0 else (c1 + c2) / (2 * math.pi * r * c1 * c2)
    return fz, fp


def open_loop(f, icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, fref2=None, delay=0.0, tune_tau=0.0):
    """Open-loop gain; tune_tau is the pole of the ring's tuning path (s)."""
    _check(icp, kvco_hz_per_v, r, c1, c2, n, fref2, delay, tune_tau)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    tp = r * c1 * c2 / (c1 + c2)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * tp))
    # Pump and PFD give Icp/(2 pi) A/rad and the ring 2 pi Kvco rad/s/V. The
    # two factors cancel, so fc is near Icp R Kvco / N with Kvco in Hz/V.
    kpd = icp / (2 * math.pi)
    kvco = 2 * math.pi * kvco_hz_per_v
    return (kpd * z * kvco / (n * s) / (1 + s * tune_tau)
            * np.exp(-s * loop_delay(fref2, delay)))


def crossover(icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, fref2=None, delay=0.0, tune_tau=0.0):
    """Unity-gain frequency in Hz. A pure delay leaves |G| unchanged."""
    _check(icp, kvco_hz_per_v, r, c1, c2, n, fref2, delay, tune_tau)

    def gain(f):
        return abs(open_loop(f, icp, kvco_hz_per_v, r, c1, c2, n, tune_tau=tune_tau))

    grid = np.logspace(0, 13, 131)
    above = np.abs(open_loop(grid, icp, kvco_hz_per_v, r, c1, c2, n, tune_tau=tune_tau)) >= 1
    if above.all() or not above.any():
        raise ValueError("no unity-gain crossing between 1 Hz and 10 THz")
    k = int(np.argmin(above))
    lo, hi = math.log(grid[k - 1]), math.log(grid[k])

    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if gain(math.exp(mid)) >= 1:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def phase_margin(icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, fref2=None, delay=0.0, tune_tau=0.0):
    """Phase margin in degrees, delay phase taken unwrapped."""
    fc = crossover(icp, kvco_hz_per_v, r, c1, c2, n, fref2, delay, tune_tau)
    g0 = open_loop(fc, icp, kvco_hz_per_v, r, c1, c2, n, tune_tau=tune_tau)
    delay_deg = math.degrees(2 * math.pi * fc * loop_delay(fref2, delay))
    return 180.0 + math.degrees(np.angle(g0)) - delay_deg


# -----------------------------------------------------------------------------
# Phase-step response
# -----------------------------------------------------------------------------

def error_step_response(t, icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, delay=0.0):
    """PFD phase error after a unit reference phase step.

    E(s) = s (1 + s tp) / (s^2 (1 + s tp) + K (1 + s tz)), which starts at
    +1, settles to 0 and, for a type II loop, integrates to 0. The loop is
    taken without delay unless one is given, which enters as a first-order
    Pade term.
    """
    _check(icp, kvco_hz_per_v, r, c1, c2, n, delay=delay)
    t = np.asarray(t, dtype=float)
    gain = icp * kvco_hz_per_v / (n * (c1 + c2))
    tz = r * c1
    tp = r * c1 * c2 / (c1 + c2)

    # Time is scaled by the natural frequency so that the coefficients stay
    # near unity, because raw SI values span 30 decades.
    wn = math.sqrt(gain)
    lag = [0.5 * delay * wn, 1.0]
    lead = [-0.5 * delay * wn, 1.0]
    filt = np.polymul([tp * wn, 1.0], lag)
    num = np.trim_zeros(np.polymul(filt, [1.0, 0.0]), "f")
    den = np.trim_zeros(np.polyadd(np.polymul(filt, [1.0, 0.0, 0.0]),
                                   np.polymul([tz * wn, 1.0], lead)), "f")

    # E(s) is the transform of e(t) itself, so e(t) is a sum over its poles.
    # The poles are simple for any real filter, since the zero lies below fc.
    residues, poles, _ = signal.residue(num, den)
    tau = np.clip(t, 0, None) * wn
    out = np.real(np.exp(np.outer(tau, poles)) @ residues)
    return np.where(t >= 0, out, 0.0)


def step_overshoot(icp, kvco_hz_per_v, r, c1, c2, n=N_DIV, delay=0.0):
    """Largest excursion of the phase error past zero, as a share of the step."""
    fc = crossover(icp, kvco_hz_per_v, r, c1, c2, n)
    t = np.linspace(0, 20 / fc, 4001)
    e = error_step_response(t, icp, kvco_hz_per_v, r, c1, c2, n, delay)
    return max(0.0, -e.min())


# -----------------------------------------------------------------------------
# Plan table
# -----------------------------------------------------------------------------

PLAN = {
    "icp": 50e-6,
    "r": 5e3,
    "c1": 7.2e-12,
    "c2": 115e-15,
    "kvco_per_fout": 1.0,
    "td": 50e-12,
}

SPREADS = [
    ("tt",         1.0, 1.0),
    ("rc x1.2",    1.2, 1.2),
    ("rc x0.8",    0.8, 0.8),
    ("r1.2 c0.8",  1.2, 0.8),
    ("r0.8 c1.2",  0.8, 1.2),
]


def plan_case(fout, res_scale=1.0, cap_scale=1.0, td=0.0):
    r = PLAN["r"] * res_scale
    c1 = PLAN["c1"] * cap_scale
    c2 = PLAN["c2"] * cap_scale
    kvco = PLAN["kvco_per_fout"] * fout
    fref2 = fout / 4
    args = (PLAN["icp"], kvco, r, c1, c2, N_DIV)
    fc = crossover(*args, fref2=fref2, delay=td)
    fz, fp = zero_pole(r, c1, c2)
    return {
        "fz": fz,
        "fp": fp,
        "fc": fc,
        "ratio": fc / fref2,
        "sampling_deg": math.degrees(math.pi * fc / fref2),
        "pm": phase_margin(*args, fref2=fref2, delay=td),
        "pm_nodelay": phase_margin(*args),
        "overshoot": step_overshoot(*args),
        "overshoot_delayed": step_overshoot(*args, delay=loop_delay(fref2, td)),
    }


def main():
    header = (f"{'fout_ghz':>8} {'spread':<10} {'td_ps':>6} {'fz_mhz':>7} "
              f"{'fp_mhz':>7} {'fc_mhz':>7} {'fc/fref2':>9} {'1/ratio':>7} "
              f"{'sample_deg':>10} {'pm_deg':>7}")
    print("pm_deg includes half a ref2 period of sampling delay and td")
    print(header)
    print("-" * len(header))
    for fout in (2.5e9, 5.0e9):
        for name, res_scale, cap_scale in SPREADS:
            for td in (0.0, PLAN["td"]):
                c = plan_case(fout, res_scale, cap_scale, td)
                print(f"{fout / 1e9:8.1f} {name:<10} {td * 1e12:6.0f} "
                      f"{c['fz'] / 1e6:7.2f} {c['fp'] / 1e6:7.1f} "
                      f"{c['fc'] / 1e6:7.2f} {c['ratio']:9.4f} {1 / c['ratio']:7.2f} "
                      f"{c['sampling_deg']:10.2f} {c['pm']:7.2f}")

    print()
    print(f"{'fout_ghz':>8} {'pm_nodelay_deg':>14} {'overshoot_nodelay_pct':>21} "
          f"{'overshoot_delayed_pct':>21}")
    for fout in (2.5e9, 5.0e9):
        c = plan_case(fout, td=PLAN["td"])
        print(f"{fout / 1e9:8.1f} {c['pm_nodelay']:14.2f} {100 * c['overshoot']:21.1f} "
              f"{100 * c['overshoot_delayed']:21.1f}")


if __name__ == "__main__":
    main()
