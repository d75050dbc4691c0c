# =============================================================================
# model.py: runs, fits and readings of the loop model
# =============================================================================
"""Runs, readings and fits of the behavioural Tildar loop.

The loop and its fit runs are plain decks under model/: loop.sp with its top
decks cold_start.sp, phase_step.sp and open_loop.sp, and the fit decks
fit_network.sp, fit_ring.sp, fit_slice.sp and fit_tuning.sp.
Each run has a folder of its own, with a params.inc written here and links
to what the deck includes.

fit(state) runs the fit decks in state["dir"] and returns the parameters
as a JSON-able dict. state holds dir, header, netlist, root, vdd, res_scale
and cap_scale, as tildar.loopbench.environment() gives them.

run_case(params, case, folder) runs one cold start with the logic and returns

    events        {signal: [(time_s, value), ...]} for lock, search_fail,
                  ring_fail, band, trim, preset_sel, cp_en, cal_en and
                  vco_en, every change from time 0 (the first entry is the
                  value at 0)
    reset_release time at which rst_n rises (s)
    lock_time     reset release to the moment after which lock stays
                  asserted and every PFD phase error lies within +-25 ps
                  (s), None if the run never gets there
    final         {"band", "trim", "vctrl", "lock", "search_fail",
                  "ring_fail"} at the end of the run
    phase_errors  [(time_s, error_s), ...] at each ref2 rise after cp_en
                  first rises, fb minus ref2 (positive when fb lags)
    vctrl         [(time_s, volts), ...] every 0.5 ns
    cpu_s         CPU time of the run

Case keys, all optional:

    f_ref             reference frequency (625e6)
    duty              reference duty (0.49)
    stop              run length (8e-6 s)
    ref_stop          the reference stops and stays low from this time (None)
    ref_gap           (start_s, length_s): the reference stops at start and
                      returns after length (None)
    slow_after_lock   factor: from the first rise of lock until cal_en next
                      rises the ring runs at or below factor * 8 * f_ref (None)
    dead_pump         no pump current ever (False)
    dead_pfd          both PFD flops held in reset, so up and dn stay low
                      (False)
    relative_gain     Kvco/f in 1/V replacing the fitted slope of every band
                      about the middle preset (None)
    stage_delay       fb16 stage output to the counter's clock (from the fit)
    ring_dead         the ring never starts (False)
    track             False holds the pump's tracking branch off whatever
                      track_en does (True)
    osc_file          compiled oscillator (.osdi), else params["osc_file"],
                      else compiled in folder
    cosim             Verilator library of tildar_ctrl_cosim, else built in
                      folder by tildar.cosim.build
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from tildar import measure, waves

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
OSC_SOURCE = MODEL_DIR / "tildar_osc.va"

# -----------------------------------------------------------------------------
# Loop constants
# -----------------------------------------------------------------------------
MULTIPLY      = 8
DIVIDE        = 4
CODE_FULL     = 32
LOCK_WINDOW   = 25e-12
RESET_RELEASE = 20e-9
REF_START     = 1.0e-9
MAX_STEP      = 100e-12
RING_AIM      = 1e-12
DUTY          = 0.49        # reference duty of the model's cases
XSPICE_MIN    = 1e-12

# -----------------------------------------------------------------------------
# Fit runs
# -----------------------------------------------------------------------------
WINDOW_LOW           = 0.20
WINDOW_TOP_BELOW_VDD = 0.25
FIT_BANDS            = (0, 15)
LOCK_TARGETS         = (2.5e9, 5.0e9)    # the cold starts' ring frequencies
LOCK_FLAT            = 5e-3              # a lock point this near the middle preset adds no slope
# The lock-band runs know each period from the fit within a few percent, so
# they hold 3 periods with a margin of 10%
LOCK_PERIODS         = 3
LOCK_MARGIN          = 1.1
RING_ENABLE          = 0.42e-9
RING_SETTLE          = 1.5e-9
RING_PERIODS         = 5
RING_STEP            = 2e-12
RING_RESETTLE        = 1.0e-9
RING_EDGE            = 20e-12
PUMP_POINTS          = 12
PARALLEL             = 2

# Tuning path, fitted at 5.0 GHz only. In fit_tuning.sp runs at tt and ss
# the 2.5 GHz band's pole came 7% and 10% below the 5.0 GHz band's (780
# against 837 MHz, 381 against 423 MHz), at most 0.4 degree at the low
# end's crossover. The fitted pole moved by 0.3% at tt and not at ss between
# 3 ns and 4 or 6 ns of response.
TUNE_TARGETS   = (5.0e9,)
TUNE_VOLTS     = 5e-3
TUNE_AT        = RING_ENABLE + RING_SETTLE
TUNE_AFTER     = 3e-9
TUNE_TIME_STEP = 2e-12
TUNE_PERIODS   = 8
TUNE_DRIFT     = 0.02       # largest frequency change before the step, as a share of the step's
TUNE_TAUS      = np.geomspace(5e-12, 20e-9, 121)
TUNE_DELAYS    = np.linspace(0.0, 400e-12, 41)
DELAY_KEPT     = 0.8        # a delay is kept only if it brings the residual under this share

# charge curve: 5 ps local slopes over +-30 ps
SLOPE_STEP = 5e-12
SLOPE_SPAN = 30e-12

# fitted knots of each side's pulse shape in loop.sp: one a measured error
SHAPE_KNOTS = 10

RECORDED = ("lock", "search_fail", "ring_fail", "cp_en", "cal_en", "vco_en")
BUSES = {"band": 4, "trim": 6, "preset_sel": 2}


class ModelError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# =============================================================================
# ngspice runs
# =============================================================================

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _check_log(name, path, code, stop=None):
    log = Path(path).read_text(errors="replace")
    if code != 0:
        raise ModelError(f"{name}: ngspice exited {code}; see {path}")
    if stop is not None:
        reached = re.search(r"^reached = ([0-9.eE+-]+)", log, re.M)
        # the decks print the end time with 13 digits (numdgt=12)
        if not reached or float(reached.group(1)) < stop * (1 - 1e-9):
            raise ModelError(f"{name}: the run stopped before {stop:.6e} s; see {path}")
    return log


def params_text(values, what, by="tildar.model"):
    """A params.inc of .param lines, with a line that says where it came from."""
    lines = [f"* params.inc: generated by {by} for {what}; not edited by hand"]
    for name, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{what}: parameter {name} is {value}")
        lines.append(f".param {name} = {value!r}")
    return "\n".join(lines) + "\n"


def job(name, deck, params=None, stop=None, files=None, links=None):
    """One ngspice run of a deck under model/ in a folder of its own.

    params become the run's params.inc, files are written beside it by name,
    and links (name: path) are symbolic links to what the deck includes."""
    if not (MODEL_DIR / deck).is_file():
        raise ModelError(f"no deck {deck} under {MODEL_DIR}")
    return {"name": name, "deck": deck, "params": dict(params or {}), "stop": stop,
            "files": dict(files or {}), "links": dict(links or {})}


def fit_links(state):
    return {"corner.spice": state["header"], "cells.spice": state["netlist"]}


def link_files(folder, links, what):
    """Symbolic links in a run folder (name: path) to what its deck includes."""
    for name, target in links.items():
        link = Path(folder) / name
        if link.is_symlink() or link.exists():
            link.unlink()
        if not Path(target).exists():
            raise ModelError(f"{what}: {target} is missing")
        link.symlink_to(Path(target).resolve())


def _prepare(run, item):
    run.mkdir(parents=True, exist_ok=True)
    (run / "params.inc").write_text(params_text(item["params"], f"{item['name']} ({item['deck']})"))
    for name, text in item["files"].items():
        (run / name).write_text(text)
    link_files(run, item["links"], item["name"])


def _reaped(process):
    """True once the ngspice process has ended; its own CPU time (user and
    system, from wait4) is left on it as process.cpu."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return False
    process.returncode = os.waitstatus_to_exitcode(status)
    process.cpu = usage.ru_utime + usage.ru_stime
    return True


def simulate(jobs, folder, cost=None, parallel=PARALLEL):
    """Run jobs in folder/NAME, parallel at a time; return {name: log}."""
    folder = Path(folder)
    pending = list(jobs)
    running = []
    logs = {}
    before = _cpu()
    try:
        while pending or running:
            while pending and len(running) < parallel:
                item = pending.pop(0)
                run = folder / item["name"]
                _prepare(run, item)
                log = open(run / "ngspice.log", "w")
                process = subprocess.Popen(["ngspice", "-b", str(MODEL_DIR / item["deck"])],
                                           cwd=run, stdout=log, stderr=subprocess.STDOUT)
                running.append((item, process, log))
            # take whichever run ends first, so that a long run does not hold
            # back the short ones queued behind it
            done = None
            while done is None:
                done = next((entry for entry in running if _reaped(entry[1])), None)
                if done is None:
                    time.sleep(0.2)
            running.remove(done)
            item, process, log = done
            log.close()
            note(f"{item['name']}: {process.cpu:.1f} s of CPU")
            path = folder / item["name"] / "ngspice.log"
            logs[item["name"]] = _check_log(item["name"], path, process.returncode, item["stop"])
    finally:
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
        if cost is not None:
            cost["cpu"] = cost.get("cpu", 0.0) + _cpu() - before
    return logs


def figure(log, name, source="run"):
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise ModelError(f"{source}: no {name} in the log")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ModelError(f"{source}: {name} is {value}")
    return value


def compile_oscillator(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tildar_osc.osdi"
    result = subprocess.run(["openvaf", str(OSC_SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {OSC_SOURCE}:\n{result.stdout}{result.stderr}")
    return str(target.resolve())


# =============================================================================
# Fit decks
# =============================================================================

DEVICE = "l=20n nfin={n} asej='{n}*7.29e-16' adej='{n}*7.29e-16' psej='{n}*1.08e-7' pdej='{n}*1.08e-7'"


def network_job(state, vlow, vhigh):
    """Filter admittance, presets, preset drive, park and pump currents."""
    return job("network", "fit_network.sp",
               {"sweep_low": vlow, "sweep_high": vhigh,
                "sweep_step": (vhigh - vlow) / (PUMP_POINTS - 1),
                "sweep_middle": 0.5 * (vlow + vhigh)},
               links=fit_links(state))


def ring_segments(points, periods=RING_PERIODS, margin=1.3):
    """Timeline of a ring run through points of (band, vctrl, period guess).

    The first segment waits for the enable and the ring's settling, every
    later one for RING_RESETTLE after its band and vctrl change, and each
    holds periods and a half of its guess times margin after that. Returns
    [(change, measure_from, end)] and the run's stop."""
    segments = []
    end = 0.0
    for k, (_, _, guess) in enumerate(points):
        change = end
        start = RING_ENABLE + RING_SETTLE if k == 0 else change + RING_RESETTLE
        end = start + (periods + 1.5) * margin * guess
        segments.append((change, start, end))
    return segments, 10e-12 * math.ceil(end / 10e-12)


def pwl_source(name, knots, per_row):
    """A PWL source line from (time, value) knots, per_row knots a
    continuation line."""
    rows = [" ".join(f"{t:.12e} {v:.6g}" for t, v in knots[k:k + per_row])
            for k in range(0, len(knots), per_row)]
    return f"{name} pwl(\n+ " + "\n+ ".join(rows) + " )"


def steps_text(points, segments, vdd, what):
    """A steps.inc: vctrl and the band bits, each a PWL that moves at every
    segment's start over RING_EDGE."""
    sources = {"vtune vctrl vss": [point[1] for point in points]}
    for bit in range(4):
        sources[f"vb{bit} band{bit} vss"] = [((point[0] >> bit) & 1) * vdd for point in points]
    lines = [f"* steps.inc: generated by tildar.model for {what}; not edited by hand"]
    for name, levels in sources.items():
        knots = [(0.0, levels[0])]
        for (change, _, _), before, after in zip(segments[1:], levels, levels[1:]):
            knots += [(change, before), (change + RING_EDGE, after)]
        lines.append(pwl_source(name, knots, 4))
    return "\n".join(lines) + "\n"


def ring_job(state, points, name, periods=RING_PERIODS, margin=1.3):
    """The ring with its loads through points of (band, vctrl, period guess).

    Every band runs at a 2 ps step. At ff band 0, the fastest ring, 1 ps
    moved the frequency by 0.1% and the ring-to-fb delay by 0.2 ps, for twice
    the time points; 4 ps at band 15 moved that delay by 0.8 ps, so the slow
    band stays at 2 ps too."""
    segments, stop = ring_segments(points, periods, margin)
    values = {"ring_step": RING_STEP, "ring_stop": stop}
    item = job(name, "fit_ring.sp", values, stop,
               files={"steps.inc": steps_text(points, segments, state["vdd"], name)},
               links=fit_links(state))
    item["segments"] = segments
    item["periods"] = periods
    return item


def pump_check_job(state, trim, vctrl, name):
    """Tracked up and down currents of the transistor pump at a code and vctrl."""
    if not 1 <= trim <= 63:
        raise ModelError(f"{name}: trim code {trim}")
    values = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    values["vhold"] = vctrl
    return job(name, "check_pump.sp", values, links=fit_links(state))


def read_pump_check(log, name):
    if not re.search(r"^done = 1", log, re.M):
        raise ModelError(f"{name}: the pump check did not finish")
    return figure(log, "pump_up", name), figure(log, "pump_dn", name)


def tuning_point(params, target):
    """Band nearest target at the middle preset, and the vctrl that gives
    target in that band (held inside the fitted window)."""
    ring = params["ring"]
    middle = ring["v_middle"]
    band = min(range(16), key=lambda code: abs(ring_frequency(params, code, middle) - target))
    volts = np.linspace(ring["v_low"], ring["v_high"], 401)
    frequency = np.array([ring_frequency(params, band, v) for v in volts])
    if not np.all(np.diff(frequency) > 0):
        raise ModelError(f"the fitted ring frequency of band {band} does not rise with vctrl")
    return band, float(np.interp(target, frequency, volts))


def tuning_job(state, band, vctrl, r, name, stepped):
    """The ring with its loads, vctrl through R, with or without the step."""
    stop = 10e-12 * math.ceil((TUNE_AT + TUNE_AFTER) / 10e-12)
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    values.update(vtune=vctrl, vstep=TUNE_VOLTS if stepped else 0.0, r_tune=r,
                  tune_at=TUNE_AT, tune_step=TUNE_TIME_STEP, tune_stop=stop)
    return job(name, "fit_tuning.sp", values, stop, links=fit_links(state))


def tuning_change(step_edges, reference_edges, times, vctrl, volts=TUNE_VOLTS):
    """Frequency change of each ring period of the stepped run against the
    reference run, and the time and size of the vctrl step.

    times and vctrl are the stepped run's vctrl. Returns (starts, ends,
    change_hz, t_step, step_v, frequency_hz)."""
    step_edges = np.asarray(step_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if times.shape != vctrl.shape or times.size < 4 or not np.all(np.isfinite(vctrl)):
        raise ModelError("the tuning run's vctrl is short or garbled")
    if min(step_edges.size, reference_edges.size) < TUNE_PERIODS + 3:
        raise ModelError(f"the tuning runs give {step_edges.size} and {reference_edges.size}"
                         " ring edges")

    # vctrl levels are medians over 0.3 ns before the step and the last 1 ns
    before = np.median(vctrl[(times > TUNE_AT - 0.3e-9) & (times < TUNE_AT)])
    after = np.median(vctrl[times > times[-1] - 1e-9])
    step_v = float(after - before)
    if not 0.5 < step_v / volts < 1.5:
        raise ModelError(f"vctrl steps by {step_v * 1e3:.3f} mV, not {volts * 1e3:.1f} mV")
    half = 0.5 * (before + after)
    rising = (vctrl - half) * math.copysign(1, step_v) >= 0
    crossed = np.nonzero((times > TUNE_AT - 0.1e-9) & rising)[0]
    if crossed.size == 0 or crossed[0] == 0:
        raise ModelError("vctrl never crosses the middle of its step")
    k = crossed[0]
    t_step = float(times[k - 1] + (half - vctrl[k - 1]) / (vctrl[k] - vctrl[k - 1])
                   * (times[k] - times[k - 1]))

    # cycles gained by the stepped run at each of its own edges
    inside = (step_edges >= reference_edges[0]) & (step_edges <= reference_edges[-1])
    cycles = np.arange(step_edges.size)[inside]
    edges = step_edges[inside]
    advance = cycles - np.interp(edges, reference_edges, np.arange(reference_edges.size))
    starts, ends = edges[:-1], edges[1:]
    change = np.diff(advance) / (ends - starts)

    early = ends <= t_step
    late = starts >= t_step
    if np.count_nonzero(early) < 2 or np.count_nonzero(late) < TUNE_PERIODS:
        raise ModelError(f"the tuning runs hold {np.count_nonzero(early)} periods before the"
                         f" step and {np.count_nonzero(late)} after it")
    periods = np.diff(reference_edges)
    frequency = float(1 / np.interp(t_step, 0.5 * (reference_edges[1:] + reference_edges[:-1]),
                                    periods))
    return starts, ends, change, t_step, step_v, frequency


def _lagged(x, tau):
    """Integral of 1 - exp(-t/tau) from 0 to x, zero before the step."""
    x = np.maximum(x, 0.0)
    return x + tau * np.expm1(-x / tau)


def _tuning_shape(starts, ends, t_step, tau, delay):
    return (_lagged(ends - t_step - delay, tau) - _lagged(starts - t_step - delay, tau)) \
        / (ends - starts)


def _tuning_residual(starts, ends, change, t_step, tau, delay):
    shape = _tuning_shape(starts, ends, t_step, tau, delay)
    norm = float(shape @ shape)
    if norm <= 0:
        return math.inf, 0.0
    final = float(shape @ change) / norm
    return float(np.sqrt(np.mean((change - final * shape) ** 2))), final


def fit_tuning_pole(starts, ends, change, t_step, step_v):
    """Single pole, and a delay where it fits better, of the ring's tuning path.

    change[k] is the mean frequency change (Hz) of the period from starts[k]
    to ends[k] after a vctrl step of step_v at t_step. Returns {"pole" (Hz),
    "tau", "delay" (s), "gain" (Hz/V), "residual" and "residual_pole" (RMS
    misfit as a share of the settled change, with the delay kept and with the
    pole alone)}.
    """
    starts, ends, change = (np.asarray(a, dtype=float) for a in (starts, ends, change))
    if not (starts.shape == ends.shape == change.shape) or starts.ndim != 1:
        raise ModelError("the tuning fit needs periods of equal length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))
            and np.all(np.isfinite(change)) and math.isfinite(step_v) and step_v != 0):
        raise ModelError("the tuning fit holds non-finite values or no step")
    if np.any(ends <= starts) or np.any(np.diff(starts) <= 0):
        raise ModelError("the tuning fit's periods are out of order")
    before = ends <= t_step
    used = ends > t_step
    if np.count_nonzero(used) < TUNE_PERIODS:
        raise ModelError(f"{np.count_nonzero(used)} periods after the tuning step,"
                         f" {TUNE_PERIODS} or more are needed")
    starts, ends, drift, change = starts[used], ends[used], change[before], change[used]

    def pole_cost(log_tau):
        return _tuning_residual(starts, ends, change, t_step, math.exp(log_tau), 0.0)[0]

    def delay_cost(point):
        if point[1] < 0:
            return math.inf
        return _tuning_residual(starts, ends, change, t_step, math.exp(point[0]), point[1])[0]

    start = min(np.log(TUNE_TAUS), key=pole_cost)
    found = optimize.minimize_scalar(pole_cost, bounds=(start - 0.1, start + 0.1),
                                     method="bounded", options={"xatol": 1e-6})
    tau_pole = math.exp(found.x)
    start = min(([math.log(tau), delay] for tau in TUNE_TAUS for delay in TUNE_DELAYS),
                key=delay_cost)
    found = optimize.minimize(delay_cost, start, method="Nelder-Mead",
                              options={"xatol": 1e-6, "fatol": 1e-3, "maxiter": 2000})
    tau_delay, delay = math.exp(found.x[0]), max(float(found.x[1]), 0.0)

    residual_pole, final_pole = _tuning_residual(starts, ends, change, t_step, tau_pole, 0.0)
    residual_delay, final_delay = _tuning_residual(starts, ends, change, t_step, tau_delay,
                                                   delay)
    if residual_delay < DELAY_KEPT * residual_pole:
        tau, final, residual = tau_delay, final_delay, residual_delay
    else:
        tau, delay, final, residual = tau_pole, 0.0, final_pole, residual_pole
    if not TUNE_TAUS[0] * 1.01 < tau < TUNE_TAUS[-1] / 1.01:
        raise ModelError(f"the tuning pole's time constant of {tau:.3g} s lies at the end"
                         " of the fitted range")
    if final * step_v <= 0:
        raise ModelError("the ring frequency moves against the vctrl step")
    if drift.size and np.max(np.abs(drift)) > TUNE_DRIFT * abs(final):
        raise ModelError("the tuning runs differ before the step by"
                         f" {np.max(np.abs(drift)) / 1e6:.3f} MHz")
    return {"pole": 1 / (2 * math.pi * tau), "tau": tau, "delay": delay,
            "gain": final / step_v, "residual": residual / abs(final),
            "residual_pole": residual_pole / abs(final_pole)}


def read_tuning(step_path, reference_path, vdd, volts=TUNE_VOLTS):
    """Fitted tuning path of one pair of tuning runs."""
    runs = []
    for path in (step_path, reference_path):
        data = waves.read_wrdata(path)
        waves.require(data, ["time", "v(outp)", "v(vctrl)"])
        runs.append(data)
    step, reference = runs
    edges = [_edges(data, "v(outp)", 0.5 * vdd) for data in runs]
    starts, ends, change, t_step, step_v, frequency = tuning_change(
        edges[0], edges[1], step["time"], step["v(vctrl)"], volts)
    result = fit_tuning_pole(starts, ends, change, t_step, step_v)
    result.update(frequency=frequency, t_step=t_step, step_v=step_v)
    return result


def tuning_path(params, f_ref):
    """(tau, delay) of the tuning path fitted nearest the loop's output, 8 f_ref."""
    fits = params.get("tuning")
    if not fits:
        raise ModelError("the fit holds no tuning path")
    target = MULTIPLY * f_ref
    nearest = min(fits, key=lambda item: abs(math.log(item["target"] / target)))
    return nearest["tau"], nearest["delay"]


# The pump's charge is fitted on a slice of the loop: the doubler from the
# 500 Ohm reference, the PFD with fb from tildar_div4 (loaded by the second
# divider), the pump at a lock trim with tracking on, and tildar_lpf in loop
# mode with vctrl and C1 at the middle preset, from an operating point. One
# run steps the phase error from cycle to cycle, so that the pump and its
# replica amplifier carry their state from one pulse to the next as in the
# loop.
SLICE_ERRORS = tuple(k * 5e-12 for k in (0, 1, -1, 2, -2, 3, -3, 4, -4, 5, -5, 6, -6))
# two runs side by side, each with its own lead, halve the fit's longest run
SLICE_GROUPS = (SLICE_ERRORS[:7], SLICE_ERRORS[7:])
# At tt a 2 ps step moved the settled offset by 0.015 ps and the charge gain
# at 8 ps of swing by 0.3% against 1 ps, for half the time points; 4 ps
# moved the gain by 5%
SLICE_STEP   = 2e-12
SLICE_TRIM   = 30          # lock trims at 5.0 and 2.5 GHz lie between 28 and 32
SLICE_PERIOD = 0.8e-9      # ref2 period at 625 MHz in
SLICE_START  = 0.5e-9      # first reference edge, before any shift
SLICE_EDGE   = 20e-12      # reference edges, through 500 Ohm
SLICE_LEAD   = 4           # ref2 cycles at zero error after the operating point
SLICE_SETTLED = 0.02e-15   # largest change of the zero-error charge over two cycles of the lead's end
SLICE_REPEAT = 2           # ref2 cycles at each error, the last one measured
SLICE_ALIGN  = 4           # ref2 cycles of the alignment run


def reference_pwl(edges, vdd, edge=SLICE_EDGE, name="vref ref_src 0", what="the slice",
                  by="tildar.model"):
    """A reference.inc: a PWL source toggling at each edge, first rising."""
    knots = [(0.0, 0.0)]
    level = 0.0
    for when in edges:
        knots.append((when, level))
        level = vdd - level
        knots.append((when + edge, level))
    return (f"* reference.inc: generated by {by} for {what}; not edited by hand\n"
            + pwl_source(name, knots, 6) + "\n")


def _slice_job(state, vhold, name, edges, stop):
    values = {f"trim{bit}": (SLICE_TRIM >> bit) & 1 for bit in range(6)}
    values.update(vhold=vhold, clock_period=SLICE_PERIOD / 4, slice_stop=stop,
                  slice_step=SLICE_STEP)
    return job(name, "fit_slice.sp", values, stop,
               files={"reference.inc": reference_pwl(edges, state["vdd"])},
               links=fit_links(state))


def align_job(state, vhold):
    """The slice with evenly spaced reference edges, to find where fb falls."""
    edges = [SLICE_START + k * SLICE_PERIOD for k in range(SLICE_ALIGN + 1)]
    return _slice_job(state, vhold, "slice_align", edges, edges[-1] + 0.5 * SLICE_PERIOD)


def slice_plan(errors=SLICE_ERRORS):
    """Planned error of every reference edge, and the edges that are measured."""
    plan = [0.0] * SLICE_LEAD
    measured = []
    for error in errors:
        plan += [error] * SLICE_REPEAT
        measured.append(len(plan) - 1)
    return plan, measured


def _nearest_offset(ref2, fb):
    """fb less ref2 of each ref2 edge, to the nearest fb edge."""
    fb = np.asarray(fb, dtype=float)
    if not len(fb):
        raise ModelError("the slice gave no fb edge")
    return np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref2])


def read_align(path, vdd):
    """Shift of the reference that puts ref2 on fb, within half a ref2 period."""
    data = waves.read_wrdata(path)
    waves.require(data, ["v(ref2)", "v(fb)"])
    ref2 = _edges(data, "v(ref2)", 0.5 * vdd)
    fb = _edges(data, "v(fb)", 0.5 * vdd)
    settled = ref2[ref2 > SLICE_START + 0.5 * SLICE_PERIOD]
    if len(settled) < 3 or len(fb) < 3:
        raise ModelError(f"slice alignment: {len(settled)} ref2 and {len(fb)} fb edges")
    offsets = _nearest_offset(settled, fb)
    if np.ptp(offsets) > 2e-12:
        raise ModelError(f"slice alignment: fb moves by {np.ptp(offsets) * 1e12:.1f} ps"
                         " from one ref2 edge to the next")
    return float(np.mean(offsets))


def charge_slice_job(state, vhold, shift, errors=SLICE_ERRORS, name="slice_charge"):
    """The slice with each reference edge placed for its planned error."""
    plan, _ = slice_plan(errors)
    edges = [SLICE_START + k * SLICE_PERIOD + shift - error for k, error in enumerate(plan)]
    return _slice_job(state, vhold, name, edges, edges[-1] + SLICE_PERIOD)


def read_charge_slice(path, vdd, errors=SLICE_ERRORS):
    """(errors, charges) of the measured cycles, errors as fb less ref2."""
    data = waves.read_wrdata(path)
    waves.require(data, ["time", "v(ref2)", "v(fb)", "i(vq)"])
    plan, measured = slice_plan(errors)
    ref2 = _edges(data, "v(ref2)", 0.5 * vdd)
    fb = _edges(data, "v(fb)", 0.5 * vdd)
    if len(ref2) != len(plan):
        raise ModelError(f"the charge slice gave {len(ref2)} ref2 edges for {len(plan)} planned")
    # an fb rise that no ref2 edge meets gives the lead a dn pulse of most of
    # a period, more than its few cycles can settle
    if len(fb) and fb[0] < ref2[0] - 0.5 * SLICE_PERIOD:
        raise ModelError(f"the charge slice's fb rises at {fb[0]:.4e} s, before the first"
                         f" ref2 edge at {ref2[0]:.4e} s")
    errors = _nearest_offset(ref2[measured], fb)
    times, current = data["time"], data["i(vq)"]

    def charge(edge):
        inside = (times >= edge - 0.5 * SLICE_PERIOD) & (times <= edge + 0.5 * SLICE_PERIOD)
        if np.count_nonzero(inside) < 20:
            raise ModelError(f"the charge slice holds too few points near {edge:.4e} s")
        x, y = times[inside], current[inside]
        return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))

    # the bias and the pump's replica amplifier start from the supply ramp, so
    # the zero-error charge must have stopped moving by the end of the lead;
    # cycles two apart are compared, because the doubler's rising and falling
    # input edges give ref2 edges a fraction of a picosecond apart
    moved = charge(ref2[SLICE_LEAD - 1]) - charge(ref2[SLICE_LEAD - 3])
    if abs(moved) > SLICE_SETTLED:
        raise ModelError(f"the charge slice has not settled: the zero-error charge moves by"
                         f" {moved * 1e18:.0f} aC over the last two lead cycles")
    charges = [charge(edge) for edge in ref2[measured]]
    planned = np.array([plan[k] for k in measured])
    if np.max(np.abs(errors - planned)) > 3e-12:
        raise ModelError("the charge slice's errors stray from the plan by"
                         f" {np.max(np.abs(errors - planned)) * 1e12:.1f} ps")
    order = np.argsort(errors)
    return errors[order].tolist(), np.asarray(charges)[order].tolist()


def charge_shape(errors, charges, current, reset):
    """Relative pump current against the age of a pump pulse.

    The net charge of a cycle grows with the phase error at the rate at which
    the longer pulse still carries current, so the slope between two errors
    gives the current, as a share of the DC current, at the age the longer
    pulse has then reached (the reset pulse plus the error). The charge at
    zero error is interpolated between the measured errors, and the slopes
    are kept as measured. Returns (ages, up_shape, down_shape), each as knots
    of a piecewise-linear curve.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 5 or not np.all(np.diff(errors) > 0):
        raise ModelError("the charge fit needs five or more rising phase errors")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors))
            and current > 0 and reset > 0):
        raise ModelError("the charge fit holds non-finite values or no current")
    if not (errors[0] < 0 < errors[-1]):
        raise ModelError("the charge fit needs errors on both sides of zero")
    q_zero = float(np.interp(0.0, errors, charges))

    def side(sign):
        picked = errors * sign > 0
        x = np.concatenate([[0.0], np.abs(errors[picked])])
        q = np.concatenate([[0.0], (charges[picked] - q_zero) * sign])
        order = np.argsort(x)
        x, q = x[order], q[order]
        slopes = np.diff(q) / np.diff(x) / current
        if np.any(slopes <= 0):
            raise ModelError(f"the pump charge does not grow with the phase error: {slopes}")
        return reset + 0.5 * (x[1:] + x[:-1]), slopes

    up_ages, up = side(1)
    dn_ages, dn = side(-1)
    ages = np.union1d(up_ages, dn_ages)
    return (ages.tolist(), np.interp(ages, up_ages, up).tolist(),
            np.interp(ages, dn_ages, dn).tolist(),
            {"up": (up_ages.tolist(), up.tolist()), "dn": (dn_ages.tolist(), dn.tolist())})


def pad_knots(ages, values, count=None):
    """A side's knots padded to count by repeating its last value 1 ps apart."""
    count = count or SHAPE_KNOTS
    ages, values = list(ages), list(values)
    if not 0 < len(ages) <= count or len(ages) != len(values):
        raise ModelError(f"loop.sp takes up to {count} knots a side, the fit has {len(ages)}")
    while len(ages) < count:
        ages.append(ages[-1] + 1e-12)
        values.append(values[-1])
    return ages, values


# =============================================================================
# Fit readings
# =============================================================================

def _edges(data, name, level, edge="rise"):
    return measure.crossings(data["time"], data[name], level, edge)


def _delays(causes, effects):
    """Each effect less the latest cause before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    result = []
    for when in effects:
        before = causes[causes < when]
        if len(before):
            result.append(when - before[-1])
    if not result:
        raise ModelError("no edge follows its cause")
    return np.array(result)


def read_ring(path, vdd, segments=None, periods=RING_PERIODS):
    """Frequency and ring-to-fb delay of each segment of a ring run, and the
    ring's start delay after the enable."""
    data = waves.read_wrdata(path)
    waves.require(data, ["v(outp)", "v(q0)"])
    half = 0.5 * vdd
    rises = _edges(data, "v(outp)", half)
    fb = _edges(data, "v(q0)", half)
    enable = 0.5 * (0.4e-9 + RING_ENABLE)
    if segments is None:
        segments = [(0.0, RING_ENABLE + RING_SETTLE, data["time"][-1])]
    found = []
    for k, (_, start, end) in enumerate(segments):
        settled = rises[(rises > start) & (rises <= end)]
        if len(settled) < periods + 1:
            raise ModelError(f"{path}: {len(settled)} ring periods in segment {k} after settling")
        frequency = periods / (settled[periods] - settled[0])
        after = fb[(fb > settled[0]) & (fb <= end)]
        delay = float(np.mean(_delays(rises, after)))
        if not 0 < delay < 0.5 / frequency + 100e-12:
            raise ModelError(f"{path}: ring-to-fb delay of {delay * 1e12:.1f} ps in segment {k}")
        found.append({"frequency": float(frequency), "divider_delay": delay})
    found[0]["start"] = float(rises[rises > enable][0] - enable)
    return found


def read_ring_job(folder, item, vdd):
    """Each segment of a ring job's run, read with the job's own timeline."""
    return read_ring(Path(folder) / item["name"] / "ring.txt", vdd, item["segments"],
                     item["periods"])


def read_slice_timing(path, vdd, errors):
    """Doubler, PFD and second-divider timing from a charge slice run: the
    doubler and the second divider on every cycle, the PFD on the lead's
    cycles at zero error after the first."""
    data = waves.read_wrdata(path)
    waves.require(data, ["v(ref_in)", "v(ref2)", "v(fb)", "v(up)", "v(dn)",
                         "v(fb16)", "v(fbq1)"])
    half = 0.5 * vdd
    plan, _ = slice_plan(errors)
    ref2 = _edges(data, "v(ref2)", half)
    if len(ref2) != len(plan):
        raise ModelError(f"{path}: {len(ref2)} ref2 edges for {len(plan)} planned")

    # doubler: ref_in edge to ref2 rise, and the pulse width
    ref_in = _edges(data, "v(ref_in)", half, "both")
    fall = _edges(data, "v(ref2)", half, "fall")
    doubler_delay = _delays(ref_in, ref2[1:])
    width = _delays(ref2[1:], fall)

    # PFD at zero error: clock to output and the two pulse widths
    lead = ref2[1:SLICE_LEAD]
    fb = _edges(data, "v(fb)", half)
    within = (lambda edges: edges[(edges > lead[0] - 0.25 * SLICE_PERIOD)
                                  & (edges < lead[-1] + 0.5 * SLICE_PERIOD)])
    up_rise, dn_rise = within(_edges(data, "v(up)", half)), within(_edges(data, "v(dn)", half))
    up_fall = within(_edges(data, "v(up)", half, "fall"))
    dn_fall = within(_edges(data, "v(dn)", half, "fall"))
    fb_lead = within(fb)
    if not (len(up_rise) == len(dn_rise) == len(fb_lead) == len(lead)):
        raise ModelError(f"{path}: {len(up_rise)} up and {len(dn_rise)} dn pulses on"
                         f" {len(lead)} lead cycles")

    # second divider: fb rise to each stage output edge
    stage = {}
    for name in ("fb16", "fbq1"):
        for edge in ("rise", "fall"):
            found = _edges(data, f"v({name})", half, edge)
            stage[f"{name}_{edge}"] = float(np.mean(_delays(fb, found[found > fb[1]])))

    # stage code order, sampled a quarter of an fb period after every fb rise
    code = []
    for when in fb[1:]:
        after = when + 0.25 * SLICE_PERIOD
        if after < data["time"][-1]:
            bits = [int(np.interp(after, data["time"], data[f"v({name})"]) > half)
                    for name in ("fb16", "fbq1")]
            code.append(2 * bits[0] + bits[1])
    # (fb16, fbq1) steps 00 10 11 01: fb16 toggles first
    order = {0: 2, 2: 3, 3: 1, 1: 0}
    gray = len(code) >= 4 and all(order[a] == b for a, b in zip(code, code[1:]))

    return {
        "doubler_delay": float(np.mean(doubler_delay)),
        "doubler_width": float(np.mean(width)),
        "pfd_up_delay": float(np.mean(_delays(lead, up_rise))),
        "pfd_dn_delay": float(np.mean(_delays(fb_lead, dn_rise))),
        "pfd_up_width": float(np.mean(_delays(up_rise, up_fall))),
        "pfd_dn_width": float(np.mean(_delays(dn_rise, dn_fall))),
        "stage": stage,
        "gray_ok": bool(gray),
    }


def quadratic(x, y):
    """Coefficients (c0, c1, c2) of c0 + c1 x + c2 x^2 through or fitted to the points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size or not np.all(np.isfinite(y)):
        raise ModelError(f"a quadratic needs 3 finite points, got {x.size}")
    c2, c1, c0 = np.polyfit(x, y, 2)
    return [float(c0), float(c1), float(c2)]


def polynomial(coefficients, x):
    c0, c1, c2 = coefficients
    return c0 + x * (c1 + x * c2)


def read_sweep(folder, name):
    """(vctrl, |current|) of a pump sweep of the network run."""
    try:
        table = np.loadtxt(Path(folder) / f"{name}.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{name}: cannot read the sweep ({error})") from None
    if table.shape[0] != PUMP_POINTS or table.shape[1] < 2:
        raise ModelError(f"{name}: {table.shape[0]} sweep points for {PUMP_POINTS}")
    volts, current = table[:, 0], np.abs(table[:, 1])
    if not np.all(np.diff(volts) > 0):
        raise ModelError(f"{name}: the sweep's vctrl does not rise")
    if not np.all(current > 1e-7):
        raise ModelError(f"{name}: the pump gives no current")
    return volts, current


def read_pump(folder, name, vmiddle):
    volts, current = read_sweep(folder, name)
    return quadratic(volts - vmiddle, current)


def period(params, band, vctrl):
    """Ring period of the fitted model at a band and vctrl."""
    ring = params["ring"]
    x = min(max(vctrl, ring["v_low"]), ring["v_high"]) - ring["v_middle"]
    scale, slope = band_scale(ring, band)
    return ((polynomial(ring["period_a"], x) + band * polynomial(ring["period_b"], x))
            * (scale + slope * x))


def band_scale(ring, band):
    """Period scale of a band and its change with x, 1 and 0 without a table."""
    index = min(max(int(round(band)), 0), 15)
    if "scale" not in ring:
        return 1.0, 0.0
    return ring["scale"][index], ring["slope"][index]


def ring_frequency(params, band, vctrl):
    return 1.0 / period(params, band, vctrl)


def kvco(params, band, vctrl, dv=1e-3):
    """Slope of the fitted ring frequency in Hz/V."""
    return (ring_frequency(params, band, vctrl + dv)
            - ring_frequency(params, band, vctrl - dv)) / (2 * dv)


def pump_current(params, trim, vctrl, track=True):
    """Mean of the up and down currents at a code and vctrl, in A."""
    up, dn = pump_branches(params, trim, vctrl, track)
    return 0.5 * (up + dn)


def pump_branches(params, trim, vctrl, track=True):
    """Up and down currents at a code and vctrl, in A: with tracking on the
    swept points, joined by straight lines, and without it the quadratic."""
    pump = params["pump"]
    v = min(max(vctrl, pump["v_low"]), pump["v_high"])
    if track:
        up = np.interp(v, pump["track_v"], pump["up_track"])
        dn = np.interp(v, pump["track_v"], pump["dn_track"])
    else:
        up = polynomial(pump["up_off"], v - pump["v_middle"])
        dn = polynomial(pump["dn_off"], v - pump["v_middle"])
    return float(up * trim / CODE_FULL), float(dn * trim / CODE_FULL)


def zero_error_shapes(q_zero, up_current, dn_current, up_width, dn_width, common):
    """Shares of the DC current that the up and down pulses carry up to the
    reset width, so that at zero error the model's pulses (up_width and
    dn_width long, of up_current and dn_current) give the measured net charge
    q_zero, while their mean stays at common."""
    if not (up_current > 0 and dn_current > 0 and up_width > 0 and dn_width > 0):
        raise ModelError("zero-error shapes need positive currents and widths")
    total = 2 * common
    up = (q_zero + dn_current * total * dn_width) / (up_current * up_width + dn_current * dn_width)
    down = total - up
    if not (up > 0 and down > 0):
        raise ModelError(f"a zero-error charge of {q_zero * 1e15:.3f} fC needs shares"
                         f" {up:.3f} and {down:.3f}")
    return float(up), float(down)


def charge_gain(params, swing=None):
    """Charge per unit of phase error, as a share of the DC current.

    Without swing, the slope next to zero error. With swing, the chord of the
    measured charge between -swing and +swing, the gain that a loop sees
    whose error alternates over that swing.
    """
    pump = params["pump"]
    if not swing:
        return 0.5 * (pump["shape_up"][0] + pump["shape_dn"][0])
    errors, charges = pump["charge_errors"], pump["charges"]
    if not (errors[0] <= -swing and swing <= errors[-1]):
        raise ModelError(f"a swing of {swing * 1e12:.1f} ps lies beyond the charge fit")
    chord = np.interp(swing, errors, charges) - np.interp(-swing, errors, charges)
    return float(chord / (2 * swing * pump["charge_current"]))


def _charge_curve(errors, charges):
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise ModelError("the charge curve needs three or more errors with their charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ModelError("the charge curve holds non-finite values")
    if not np.all(np.diff(errors) > 0):
        raise ModelError("the charge curve's errors are not rising")
    return errors, charges


def local_slope(errors, charges, error, width=SLOPE_STEP):
    """Slope of the charge curve over width centred on error (C/s)."""
    errors, charges = _charge_curve(errors, charges)
    low, high = error - 0.5 * width, error + 0.5 * width
    if low < errors[0] or high > errors[-1]:
        raise ModelError(f"a slope at {error * 1e12:.1f} ps lies beyond the charge curve")
    return float((np.interp(high, errors, charges) - np.interp(low, errors, charges)) / width)


def settled_offset(errors, charges):
    """Error at which the net charge crosses zero, nearest zero error if there are several."""
    errors, charges = _charge_curve(errors, charges)
    sign = np.sign(charges)
    found = []
    for k in range(errors.size - 1):
        q0, q1 = charges[k], charges[k + 1]
        if q0 == 0:
            found.append(errors[k])
        elif q0 * q1 < 0:
            found.append(errors[k] - q0 * (errors[k + 1] - errors[k]) / (q1 - q0))
    if sign[-1] == 0:
        found.append(errors[-1])
    if not found:
        raise ModelError("the net charge does not cross zero over the slice's errors")
    return float(min(found, key=abs))


def small_signal_gain(errors, charges, current, swing):
    """Charge gain that the locked loop sees, as a share of the DC current.

    The locked error alternates by swing about the settled offset, so the
    gain is the mean of the local slopes at the offset plus and minus swing.
    Returns (gain, offset)."""
    if not (current > 0 and swing > 0):
        raise ModelError("the small-signal gain needs a current and a swing")
    offset = settled_offset(errors, charges)
    slopes = [local_slope(errors, charges, offset + side * swing) for side in (1, -1)]
    return float(np.mean(slopes) / current), offset


def charge_slope(errors, charges, span=SLOPE_SPAN, step=SLOPE_STEP):
    """Least 5 ps slope over -span to +span against the mean slope there.

    Every multiple of step from -span to +span needs a measured error within
    half a step. Returns (ratio, error of the least slope)."""
    errors, charges = _charge_curve(errors, charges)
    count = int(round(span / step))
    points = []
    for k in range(-count, count + 1):
        nearest = int(np.argmin(np.abs(errors - k * step)))
        if abs(errors[nearest] - k * step) > 0.5 * step:
            raise ModelError(f"the charge curve has no error near {k * step * 1e12:.0f} ps")
        points.append(nearest)
    if len(set(points)) != len(points):
        raise ModelError("the charge curve's errors are too close to hold every 5 ps point")
    x, q = errors[points], charges[points]
    slopes = np.diff(q) / np.diff(x)
    mean = (q[-1] - q[0]) / (x[-1] - x[0])
    if not mean > 0:
        raise ModelError("the net charge does not grow across the span")
    least = int(np.argmin(slopes))
    return float(slopes[least] / mean), float(0.5 * (x[least] + x[least + 1]))


def lock_band_points(params, targets, locks=()):
    """Ring points of each target's lock band: the band that the search
    picks at the middle preset, there and at the vctrl that gives the
    target, and its neighbours at the middle preset. locks adds lock points
    of (band, vctrl) that a bench knows already."""
    middle = params["ring"]["v_middle"]
    runs = []
    for band, volts in [tuning_point(params, target) for target in targets] + list(locks):
        points = [(band, middle), (band, volts)]
        points += [(other, middle) for other in (band - 1, band + 1) if 0 <= other <= 15]
        runs.append([(code, level, period(params, code, level)) for code, level in points])
    return runs


def band_table(params, measured, flat=LOCK_FLAT):
    """Period scale of each band and its change with x from ring points of
    (band, vctrl, frequency) against the fit through bands 0 and 15.

    A band's scale is its point at the middle preset, its slope that of its
    point away from it; bands between the measured ones take straight lines
    between them, and bands 0 and 15, where the fit passes through its own
    points, hold 1 and 0 unless measured again."""
    ring = params["ring"]
    middle = ring["v_middle"]
    scales, slopes = {0: [1.0], 15: [1.0]}, {0: [0.0], 15: [0.0]}
    pending = []
    for band, volts, frequency in measured:
        if not frequency > 0:
            raise ModelError(f"ring point at band {band}: frequency {frequency}")
        ratio = ring_frequency(params, band, volts) / frequency
        x = volts - middle
        if abs(x) <= flat:
            scales.setdefault(band, []).append(ratio)
        else:
            pending.append((band, x, ratio))
    for band in list(scales):
        if len(scales[band]) > 1 and band in (0, 15):
            scales[band] = scales[band][1:]
    for band, x, ratio in pending:
        if band not in scales:
            raise ModelError(f"ring point at band {band} away from the middle preset"
                             " with no point at the middle preset")
        slopes[band] = [(ratio - np.mean(scales[band])) / x]
    codes = np.arange(16)
    known = sorted(scales)
    scale = np.interp(codes, known, [float(np.mean(scales[k])) for k in known])
    known = sorted(slopes)
    slope = np.interp(codes, known, [float(np.mean(slopes[k])) for k in known])
    points = [{"band": band, "vctrl": volts, "frequency": frequency}
              for band, volts, frequency in measured]
    return {"scale": scale.tolist(), "slope": slope.tolist(), "lock_points": points}


def locked_swing(f_ref, duty):
    """Half the alternation of the locked error that the reference duty gives:
    every second doubler pulse moves by (1/2 - duty) of an input period."""
    return 0.5 * abs(0.5 - duty) / f_ref


# =============================================================================
# Fit
# =============================================================================

def fit(state, parallel=PARALLEL, targets=LOCK_TARGETS, locks=()):
    """Fit the model at the corner of state's header and netlist, in
    state["dir"]/fit, with the ring measured again at the lock band of each
    target and at each lock point (band, vctrl) of locks. Every bench that needs the model makes its own fit; nothing is
    kept for another bench or another run."""
    folder = Path(state["dir"]) / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    cost = state.setdefault("cost", {"cpu": 0.0})
    vdd = state["vdd"]
    sweep_low, sweep_high = WINDOW_LOW - 0.05, vdd - WINDOW_TOP_BELOW_VDD + 0.05

    # network first, since the ring runs need the presets; beside it the
    # slice's alignment, whose fb phase does not depend on vctrl
    logs = simulate([network_job(state, sweep_low, sweep_high),
                     align_job(state, 0.44 * vdd)], folder, cost, parallel)
    log = logs["network"]
    if not re.search(r"^done = 1", log, re.M):
        raise ModelError("network: the fit deck did not finish")
    read = {name: figure(log, name, "network") for name in (
        "preset_middle_v", "drive_middle_v", "drive_low_v", "drive_high_v", "park_v",
        "c_low_f", "g_high", "c_high_f", "r_drive", "r_park",
        "pump_up_63", "pump_up_16", "pump_up_32")}
    vmiddle = read["drive_middle_v"]
    presets = {"low": read["drive_low_v"], "middle": vmiddle, "high": read["drive_high_v"]}
    if not presets["low"] < presets["middle"] < presets["high"]:
        raise ModelError(f"presets out of order: {presets}")

    # filter from the loop-mode admittance, as the filter bench reads it
    omega = 2 * math.pi * 2e9
    r = 1.0 / read["g_high"]
    c_total = read["c_low_f"]
    c2 = read["c_high_f"]
    c1 = c_total - c2
    c2 = c2 - 1.0 / (omega ** 2 * r ** 2 * c1)
    c1 = c_total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"filter fit gave R {r}, C1 {c1}, C2 {c2}")

    # ring runs: one a band through the three presets
    shift = read_align(folder / "slice_align" / "slice.txt", vdd)
    order = ("low", "middle", "high")
    jobs = []
    for band in FIT_BANDS:
        # band 0 at the low preset runs near 200 ps at ss
        guess = 200e-12 if band == 0 else 700e-12
        jobs.append(ring_job(state, [(band, presets[name], guess) for name in order],
                             f"ring_b{band:02d}"))
    simulate(jobs, folder, cost, parallel)

    rings = {}
    for band, item in zip(FIT_BANDS, jobs):
        found = read_ring_job(folder, item, vdd)
        for name, run in zip(order, found):
            rings[(band, name)] = run

    # period linear in band code, quadratic in vctrl through the presets
    x = [presets[name] - vmiddle for name in ("low", "middle", "high")]
    fast, slow = FIT_BANDS
    period_fast = [1 / rings[(fast, name)]["frequency"] for name in ("low", "middle", "high")]
    period_slow = [1 / rings[(slow, name)]["frequency"] for name in ("low", "middle", "high")]
    per_code = [(b - a) / (slow - fast) for a, b in zip(period_fast, period_slow)]
    base = [a - fast * s for a, s in zip(period_fast, per_code)]
    ring = {
        "v_middle": vmiddle,
        "v_low": WINDOW_LOW - 0.05,
        "v_high": vdd - WINDOW_TOP_BELOW_VDD + 0.05,
        "period_a": quadratic(x, base),
        "period_b": quadratic(x, per_code),
        "start": float(max(run["start"] for run in rings.values() if "start" in run)),
        "divider_delay": float(np.mean([run["divider_delay"] for run in rings.values()])),
        "fits": {f"{band}_{preset}": run["frequency"] for (band, preset), run in rings.items()},
    }
    params = {"ring": ring}

    # the slice of the loop, each reference edge placed for its error, first
    # because it is the longest run; beside it the ring at each lock band and
    # the tuning path, stepped and still, at the band and vctrl that the ring
    # fit gives for each target
    jobs = [charge_slice_job(state, vmiddle, shift, group, f"slice_charge_{k}")
            for k, group in enumerate(SLICE_GROUPS)]
    lock_runs = lock_band_points(params, targets, locks)
    lock_jobs = [ring_job(state, points, f"ring_lock_{k}", LOCK_PERIODS, LOCK_MARGIN)
                 for k, points in enumerate(lock_runs)]
    jobs += lock_jobs
    points = {}
    for target in TUNE_TARGETS:
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        points[tag] = (target,) + tuning_point(params, target)
        for stepped, kind in ((True, "step"), (False, "still")):
            jobs.append(tuning_job(state, points[tag][1], points[tag][2], r,
                                   f"tuning_{tag}_{kind}", stepped))
    simulate(jobs, folder, cost, parallel)
    measured = []
    for lock, item in zip(lock_runs, lock_jobs):
        found = read_ring_job(folder, item, vdd)
        measured += [(band, volts, run["frequency"]) for (band, volts, _), run in zip(lock, found)]
    ring.update(band_table(params, measured))
    blocks = read_slice_timing(folder / "slice_charge_0" / "slice.txt", vdd, SLICE_GROUPS[0])
    if not blocks["gray_ok"]:
        raise ModelError("the second divider's stage outputs do not step 00 10 11 01")
    params["tuning"] = []
    for tag, (target, band, volts) in points.items():
        found = read_tuning(folder / f"tuning_{tag}_step" / "tuning.txt",
                            folder / f"tuning_{tag}_still" / "tuning.txt", vdd)
        # the still run checks the ring fit at a band and vctrl of its own
        predicted = ring_frequency(params, band, volts)
        found.update(target=target, band=band, vctrl=volts, tag=tag,
                     error_pct=100 * (predicted / found["frequency"] - 1))
        params["tuning"].append(found)

    # pump at code 32, scaled by code
    pump = {"v_middle": vmiddle, "v_low": sweep_low, "v_high": sweep_high}
    for direction in ("up", "dn"):
        for kind in ("off", "on"):
            pump[f"{direction}_{kind}"] = read_pump(folder / "network",
                                                    f"pump_{direction}_{kind}", vmiddle)
        volts, current = read_sweep(folder / "network", f"pump_{direction}_on")
        pump["track_v"] = volts.tolist()
        pump[f"{direction}_track"] = current.tolist()
    pump["check_63_pct"] = 100 * (read["pump_up_63"] / (63 / 32 * read["pump_up_32"]) - 1)

    # charge of a pump pulse against its age, on the slice of the loop at the
    # slice's trim with tracking on, against the tracked DC current there
    measured = [read_charge_slice(folder / f"slice_charge_{k}" / "slice.txt", vdd, group)
                for k, group in enumerate(SLICE_GROUPS)]
    pairs = sorted(pair for errors, charges in measured for pair in zip(errors, charges))
    errors, charges = [e for e, _ in pairs], [q for _, q in pairs]
    current = 0.5 * (pump["up_on"][0] + pump["dn_on"][0]) * SLICE_TRIM / CODE_FULL
    reset = 0.5 * (blocks["pfd_up_width"] + blocks["pfd_dn_width"])
    ages, up_shape, dn_shape, sides = charge_shape(errors, charges, current, reset)
    for name, (side_ages, side_shape) in sides.items():
        pump[f"knots_{name}_ages"], pump[f"knots_{name}"] = side_ages, side_shape
    pump["slice_shift"] = shift
    pump["charge_errors"] = errors
    pump["charges"] = charges
    pump["charge_current"] = current
    pump["shape_reset"] = reset
    pump["shape_ages"] = ages
    pump["shape_up"] = up_shape
    pump["shape_dn"] = dn_shape
    # the measured charge at zero error sets the shares before the reset width,
    # so that the model settles where the slice of the loop says it will
    scale = SLICE_TRIM / CODE_FULL
    pump["charge_zero"] = float(np.interp(0.0, errors, charges))
    pump["shape_zero_up"], pump["shape_zero_dn"] = zero_error_shapes(
        pump["charge_zero"], pump["up_on"][0] * scale, pump["dn_on"][0] * scale,
        blocks["pfd_up_width"], blocks["pfd_dn_width"], 0.5 * (up_shape[0] + dn_shape[0]))
    pump["check_16_pct"] = 100 * (read["pump_up_16"] / (16 / 32 * read["pump_up_32"]) - 1)

    params.update({
        "vdd": vdd,
        "res_scale": state["res_scale"],
        "cap_scale": state["cap_scale"],
        "pump": pump,
        "filter": {"r": r, "c1": c1, "c2": c2, "r_drive": read["r_drive"],
                   "r_park": read["r_park"], "park": read["park_v"]},
        "presets": presets,
        "timing": {key: value for key, value in blocks.items() if key != "stage"},
        "stage": blocks["stage"],
        "stage_delay": blocks["stage"]["fb16_rise"],
    })
    params["timing"]["divider_delay"] = ring["divider_delay"]
    params["osc_file"] = compile_oscillator(folder)
    return params


# =============================================================================
# Model deck
# =============================================================================

def _delay(value):
    """An XSPICE delay, never below the code models' 1 ps floor."""
    return max(float(value), XSPICE_MIN)


def _timing(params, stage_delay=None, aim=RING_AIM):
    timing = params["timing"]
    one = XSPICE_MIN
    up, dn = timing["pfd_up_delay"], timing["pfd_dn_delay"]
    later = max(up, dn)
    stage = params["stage"]
    return {
        "doubler":      _delay(timing["doubler_delay"]),
        "pulse":        _delay(timing["doubler_width"]),
        "up_clock":     _delay(up - one),
        "dn_clock":     _delay(dn - one),
        "up_reset":     _delay(timing["pfd_up_width"] - one - (later - up) - one),
        "dn_reset":     _delay(timing["pfd_dn_width"] - one - (later - dn) - one),
        "divider":      _delay(timing["divider_delay"] - 2 * one - aim),
        "fb16_rise":    _delay(stage["fb16_rise"] - one),
        "fb16_fall":    _delay(stage["fb16_fall"] - one),
        "fbq1_rise":    _delay(stage["fbq1_rise"] - one),
        "fbq1_fall":    _delay(stage["fbq1_fall"] - one),
        "stage":        _delay(params["stage_delay"] if stage_delay is None else stage_delay),
    }


def loop_values(params, case, stop, step_mode=False, aim=RING_AIM, max_step=MAX_STEP,
                vstart=0.0):
    """The .param values of loop.sp and its top decks for one run."""
    f_ref = case.get("f_ref", 625e6)
    ring = params["ring"]
    pump = params["pump"]
    filt = params["filter"]
    presets = params["presets"]

    # reference gate: low from gap_start to gap_end, beyond the run if unused
    ref_stop, ref_gap = case.get("ref_stop"), case.get("ref_gap")
    if ref_stop and ref_gap:
        raise ModelError("a case takes ref_stop or ref_gap, not both")
    if ref_stop:
        gap_start, gap_end = float(ref_stop), stop + 1e-6
    elif ref_gap:
        gap_start, length = (float(value) for value in ref_gap)
        if not (gap_start > 0 and length > 0):
            raise ModelError(f"reference gap of {length} s at {gap_start} s")
        gap_end = gap_start + length
    else:
        gap_start, gap_end = stop + 1e-6, stop + 2e-6

    gain = case.get("relative_gain") or 0.0
    slow = case.get("slow_after_lock")
    a0, a1, a2 = ring["period_a"]
    b0, b1, b2 = ring["period_b"]
    if gain:
        # each band's frequency held at the middle preset
        a1 = a2 = b1 = b2 = 0.0
    start = 1e-12 if step_mode else ring["start"]
    tune_tau, tune_delay = tuning_path(params, f_ref)
    values = {
        "f_ref": f_ref, "duty": case.get("duty", DUTY), "ref_start": REF_START,
        "gap_start": gap_start, "gap_end": gap_end, "reset_release": RESET_RELEASE,
        "stop": stop, "max_step": max_step, "vstart": vstart, "vdd": params["vdd"],
        "pfd_on": 0 if case.get("dead_pfd") else 1,
        "pump_on": 0 if case.get("dead_pump") else 1,
        "track_on": 1 if case.get("track", True) else 0,
        "ring_dead": 1 if case.get("ring_dead") else 0,
        "relative_gain": gain,
        "f_cap": slow * MULTIPLY * f_ref if slow else 0.0,
        "start_tau": start / math.log(2), "aim": aim,
        "v_middle": ring["v_middle"], "v_low": ring["v_low"], "v_high": ring["v_high"],
        "period_a0": a0, "period_a1": a1, "period_a2": a2,
        "period_b0": b0, "period_b1": b1, "period_b2": b2,
        "c1": filt["c1"], "c2": filt["c2"], "r": filt["r"], "r_park": filt["r_park"],
        "r_drive": filt["r_drive"], "park": filt["park"],
        "preset_low": presets["low"], "preset_middle": presets["middle"],
        "preset_high": presets["high"],
        "tune_tau": tune_tau, "tune_delay": tune_delay,
        "pump_v_low": pump["v_low"], "pump_v_high": pump["v_high"],
        "pump_v_middle": pump["v_middle"],
    }

    # pump currents in uA
    for direction in ("up", "dn"):
        for kind in ("off", "on"):
            for power, coefficient in enumerate(pump[f"{direction}_{kind}"]):
                values[f"{direction}_{kind}{power}"] = 1e6 * coefficient

    # tracked currents at the swept points in uA
    for k, volts in enumerate(pump["track_v"], 1):
        values[f"pump_v{k}"] = volts
        values[f"up_track{k}"] = 1e6 * pump["up_track"][k - 1]
        values[f"dn_track{k}"] = 1e6 * pump["dn_track"][k - 1]

    # period scale of each band
    for band in range(16):
        scale, slope = band_scale(ring, band)
        values[f"scale{band}"], values[f"slope{band}"] = scale, slope

    # pulse shapes: the share at zero error up to the reset width, then each
    # side's fitted knots against the pulse's age in ps
    values.update(reset_ps=1e12 * pump["shape_reset"], zero_up=pump["shape_zero_up"],
                  zero_dn=pump["shape_zero_dn"])
    for name in ("up", "dn"):
        ages, shape = pad_knots(pump[f"knots_{name}_ages"], pump[f"knots_{name}"])
        for k, (age, value) in enumerate(zip(ages, shape), 1):
            values.update({f"{name}_age{k}": 1e12 * age, f"{name}{k}": value})

    for name, delay in _timing(params, case.get("stage_delay"), aim).items():
        values[f"d_{name}"] = delay
    return values


def _loop_links(params, case, folder, logic):
    links = {"tildar_osc.osdi": _libraries(params, case, folder)}
    if logic:
        links["tildar_ctrl_cosim.so"] = _cosim(case, folder)
    return links


# =============================================================================
# Results
# =============================================================================

def read_vcd(path):
    """{signal: [(time_s, value)]} from an ngspice eprvcd file, values 0, 1 or None."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*\$end", text)
    if not scale:
        raise ModelError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                  "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise ModelError(f"{path}: no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ModelError(f"{path}: no end of definitions")
    events = {name: [] for name in names.values()}
    now = 0.0
    for line in body[1].split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * unit
        elif line[0] in "01xXzZuU" and line[1:] in names:
            value = int(line[0]) if line[0] in "01" else None
            events[names[line[1:]]].append((now, value))
        else:
            raise ModelError(f"{path}: cannot read {line!r}")
    return events


def changes(events):
    """Drop repeats, keeping the first entry of each value."""
    kept = []
    for when, value in events:
        if not kept or kept[-1][1] != value:
            kept.append((when, value))
    return kept


def bus(events, name, width):
    """Changes of a bus from its bit events name{k}; a bit not yet known reads None."""
    bits = [None] * width
    merged = sorted((when, bit, value) for bit in range(width)
                    for when, value in events.get(f"{name}{bit}", []))
    if not merged:
        raise ModelError(f"no events of {name}")
    result = []
    for index, (when, bit, value) in enumerate(merged):
        bits[bit] = value
        if index + 1 < len(merged) and merged[index + 1][0] == when:
            continue
        word = None if None in bits else sum(b << k for k, b in enumerate(bits))
        if not result or result[-1][1] != word:
            result.append((when, word))
    return result


def rises(events):
    return np.array([when for when, value in events if value == 1])


def value_at(events, when):
    value = None
    for moment, level in events:
        if moment > when:
            break
        value = level
    return value


def lock_time(release, lock_events, errors, stop, window=LOCK_WINDOW, tail=16):
    """Reset release to the moment after which lock stays set and errors stay in window.

    lock_events are the (time, value) changes of lock, errors the (time,
    error) PFD phase errors. At least tail error samples must follow that
    moment before stop, or the run proves nothing and the result is None.
    """
    if not lock_events or lock_events[-1][1] != 1:
        return None
    asserted = lock_events[-1][0]
    errors = np.asarray(errors, dtype=float).reshape(-1, 2)
    outside = errors[np.abs(errors[:, 1]) > window, 0]
    moment = max([asserted] + list(outside))
    if np.count_nonzero(errors[:, 0] > moment) < tail or moment > stop:
        return None
    return float(moment - release)


def phase_errors(events, start):
    ref2, fb = rises(events["ref2"]), rises(events["fb"])
    ref2 = ref2[ref2 > start]
    if len(ref2) == 0 or len(fb) == 0:
        return np.zeros((0, 2))
    return np.column_stack([ref2, measure.phase_errors(ref2, fb)])


# =============================================================================
# Cases
# =============================================================================

def _libraries(params, case, folder):
    osc = case.get("osc_file") or params.get("osc_file")
    if not osc or not Path(osc).exists():
        osc = compile_oscillator(folder)
    return osc


def _cosim(case, folder):
    library = case.get("cosim")
    if library:
        if not Path(library).exists():
            raise ModelError(f"no logic library {library}")
        return str(library)
    try:
        from tildar import cosim
    except ImportError as error:
        raise ModelError(f"tildar.cosim is not there to build the logic ({error})") from None
    return str(cosim.build(Path(folder) / "logic"))


def run_case(params, case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    known = {"f_ref", "duty", "stop", "ref_stop", "ref_gap", "slow_after_lock", "dead_pump",
             "dead_pfd", "relative_gain", "stage_delay", "ring_dead", "track", "osc_file",
             "cosim"}
    unknown = set(case) - known
    if unknown:
        raise ModelError(f"unknown case keys {sorted(unknown)}")
    stop = case.get("stop", 8e-6)
    run = job("model", "cold_start.sp", loop_values(params, case, stop), stop,
              links=_loop_links(params, case, folder, logic=True))
    cost = {}
    simulate([run], folder, cost)

    events = read_vcd(folder / "model" / "events.vcd")
    recorded = {name: changes(events[name]) for name in RECORDED}
    for name, width in BUSES.items():
        recorded[name] = bus(events, name, width)
    release = next((when for when, value in events["rst_n"] if value == 1), None)
    if release is None:
        raise ModelError("rst_n never rose")

    closing = rises(recorded["cp_en"])
    errors = phase_errors(events, closing[0]) if len(closing) else np.zeros((0, 2))
    vctrl = waves.read_wrdata(folder / "model" / "vctrl.txt")
    waves.require(vctrl, ["v(vctrl)"])
    trace = np.column_stack([vctrl["time"], vctrl["v(vctrl)"]])

    final = {name: recorded[name][-1][1] for name in ("band", "trim", "lock", "search_fail",
                                                      "ring_fail")}
    final["vctrl"] = float(trace[-1, 1])
    result = {
        "events": recorded,
        "reset_release": release,
        "lock_time": lock_time(release, recorded["lock"], errors, stop),
        "final": final,
        "phase_errors": errors.tolist(),
        "vctrl": trace.tolist(),
        "stop": stop,
        "cpu_s": cost["cpu"],
    }
    (folder / "result.json").write_text(json.dumps(result) + "\n")
    return result


# =============================================================================
# Phase-step response from lock
# =============================================================================

STEP_SETTLE_TAUS = 8
STEP_CYCLES      = 64
OFFSET_CYCLES    = 32


def _controls(band, trim):
    levels = {f"band{k}": (band >> k) & 1 for k in range(4)}
    levels.update({f"trim{k}": (trim >> k) & 1 for k in range(6)})
    return levels


def step_reference(first, period, duty, count, step_at, step):
    """reference.inc of ref_a with 1 fs edges; edges after step_at come step earlier."""
    edges = []
    for k in range(count):
        for edge in (first + k * period, first + (k + duty) * period):
            edges.append(edge - step if edge > step_at else edge)
    return reference_pwl(edges, 1.0, edge=1e-15, name="vref ref_a 0", what="the phase step")


def step_response(params, band, trim, vctrl, f_ref, step, folder, duty=0.49, max_step=None):
    """Phase error after a reference phase step, from a loop started in lock.

    The model starts closed at the given band, trim and vctrl (C1 at vctrl
    too), settles for 8 R C1, and the reference is then advanced by step.
    Returns {"time": [s from the first stepped ref2 edge], "error": [s, less the settled
    offset], "offset": s, "step_at": s, "vctrl": settled V, "cpu_s": s}, one
    entry per ref2 rise after the step, error positive when fb lags ref2.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / f_ref
    f_nominal = MULTIPLY * f_ref
    timing = params["timing"]

    # first ref2 rise on the first fb rise, at ring cycle 1
    fb_first = 0.25 / f_nominal + timing["divider_delay"]
    first = fb_first - 2 * XSPICE_MIN - timing["doubler_delay"]
    while first < 0.2e-9:
        first += period
    filt = params["filter"]
    settle = math.ceil(STEP_SETTLE_TAUS * filt["r"] * filt["c1"] / period)
    step_at = first + (settle + 0.5 * (1 + duty)) * period
    count = settle + STEP_CYCLES + 2
    stop = first + (settle + STEP_CYCLES + 1) * period

    # a run on a fixed fine step needs no aim past the ring's crossings
    case = {"f_ref": f_ref, "duty": duty}
    values = loop_values(params, case, stop, step_mode=True,
                         aim=0.0 if max_step else RING_AIM,
                         max_step=max_step or MAX_STEP, vstart=vctrl)
    values.update(_controls(band, trim))
    run = job("step", "phase_step.sp", values, stop,
              files={"reference.inc": step_reference(first, period, duty, count, step_at, step)},
              links=_loop_links(params, case, folder, logic=False))
    cost = {}
    simulate([run], folder, cost)

    events = read_vcd(folder / "step" / "events.vcd")
    errors = phase_errors(events, 0.0)
    before = errors[(errors[:, 0] < step_at)][-2 * OFFSET_CYCLES:]
    after = errors[errors[:, 0] > step_at]
    if len(before) < 2 * OFFSET_CYCLES or len(after) < STEP_CYCLES:
        raise ModelError(f"step run: {len(before)} settled and {len(after)} stepped comparisons")
    offset = float(np.mean(before[:, 1]))
    trace = waves.read_wrdata(folder / "step" / "vctrl.txt")
    result = {
        # timed from the first stepped ref2 edge, as the transistors' are
        "time": (after[:, 0] - after[0, 0]).tolist(),
        "error": (after[:, 1] - offset).tolist(),
        "offset": offset,
        "step_at": step_at,
        "settled_spread": float(np.ptp(before[:, 1])),
        "vctrl": float(np.interp(step_at, trace["time"], trace["v(vctrl)"])),
        "cpu_s": cost["cpu"],
    }
    (folder / "step.json").write_text(json.dumps(result) + "\n")
    return result


# =============================================================================
# Open-loop gain in .ac
# =============================================================================

def loop_icp(params, trim, vctrl, f_ref, duty=DUTY, track=True):
    """The locked loop's Icp: the pump's DC current at trim and vctrl times
    the slice's small-signal charge gain over the locked swing. Returns
    (icp, gain, settled offset)."""
    pump = params["pump"]
    gain, offset = small_signal_gain(pump["charge_errors"], pump["charges"],
                                     pump["charge_current"], locked_swing(f_ref, duty))
    return pump_current(params, trim, vctrl, track) * gain, gain, offset


def loop_point(params, band, trim, vctrl, f_ref, track=True, duty=DUTY):
    """Linear loop at an operating point: Icp, Kvco, tuning path, filter and
    loop delay.

    Icp carries the small-signal charge gain about the slice's settled
    offset, over the swing of the locked error that the reference duty gives
    (8 ps at 625 MHz, 16 ps at 312.5 MHz)."""
    timing = params["timing"]
    filt = params["filter"]
    pump = params["pump"]
    fref2 = 2 * f_ref
    delay = (timing["divider_delay"] + 0.5 * (timing["pfd_up_delay"] + timing["pfd_dn_delay"])
             + XSPICE_MIN)
    swing = locked_swing(f_ref, duty)
    icp, gain, offset = loop_icp(params, trim, vctrl, f_ref, duty, track)
    tune_tau, tune_delay = tuning_path(params, f_ref)
    return {
        "icp": icp,
        "charge_gain": gain,
        "chord_gain": charge_gain(params, swing),
        "settled_offset": offset,
        "tune_tau": tune_tau,
        "tune_delay": tune_delay,
        "kvco": kvco(params, band, vctrl),
        "frequency": ring_frequency(params, band, vctrl),
        "r": filt["r"], "c1": filt["c1"], "c2": filt["c2"],
        "fref2": fref2,
        "delay": delay,
        "sampling": 0.5 / fref2,
    }


def margin_from_ac(frequency, magnitude, phase_deg):
    """Unity-gain frequency and phase margin from an open-loop sweep.

    phase_deg is continuous over the sweep; it is shifted by whole turns so
    that the lowest frequency lies between -270 and -90 degrees, as a type
    II loop's does. The crossing is the first fall of |G| through 1,
    interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if not (frequency.shape == magnitude.shape == phase.shape) or frequency.size < 3:
        raise ModelError("the sweep needs three or more points of equal length")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))
            and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise ModelError("the sweep holds non-finite values or unordered frequencies")
    phase = phase - 360 * math.floor((phase[0] + 270) / 360)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(falls) == 0:
        raise ModelError("|G| does not fall through 1 within the sweep")
    k = falls[0]
    x0, x1 = math.log(frequency[k]), math.log(frequency[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = (0 - y0) / (y1 - y0)
    crossing = math.exp(x0 + share * (x1 - x0))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return crossing, 180.0 + phase_at


def open_loop(params, band, trim, vctrl, f_ref, folder, track=True, cost=None):
    folder = Path(folder)
    point = loop_point(params, band, trim, vctrl, f_ref, track)
    values = {name: point[name] for name in ("icp", "kvco", "r", "c1", "c2", "delay", "sampling",
                                             "tune_tau", "tune_delay")}
    logs = simulate([job("openloop", "open_loop.sp", values)], folder, cost)
    if not re.search(r"^done = 1", logs["openloop"], re.M):
        raise ModelError("openloop: the .ac run did not finish")
    data = waves.read_wrdata(folder / "openloop" / "openloop.txt")
    waves.require(data, ["magnitude", "phase"])
    scale = next(iter(data))
    crossing, margin = margin_from_ac(data[scale], data["magnitude"], data["phase"])
    point.update(crossing=crossing, margin=margin, ratio=crossing / point["fref2"])
    return point
