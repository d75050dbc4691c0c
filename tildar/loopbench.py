# =============================================================================
# loopbench.py: transistor loop at 5 GHz from 625 MHz
# =============================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from tildar import measure, model, stepfit, waves

# -----------------------------------------------------------------------------
# Operating point of the run
# -----------------------------------------------------------------------------
# TILDAR_F_IN_MHZ moves the reference for a run by hand; sign-off runs at 625
F_IN_VARIABLE = "TILDAR_F_IN_MHZ"
F_IN        = float(os.environ.get(F_IN_VARIABLE) or 625.0) * 1e6
DUTY        = 0.49
MULTIPLY    = 8
F_OUT       = MULTIPLY * F_IN
T_IN        = 1.0 / F_IN
T_REF2      = T_IN / 2
T_LOGIC     = 2 * T_IN
EDGE        = 20e-12

# niceness of the other multi-process benches beside the loop bench
LOOP_YIELD = 10

# -----------------------------------------------------------------------------
# Timeline of the closed run
# -----------------------------------------------------------------------------
PHASE_START    = 30e-12
PHASE_STEP     = 30e-12
R_FILTER       = 5e3
C1_FILTER      = 7.2e-12
SETTLE_TAUS    = 5
# The spurs, the phase error and the power are read over the same 32 input
# cycles after settling, and the phase step is followed for 40. From the
# closed runs of the CI run at commit 2b063a0, read again over the windows
# that these counts give: the input spur moved by 0.3 dB at most (-38.8
# against -38.5 dBc at ff), the reference spur by 3.7 dB at ss (-72.8
# against -76.4 dBc), the loop still settled 21 to 31 ns before the
# window (150, 232 and 94 ns after closing at tt, ss and ff), and the
# fitted step bandwidth moved by 0.7% at most, the peak difference not at
# all; against 64 and 64 cycles, the closed run is 89 ns shorter
WINDOW_CYCLES  = 32
STEP_CYCLES    = 40
SETTLE_BAND    = 3e-12
CLOSE_NOMINAL  = 5.0e-9
CLOSE_LEAD     = 0.4e-9
ALIGN_TRIES    = 6
ALIGN_TOLERANCE = 1e-12

# -----------------------------------------------------------------------------
# Preset runs and the simulator
# -----------------------------------------------------------------------------
PRE_RUN        = 8.0e-9
RAMP           = 200e-12
RING_START     = 0.5e-9
PRESET_SETTLED = 5.0e-9
# 50 steps a 5 GHz cycle. At tt the closed run read 9.5 against 10.0 ps of
# phase error, -43.7 against -43.1 dBc of input spur and 39.6 against
# 39.4 MHz of step bandwidth at 4 and 2 ps, with half the time points. The
# preset and closing runs take the same step, so that the calibration counts
# the ring as the closed run simulates it (a 4 ps step reads a 5.4 GHz ring
# 0.2% slow against 1 ps).
CLOSED_STEP    = 4e-12
# The model's step run at a fixed 1 ps step: at its free step one fb edge
# came 10.5 ps late and moved model agreement at tt from 5.7% to 14.6%
MODEL_STEP     = 1e-12
MAX_STEP       = CLOSED_STEP

PRESETS = {"middle": 0, "low": 1, "high": 2}

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "tildar_pkg.sv"
CONSTANTS = ("BAND_BITS", "TRIM_BITS", "TRIM_MIN", "TRIM_MAX", "FB_PER_CYCLE",
             "SEARCH_SETTLE", "SEARCH_COUNT", "NEIGHBOUR_SETTLE", "NEIGHBOUR_COUNT",
             "GAIN_SETTLE", "GAIN_COUNT", "TRIM_CONSTANT")

# Names inside tildar_core, as the bench probes them
REF2     = "v(xcore.ref2)"
FB       = "v(xcore.fb)"
VCTRL    = "v(xcore.vctrl)"
RING     = "v(xcore.ringp)"
CLK      = "v(clk_out)"
SUPPLIES = ("vdd_ana", "vdd_vco", "vdd_dig", "vdd_buf")
C1_NODE  = "xcore.xlpf.node_c1"
C1       = f"v({C1_NODE})"


class BenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# =============================================================================
# Logic constants from the RTL package
# =============================================================================

def read_package(path, names=CONSTANTS):
    """{name: value} of the package's integer localparams; every name must be there."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    values = {}
    for statement in re.findall(r"\blocalparam\b[^;]*;?", text):
        found = re.fullmatch(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\w+)\s*;",
                             statement.strip())
        if not found:
            raise BenchError(f"{path}: cannot read {' '.join(statement.split())!r}")
        name, value = found.groups()
        if re.fullmatch(r"\d+", value):
            values[name] = int(value)
        elif value in values:
            values[name] = values[value]
        else:
            raise BenchError(f"{path}: {name} = {value} is not a number or an earlier constant")

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no constant {', '.join(missing)}")
    return {name: values[name] for name in names}


def window_count(frequency, cycles, period=None):
    """fb edges that a window of the given logic cycles holds, ring at frequency."""
    # The logic counts fb (ring / 4) over whole logic cycles (ref_in / 2). The
    # count is taken from the ring's measured frequency as the whole number of
    # fb periods that fit in the window, which is what the counter reads.
    logic_period = 2 * period if period else T_LOGIC
    return int(math.floor(frequency / 4 * cycles * logic_period * (1 + 1e-12)))


def trim_rule(constant, difference, low, high):
    """The logic's trim: constant / difference, rounded half up, clipped."""
    if difference <= 0:
        raise BenchError(f"the gain windows differ by {difference} counts")
    return min(max((constant + difference // 2) // difference, low), high)


def search_band(count, logic):
    """The logic's band search and neighbour step, count(band) giving the fb count."""
    target = logic["FB_PER_CYCLE"] * logic["SEARCH_COUNT"]

    # binary search: band 0 is the fastest, so a bit stays set while the
    # trial band still counts the target or more
    band = 0
    for bit in reversed(range(logic["BAND_BITS"])):
        trial = band | (1 << bit)
        if count(trial) >= target:
            band = trial

    # neighbour on the other side of the target; a tie keeps the searched band
    neighbour = band + 1 if count(band) >= target else band - 1
    if 0 <= neighbour < 2 ** logic["BAND_BITS"]:
        if abs(count(neighbour) - target) < abs(count(band) - target):
            band = neighbour
    return band


# =============================================================================
# Deck
# =============================================================================

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop.sp"
SUPPLY_DRIVE = DECK.parent / "supply_drive.inc"
# what loop.sp saves and writes, in its order
SAVED = ("time", RING, REF2, FB, VCTRL, C1, CLK) + tuple(f"i(v{name})" for name in SUPPLIES)


def bits(value, count):
    return [(value >> k) & 1 for k in reversed(range(count))]


def reference_edges(first, stop, step_at=None, step=0.0, period=None):
    """Rising and falling times of ref_in; edges after step_at come step earlier."""
    period = period or T_IN
    edges = []
    start = first % period
    if start < 2 * EDGE:
        start += period
    while start < stop:
        for edge in (start, start + DUTY * period):
            moved = edge - step if step_at is not None and edge > step_at else edge
            edges.append(moved)
        start += period
    return edges


def reference_source(vdd, first, stop, step_at=None, step=0.0, period=None):
    """The reference's PWL source, with real edges, for a deck's reference.inc."""
    return model.reference_pwl(reference_edges(first, stop, step_at, step, period), vdd,
                               edge=EDGE, what="a transistor run of the loop")


def deck_values(state, stop, vctrl_start, c1_start, max_step=MAX_STEP):
    """The .param values of loop.sp for one run."""
    values = {f"band{k}": bit for k, bit in zip(reversed(range(4)), bits(state["band"], 4))}
    values.update({f"trim{k}": bit for k, bit in zip(reversed(range(6)), bits(state["trim"], 6))})
    close = state.get("close_at")
    values.update(track_en=int(state["track"]), bias_en=1,
                  preset_sel1=state["preset"] >> 1, preset_sel0=state["preset"] & 1,
                  ramp=RAMP, edge=EDGE, ring_start=RING_START,
                  # a run that never closes has its closing beyond its end
                  close_at=stop + T_IN if close is None else close,
                  stop=stop, max_step=max_step,
                  vctrl_start=vctrl_start, c1_start=c1_start)
    return values


def prepare(state, folder, stop, vctrl_start, c1_start, max_step=MAX_STEP):
    """A run folder of loop.sp: its params.inc, reference.inc and links."""
    folder.mkdir(parents=True, exist_ok=True)
    values = deck_values(state, stop, vctrl_start, c1_start, max_step)
    (folder / "params.inc").write_text(
        model.params_text(values, f"{folder.name} (benches/loop.sp)", by="tildar.loopbench"))
    (folder / "reference.inc").write_text(
        reference_source(state["vdd"], state["ref_delay"], stop + T_IN,
                         state.get("step_at"), PHASE_STEP))
    links = {"loop.sp": DECK, "corner.spice": state["header"], "cells.spice": state["netlist"],
             "core.spice": Path(state["root"]) / "spice" / "tildar_core.spice",
             "supply_drive.inc": SUPPLY_DRIVE}
    try:
        model.link_files(folder, links, folder.name)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


# =============================================================================
# Runs
# =============================================================================

def run(state, name, stop, vctrl_start, c1_start, max_step=MAX_STEP):
    folder = Path(state["dir"]) / name
    prepare(state, folder, stop, vctrl_start, c1_start, max_step)

    # the model fits run beside these runs, so each run's CPU is read from
    # its own process rather than from the children's total
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    state["cost"]["cpu"] += cpu
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {process.returncode}; see {folder}/run.log")
    reached = re.search(r"^reached = ([0-9.eE+-]+)", text, re.M)
    if not reached or float(reached.group(1)) < stop * (1 - 1e-4):
        raise BenchError(f"{name}: the run stopped before {stop:.3e} s; see {folder}/run.log")
    data = waves.read_wrdata(folder / "waves.txt")
    waves.require(data, SAVED)
    return data, cpu


def ring_frequency(data, start):
    ring = data[RING]
    edges = measure.crossings(data["time"], ring, 0.5 * (ring.max() + ring.min()), "rise")
    edges = edges[edges > start]
    if len(edges) < 3:
        raise BenchError(f"the ring gave {len(edges)} edges after {start * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset_run(state, band, preset):
    name = f"{preset}_{band:02d}"
    trial = dict(state, band=band, preset=PRESETS[preset], close_at=None)
    data, _ = run(trial, name, PRE_RUN, state["presets"][preset], state["presets"]["middle"])
    frequency = ring_frequency(data, PRESET_SETTLED)
    volts = float(np.mean(data[VCTRL][data["time"] > PRESET_SETTLED]))
    state["presets"][preset] = volts
    note(f"{name}: band {band} at the {preset} preset, {volts:.4f} V, "
         f"{frequency / 1e9:.4f} GHz")
    return frequency


# =============================================================================
# Calibration with the logic's windows and rules
# =============================================================================

def calibrate(state):
    logic = state["logic"]
    frequencies, counts = {}, {}

    def count(band):
        if band not in counts:
            frequencies[band] = preset_run(state, band, "middle")
            counts[band] = window_count(frequencies[band], logic["SEARCH_COUNT"])
        return counts[band]

    band = search_band(count, logic)

    # gain windows at the low and high presets
    f_low = preset_run(state, band, "low")
    f_high = preset_run(state, band, "high")
    count_low = window_count(f_low, logic["GAIN_COUNT"])
    count_high = window_count(f_high, logic["GAIN_COUNT"])
    difference = count_high - count_low
    trim = trim_rule(logic["TRIM_CONSTANT"], difference, logic["TRIM_MIN"], logic["TRIM_MAX"])

    close_preset = closing_preset(counts[band], logic)

    step = state["presets"]["high"] - state["presets"]["low"]
    state.update(band=band, trim=trim, counts=counts, f_middle=frequencies[band],
                 close_preset=close_preset,
                 count_low=count_low, count_high=count_high, difference=difference,
                 f_low=f_low, f_high=f_high,
                 relative_gain=(f_high - f_low) / step / F_OUT if step > 0 else math.nan)


def closing_preset(count_middle, logic):
    """Preset that the logic closes the loop from: the one on the far side of
    the target from the band's count at the middle preset, so that a dead
    pump or PFD leaves a count error in every lock window."""
    return "low" if count_middle < logic["FB_PER_CYCLE"] * logic["SEARCH_COUNT"] else "high"


# =============================================================================
# Closing: reference phase for 30 ps at the first comparison
# =============================================================================

def first_comparison(data, vdd, close):
    half = 0.5 * vdd
    ref2 = measure.crossings(data["time"], data[REF2], half, "rise")
    fb = measure.crossings(data["time"], data[FB], half, "rise")
    after = ref2[ref2 > close]
    if not len(after) or not len(fb):
        raise BenchError("no ref2 or fb edge after closing")
    return after[0], float(measure.phase_errors(after[:1], fb)[0])


def next_delay_step(tried, target=PHASE_START, most=0.25 * T_IN):
    """Change of the reference delay after the runs tried, as (delay, phase) pairs.

    The first step takes the phase to move with the delay one for one. Later
    steps are secant steps through the last two runs, because at ss with the
    wire loads doubled fb moved against the reference and the one-for-one step
    swung between 37.4 and 22.4 ps. A secant with no slope falls back to one
    for one, and every step is held to a quarter of an input period.
    """
    delay, phase = tried[-1]
    step = phase - target
    if len(tried) >= 2:
        last_delay, last_phase = tried[-2]
        moved = (delay - last_delay + 0.5 * T_IN) % T_IN - 0.5 * T_IN
        slope = (phase - last_phase) / moved if moved else 0.0
        if abs(slope) > 0.05:
            step = (target - phase) / slope
    return float(np.clip(step, -most, most))


def align(state):
    preset = state["close_preset"]
    start = state["presets"][preset]
    held = dict(state, preset=PRESETS[preset], close_at=None)
    data, _ = run(held, "held", CLOSE_NOMINAL + 2e-9, start, start)

    # close shortly before the ref2 edge that leads the chosen fb edge by 30 ps
    half = 0.5 * state["vdd"]
    fb = measure.crossings(data["time"], data[FB], half, "rise")
    ref2 = measure.crossings(data["time"], data[REF2], half, "rise")
    chosen = fb[fb > CLOSE_NOMINAL + CLOSE_LEAD][0]
    nearest = ref2[np.argmin(np.abs(ref2 - (chosen - PHASE_START)))]
    state["ref_delay"] = (state["ref_delay"] + chosen - PHASE_START - nearest) % T_IN
    state["close_at"] = chosen - PHASE_START - CLOSE_LEAD

    # the pump switches move the ring a little with the reference's timing,
    # so the phase is checked on the closing deck itself
    tried = []
    for attempt in range(ALIGN_TRIES):
        trial = dict(state, preset=PRESETS[preset])
        data, _ = run(trial, f"close_{attempt}", state["close_at"] + 1.5e-9, start, start)
        edge, phase = first_comparison(data, state["vdd"], state["close_at"])
        note(f"close_{attempt}: fb {phase * 1e12:.2f} ps after ref2 at {edge * 1e9:.3f} ns")
        if abs(phase - PHASE_START) < ALIGN_TOLERANCE:
            state["phase_at_close"] = phase
            return
        tried.append((state["ref_delay"], phase))
        state["ref_delay"] = (state["ref_delay"] + next_delay_step(tried)) % T_IN
    raise BenchError(f"no reference phase within {ALIGN_TRIES} runs gave"
                     f" {PHASE_START * 1e12:.0f} ps at closing")


# =============================================================================
# Closed run and its figures
# =============================================================================

def timeline(close, res_scale, cap_scale):
    """Times of the closed run, counted in input cycles from closing."""
    settle = SETTLE_TAUS * R_FILTER * res_scale * C1_FILTER * cap_scale
    settle_cycles = math.ceil(settle / T_IN)
    window_start = close + settle_cycles * T_IN
    step_at = window_start + WINDOW_CYCLES * T_IN
    return {
        "close": close,
        "settle_cycles": settle_cycles,
        "window_start": window_start,
        "step_at": step_at,
        "stop": step_at + STEP_CYCLES * T_IN,
    }


def closed_run(state):
    times = timeline(state["close_at"], state["res_scale"], state["cap_scale"])
    preset = state["close_preset"]
    trial = dict(state, preset=PRESETS[preset], step_at=times["step_at"])
    start = state["presets"][preset]
    data, cpu = run(trial, "closed", times["stop"], start, start, CLOSED_STEP)
    return data, cpu, times


def settling(edges, errors, times, offset):
    """Time from closing after which the paired error stays within the band.

    Pairs of ref2 comparisons are averaged, because the input's duty error
    alternates them. The loop counts as settled only if every pair in the
    error window lies within the band; otherwise the result is inf.
    """
    pairs = len(errors) // 2
    paired = errors[:2 * pairs].reshape(pairs, 2).mean(axis=1)
    ends = edges[1:2 * pairs:2]
    outside = np.abs(paired - offset) > SETTLE_BAND
    if np.any(outside & (ends >= times["window_start"])):
        return math.inf
    if not np.any(outside):
        return 0.0
    return float(ends[np.nonzero(outside)[0][-1]] - times["close"])


def figures(state, data, times):
    t = data["time"]
    if t[-1] < times["stop"] * (1 - 1e-6):
        raise BenchError(f"the data end at {t[-1]:.4e} s, before {times['stop']:.4e} s")
    half = 0.5 * state["vdd"]
    ref2 = measure.crossings(t, data[REF2], half, "rise")
    fb = measure.crossings(t, data[FB], half, "rise")

    # phase error over the WINDOW_CYCLES input cycles before the step
    ref_error = ref2[(ref2 >= times["window_start"]) & (ref2 < times["step_at"])]
    errors = measure.phase_errors(ref_error, fb)
    offset = float(np.mean(errors))

    # closing transient and settling
    ref_closed = ref2[(ref2 > times["close"]) & (ref2 < times["step_at"])]
    trace = measure.phase_errors(ref_closed, fb)
    settle = settling(ref_closed, trace, times, offset)

    # step response about the settled offset
    ref_step = ref2[(ref2 > times["step_at"]) & (ref2 < times["stop"] - T_REF2)]
    response = measure.phase_errors(ref_step, fb) - offset
    landed = float(np.mean(response[:2]))
    left = float(np.mean(response[-8:]))

    # spurs from the output's edges over the same WINDOW_CYCLES input cycles
    clk = measure.crossings(t, data[CLK], half, "rise")
    clk = clk[(clk >= times["window_start"]) & (clk < times["step_at"])]
    spurs = measure.spur_dbc(clk, [F_IN, 2 * F_IN])

    # power of every supply over the error cycles
    groups = {name: measure.mean_power_mw(t, data[f"i(v{name})"], state["vdd"],
                                          times["window_start"], times["step_at"])
              for name in SUPPLIES}
    power = sum(groups.values())

    settled = (t >= times["window_start"]) & (t < times["step_at"])
    result = {
        "vctrl_at_close_v":      float(np.interp(times["close"], t, data[VCTRL])),
        "vctrl_settled_v":       float(np.mean(data[VCTRL][settled])),
        "c1_at_close_v":         float(np.interp(times["close"], t, data[C1])),
        "phase_error_ps":        abs(measure.worst_magnitude(errors)) * 1e12,
        "phase_error_signed_ps": measure.worst_magnitude(errors) * 1e12,
        "static_offset_ps":      offset * 1e12,
        "settle_ns":             settle * 1e9,
        "spur_input_dbc":        spurs[F_IN],
        "spur_reference_dbc":    spurs[2 * F_IN],
        "power_mw":              power,
        **{f"power_{name}_mw": value for name, value in groups.items()},
        "step_landed_ps":        landed * 1e12,
        "step_left_ps":          left * 1e12,
    }
    traces = {
        "closing": np.column_stack([ref_closed, trace]),
        # timed from the first stepped ref2 edge, as the model's response is
        "step": np.column_stack([ref_step, ref_step - ref_step[0], response]),
    }
    return result, traces


# =============================================================================
# Model on the same phase step
# =============================================================================

def start_model_fit(state):
    """Fit the model at the corner in a thread while the closed run goes on.

    The bench makes its own fit, one deck at a time, and starts it with the
    closed run, so that it never competes with the preset and closing runs.
    Its ring is measured again at this run's band only.
    """
    keys = ("header", "netlist", "root", "vdd", "res_scale", "cap_scale")
    fitting = {"state": {key: state[key] for key in keys}}
    fitting["state"]["dir"] = str(Path(state["dir"]) / "model")

    # the ring is fitted again at this run's band, about the vctrl that the
    # calibration's gain gives for the output frequency
    gain = state["relative_gain"]
    if not gain > 0:
        raise BenchError(f"relative ring gain of {gain} per volt at calibration")
    lock = (state["band"], state["presets"]["middle"] + (1 - state["f_middle"] / F_OUT) / gain)

    def work():
        try:
            fitting["params"] = model.fit(fitting["state"], parallel=1, targets=(),
                                          locks=(lock,))
        except Exception as error:
            fitting["error"] = error

    fitting["thread"] = threading.Thread(target=work, daemon=True)
    fitting["thread"].start()
    return fitting


def model_agreement(state, fitting, result, traces):
    fitting["thread"].join()
    if "error" in fitting:
        raise BenchError(f"model fit: {fitting['error']}")
    params = fitting["params"]
    vctrl = result["vctrl_settled_v"]
    folder = Path(fitting["state"]["dir"]) / "step"
    response = model.step_response(params, state["band"], state["trim"], vctrl, F_IN,
                                   PHASE_STEP, folder, duty=DUTY, max_step=MODEL_STEP)

    # both responses are fitted with the loop shape of this corner
    point = model.loop_point(params, state["band"], state["trim"], vctrl, F_IN)
    shape = {"r": point["r"], "c1": point["c1"], "c2": point["c2"],
             "delay": point["delay"] + point["sampling"]}
    transistor = (traces["step"][:, 1], traces["step"][:, 2])
    compared = stepfit.compare(transistor, (response["time"], response["error"]),
                               PHASE_STEP, shape=shape)
    np.savetxt(Path(state["dir"]) / "model_step_response.txt",
               np.column_stack([response["time"], response["error"]]),
               header="time_from_first_stepped_edge error_from_offset (model)")
    return {
        "model_vctrl_v":          response["vctrl"],
        "model_offset_ps":        response["offset"] * 1e12,
        "offset_difference_ps":   abs(response["offset"] * 1e12 - result["static_offset_ps"]),
        "fc_transistor_mhz":      compared["fc_transistor"] / 1e6,
        "fc_model_mhz":           compared["fc_model"] / 1e6,
        "step_bandwidth_pct":     compared["bandwidth_pct"],
        "step_peak_pct":          compared["peak_pct"],
        "step_error_pct":         compared["step_error_pct"],
    }


# =============================================================================
# Main
# =============================================================================

def yield_to_loop():
    """Lower this bench's priority, and its simulators', below the loop bench's.

    The loop bench's closed runs are the longest of a sign-off run and set its
    wall time, so the benches that share the machine with them give way.
    """
    os.nice(LOOP_YIELD)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{Path(sys.argv[0]).stem}: {', '.join(missing)} not set; run it through signoff")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "root": str(Path.cwd()),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
        "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
    }


def report(state, result, times, points, cpu, agreement):
    logic = state["logic"]
    print(f"f_in_mhz = {F_IN / 1e6:.4f}")
    print(f"trim_constant = {logic['TRIM_CONSTANT']}")
    for band, count in sorted(state["counts"].items()):
        print(f"count_band_{band:02d} = {count}")
    print(f"count_target = {logic['FB_PER_CYCLE'] * logic['SEARCH_COUNT']}")
    print(f"band = {state['band']}")
    print(f"count_gain_low = {state['count_low']}")
    print(f"count_gain_high = {state['count_high']}")
    print(f"count_difference = {state['difference']}")
    print(f"trim = {state['trim']}")
    for name in ("low", "middle", "high"):
        print(f"preset_{name}_v = {state['presets'][name]:.4f}")
    print(f"close_preset_v = {state['presets'][state['close_preset']]:.4f}")
    print(f"relative_gain_per_v = {state['relative_gain']:.4f}")
    print(f"f_middle_ghz = {state['f_middle'] / 1e9:.4f}")
    f_close = state["f_low"] if state["close_preset"] == "low" else state["f_high"]
    print(f"frequency_error_at_close_pct = {(f_close / F_OUT - 1) * 100:.3f}")
    print(f"phase_at_close_ps = {state['phase_at_close'] * 1e12:.2f}")
    print(f"settle_cycles = {times['settle_cycles']}")
    for name, value in result.items():
        if math.isfinite(value):
            print(f"{name} = {value:.4f}")
    if not math.isfinite(result["settle_ns"]):
        note(f"the paired error left the {SETTLE_BAND * 1e12:.0f} ps band inside the error window")
        print("settled = 0")
    else:
        print("settled = 1")
    for name, value in agreement.items():
        print(f"{name} = {value:.4f}")
    print(f"time_points = {points}")
    print(f"main_cpu_s = {cpu:.1f}")
    print(f"us_per_step = {cpu / points * 1e6:.1f}")
    print(f"transistor_cpu_s = {state['cost']['cpu']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    print(f"model_cpu_s = {total - state['cost']['cpu']:.1f}")
    print(f"cpu_s = {total:.1f}")


def main():
    state = environment()
    state.update(band=0, trim=1, track=1, preset=PRESETS["middle"], close_at=None,
                 ref_delay=0.2e-9, cost={"cpu": 0.0})
    # first guesses of the presets, replaced by the measured ones
    middle = 0.44 * state["vdd"]
    state["presets"] = {"middle": middle, "low": middle - 0.06, "high": middle + 0.06}
    try:
        state["logic"] = read_package(PACKAGE)
        calibrate(state)
        align(state)
        fitting = start_model_fit(state)
        data, cpu, times = closed_run(state)
        result, traces = figures(state, data, times)
        agreement = model_agreement(state, fitting, result, traces)
    except (BenchError, model.ModelError, waves.WaveError, ValueError, IndexError) as error:
        sys.exit(f"loopbench: {error}")

    folder = Path(state["dir"])
    (folder / "timeline.json").write_text(json.dumps(times, indent=1) + "\n")
    np.savetxt(folder / "phase_error.txt", traces["closing"], header="time error")
    np.savetxt(folder / "step_response.txt", traces["step"],
               header=f"time time_from_first_stepped_edge error_from_offset"
                      f" (reference advanced {PHASE_STEP * 1e12:.0f} ps at"
                      f" {times['step_at']:.6e} s, offset {result['static_offset_ps']:.3f} ps)")
    report(state, result, times, len(data["time"]), cpu, agreement)


if __name__ == "__main__":
    main()
