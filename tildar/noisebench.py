# =============================================================================
# noisebench.py: random jitter estimate (ISF and .noise)
# =============================================================================
"""Random jitter of Tildar at 8 times the reference, as an estimate.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every jitter figure here is an estimate built from simulated
sensitivities (charge kicks into the running ring) and device noise (.noise
at states frozen from transients). No transient noise source is used."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tildar import budget, loopbench, loopcalc, measure, model
from tildar.loopbench import (MULTIPLY, PACKAGE, read_package, search_band, trim_rule,
                              window_count)
from tildar.loopbench import environment as loop_environment

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
# TILDAR_NOISE_F_IN_MHZ moves the reference for a run by hand; sign-off runs
# at 625, and a value outside the IP's range is refused
F_IN_VARIABLE = "TILDAR_NOISE_F_IN_MHZ"
F_IN_DEFAULT  = 625.0
F_IN_RANGE    = (312.5, 625.0)


def reference_frequency(text):
    """Reference in Hz from the variable's text in MHz, the default when empty."""
    text = (text or "").strip()
    if not text:
        return F_IN_DEFAULT * 1e6
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{F_IN_VARIABLE}={text!r} is not a frequency in MHz") from None
    low, high = F_IN_RANGE
    if not (math.isfinite(value) and low <= value <= high):
        raise ValueError(f"{F_IN_VARIABLE}={text!r} lies outside {low} to {high} MHz")
    return value * 1e6


F_IN   = reference_frequency(os.environ.get(F_IN_VARIABLE))
F_REF2 = 2 * F_IN
DIVIDE = 4
TARGET = MULTIPLY * F_IN

# -----------------------------------------------------------------------------
# Ring runs
# -----------------------------------------------------------------------------
SETTLE      = 2.5e-9
TIMED       = 6
MAX_STEP    = 1e-12
FREEZE_STEP = 1e-12
INSTANTS    = 12
RING_NODES  = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")

# Kicks: each entry is (node, kicks, spacing and guard in periods). Stages 1
# to 3 are the same cell with the same loads, and stage 1 differs only by its
# enable stacks, 48-fin devices held on in series with the 24-fin pull
# devices, so p2 and n2 stand for stages 1 to 3. Stage 4 also drives the
# output stages, so it is kicked on its own. vhead is the regulated head's
# output, which every stage shares.
#
# Part of a stage node's kick ends on vhead and moves the ring until the head
# recovers, about 5 periods after a kick on vhead, so every guard is 5
# periods long and the phase is read over the 2 periods after it.
KICKS = (
    ("p2",    6, 7, 5.0),
    ("n2",    6, 7, 5.0),
    ("p4",    6, 7, 5.0),
    ("n4",    6, 7, 5.0),
    ("vhead", 6, 7, 5.0),
)
# A stage node's kick is 2% of its charge swing, and vhead's moves it by
# 2 mV, both well inside the linear range. Two kicks of twice the charge at
# the phases of two p2 kicks check it.
KICK_SHARE     = 0.02
KICK_HEAD_V    = 2e-3
LINEAR_NODE    = "p2"
LINEAR_REPEATS = (1, 4)
KICK_EDGE      = 1e-12
LEAD_PERIODS   = 3

# Ring nodes sensed in .noise, with the kicked node whose sensitivity each uses
SENSED = {"p1": "p2", "n1": "n2", "p2": "p2", "n2": "n2", "p4": "p4", "n4": "n4"}
# p3 and n3 are the same stage as p2 and n2, so their terms count twice
WEIGHT = {"p1": 1, "n1": 1, "p2": 2, "n2": 2, "p4": 1, "n4": 1}
HEAD_NODES = ("vhead", "vbp", "vrep", "vsn", "ota_a", "ota_b", "ota_t", "ota_c",
              "su", "su_m", "vsu_m")
NOISE_SWEEP = "dec 5 1e3 1e10"

# -----------------------------------------------------------------------------
# Reference path run
# -----------------------------------------------------------------------------
# ref2 and fb come from their own sources, delayed from the first ref_in
# rise, and each block is read at the second rise of its cause
EDGE        = 20e-12
PATH_START  = 0.3e-9
REF2_DELAY  = 0.6e-9
FB_DELAY    = 0.7e-9
PATH_CYCLES = 1.5
# fb's edge, written as 15p in noise_path_circuit.sp
FB_EDGE     = 15e-12

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
BENCHES      = Path(__file__).resolve().parent.parent / "benches"
RING_CIRCUIT = BENCHES / "noise_ring_circuit.sp"
PATH_CIRCUIT = BENCHES / "noise_path_circuit.sp"
DECKS = {name: BENCHES / f"noise_{name}.sp"
         for name in ("timing", "kicks", "frozen", "frozen_head", "path", "pump")}


class BenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# =============================================================================
# ngspice
# =============================================================================

# The pump's feedthrough cancel devices have drain tied to source, and ngspice
# finds their inner nodes singular at its first guess and inside the gmin
# stepping that then completes. Those warnings alone are passed, and only in
# the pump deck, whose spectra moved by under 1e-7 with stepping from the
# start or with the dummy node preset to vctrl.
CANCEL_WARNING = r"Warning: singular matrix:[ \t]+check nodes? \S+_cancel#\w+(?: and \S+)?[ \t]*\n"
CANCEL_STEPPED = re.compile(rf"^(?:{CANCEL_WARNING}|[ \t]*\n)*Note: Starting dynamic gmin stepping\n"
                            rf"(?:{CANCEL_WARNING}|[ \t]*\n)*Note: Dynamic gmin stepping completed$",
                            re.M)


def reports_error(log, cancel_stepping=False):
    """Whether an ngspice log reports an error, a singular matrix or a time step failure."""
    if cancel_stepping:
        log = CANCEL_STEPPED.sub("", log)
    return bool(re.search(r"^Error|singular matrix|Timestep too small", log, re.M | re.I))


def generated(name, run, deck, lines):
    """An include file of a run, with a first line that says what wrote it."""
    head = f"* {name}: generated by tildar.noisebench for {run} ({deck}); not edited by hand"
    return "\n".join([head, *lines]) + "\n"


def prepare(state, name, deck, values, circuit=None, includes=None):
    """The folder of one run: its params.inc, other includes and links.

    deck names an entry of DECKS, circuit is the file linked as
    circuit.spice, and includes maps a file name to its lines.
    """
    folder = Path(state["dir"]) / "noise" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = DECKS[deck]
    source = f"benches/{path.name}"
    (folder / "params.inc").write_text(
        model.params_text(values, f"run {name} of {source}", by="tildar.noisebench"))
    for file, lines in (includes or {}).items():
        (folder / file).write_text(generated(file, name, source, lines))
    links = {path.name: path, "corner.spice": state["header"], "cells.spice": state["netlist"]}
    if circuit is not None:
        links["circuit.spice"] = circuit
    model.link_files(folder, links, name)
    return folder, path.name


def simulate(state, name, deck, values, circuit=None, includes=None, stop=None,
             cancel_stepping=False):
    """Run one deck in its own folder; return its log and the folder."""
    folder, file = prepare(state, name, deck, values, circuit, includes)
    result = subprocess.run(["ngspice", "-b", file], cwd=folder, capture_output=True, text=True)
    state["runs"] += 1
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {folder}/run.log")
    if reports_error(log, cancel_stepping):
        raise BenchError(f"{name}: ngspice reported an error; see {folder}/run.log")
    if stop is not None:
        # ten digits, so an early end of a fraction of a picosecond shows
        reached = re.search(r"^tend\s*=\s*([0-9.eE+-]+)", log, re.M)
        if not reached or len(reached.group(1).split("e")[0].replace(".", "")) < 10 \
                or float(reached.group(1)) < stop * (1 - 1e-9):
            raise BenchError(f"{name}: the run stopped before {stop:.9e} s")
        note(f"{name}: reached {float(reached.group(1)):.9e} s")
    if not re.search(r"^done = 1", log, re.M):
        raise BenchError(f"{name}: the deck did not finish; see {folder}/run.log")
    return log, folder


def figure(log, name, source):
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log, re.M)
    if not found or not math.isfinite(float(found[-1])):
        raise BenchError(f"{source}: no {name} in the log")
    return float(found[-1])


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, {name: array}, node names bare."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} values for {points} points of {count}")
    table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    data = {}
    for k, name in enumerate(names):
        found = re.fullmatch(r"v\((.+)\)", name)
        data[found.group(1) if found else name] = table[:, k]
    return data


def spectrum(folder, name):
    try:
        table = np.loadtxt(folder / name, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: cannot read the noise sweep ({error})") from None
    if table.shape[0] < 30 or table.shape[1] < 2:
        raise BenchError(f"{name}: {table.shape[0]} points in the noise sweep")
    return table[:, 0], table[:, 1] ** 2


# =============================================================================
# Ring decks
# =============================================================================

def significant(value, digits):
    """value rounded to digits significant digits."""
    return float(f"{value:.{digits - 1}e}")


def picoseconds(seconds):
    """seconds rounded up to a whole picosecond."""
    return float(f"{math.ceil(seconds / 1e-12)}e-12")


def ring_values(state, vctrl):
    """The parameters of noise_ring_circuit.sp, vctrl to 1 uV."""
    values = {"vctrl": round(vctrl, 6)}
    values.update({f"band{bit}": (state["band"] >> bit) & 1 for bit in range(4)})
    return values


RING_DRIVEN = {"0", "vss", "vdd", "vdd_vco", "vctrl", "band0", "band1", "band2", "band3",
               "vco_en"}


def timing_run(state, name, vctrl, states=False):
    """Ring frequency at vctrl from TIMED periods after the head settles.

    With states, every node is written on a 1 ps grid for the frozen states.
    """
    guess = 1 / TARGET
    stop = picoseconds(SETTLE + (TIMED + 1.5) * 1.3 * guess)
    values = ring_values(state, vctrl)
    values.update(step=FREEZE_STEP, max_step=MAX_STEP, stop=stop, level=state["vdd"] / 2,
                  settle=SETTLE, timed=TIMED, write_states=int(states))
    log, folder = simulate(state, name, "timing", values, RING_CIRCUIT, stop=stop)
    frequency = figure(log, "fring", name)
    return frequency, (read_raw(folder / "states.raw") if states else None)


# =============================================================================
# Frozen states
# =============================================================================

def rising(time, wave, level):
    return measure.crossings(time, wave, level, "rise")


def state_at(data, instant):
    time = data["time"]
    return {name: float(np.interp(instant, time, wave)) for name, wave in data.items()
            if name != "time" and "#" not in name and not name.startswith("i(")}


def hold_lines(values, driven, free=(), sensed=()):
    """A source on every node not driven or free; sensed ones get a probe."""
    lines, names = [], {}
    for k, (node, volts) in enumerate(sorted(values.items())):
        if node in driven or node in free:
            continue
        source = f"vh{k}"
        names[node] = source
        lines.append(f"{source} {node} 0 dc {volts:.6f} ac 0")
    for node in sensed:
        if node not in names:
            raise BenchError(f"no held node {node} to sense")
        lines.append(f"hs_{clean(node)} s_{clean(node)} 0 {names[node]} 1")
    return lines, names


def clean(node):
    return re.sub(r"\W", "_", node)


def noise_commands(sensed, names, extra=()):
    """One noise sweep per sensed node, each written to its own file."""
    lines = []
    for k, node in enumerate(sensed):
        lines += [f"noise v(s_{clean(node)}) {names[node]} {NOISE_SWEEP}",
                  f"wrdata noise_{clean(node)}.txt noise{2 * k + 1}.onoise_spectrum"]
    return lines + list(extra)


def frozen_ring(state, data, index, instant):
    values = state_at(data, instant)
    params = ring_values(state, state["vctrl"])
    nodes = [f"xdut.{name}" for name in SENSED]

    # ring nodes: every node held, so each probe reads its own devices
    name = f"held_{index:02d}"
    hold, names = hold_lines(values, RING_DRIVEN, sensed=nodes)
    ac = []
    for node in ("xdut.p2", "xdut.p4"):
        ac += [f"alter {names[node]} ac = 1", "ac lin 1 1e9 1e9",
               f"let c = abs(imag(i({names[node]})))/(2*pi*1e9)",
               f"echo \"c_{node[5:]} = $&c\"", f"alter {names[node]} ac = 0"]
    log, folder = simulate(state, name, "frozen", params, RING_CIRCUIT,
                           {"holds.inc": hold, "noise.inc": noise_commands(nodes, names, ac)})
    result = {}
    for node in nodes:
        result[node[5:]] = spectrum(folder, f"noise_{clean(node)}.txt")
    capacitance = {node: figure(log, f"c_{node}", name) for node in ("p2", "p4")}

    # head: its own nodes solve from the ring run's values, vhead shorted for AC
    name = f"head_{index:02d}"
    free = {f"xdut.{node}" for node in HEAD_NODES}
    hold, names = hold_lines(values, RING_DRIVEN, free=free)
    hold += [f".nodeset v({node})={values[node]:.6f}" for node in sorted(free) if node in values]
    log, folder = simulate(state, name, "frozen_head", params, RING_CIRCUIT, {"holds.inc": hold})
    result["vhead"] = spectrum(folder, "noise_vhead.txt")
    capacitance["vhead"] = figure(log, "c_vhead", name)
    return result, capacitance


# =============================================================================
# Charge kicks
# =============================================================================

def kick_plan(state, reference, charges):
    """Kick times, nodes and charges; phases spread over the cycle."""
    period = state["period"]
    start = reference[reference > SETTLE][0] + LEAD_PERIODS * period
    plan, time = [], start
    for node, count, spacing, guard in KICKS:
        charge = charges[node]
        for k in range(count):
            # n nodes take the half-step phases, so the pooled curve is twice as fine
            offset = 0.5 / count if node.startswith("n") else 0.0
            phase = (k + 0.5) / count + offset
            plan.append({"node": node, "time": time + phase * period, "charge": charge,
                         "guard": guard * period, "aim": phase % 1.0})
            time += spacing * period
        if node == LINEAR_NODE:
            for k in LINEAR_REPEATS:
                phase = (k + 0.5) / count
                plan.append({"node": node, "time": time + phase * period, "charge": 2 * charge,
                             "guard": guard * period, "aim": phase, "repeat": k})
                time += spacing * period
    return plan, picoseconds(time + 2 * period)


def kick_sources(plan):
    """One pwl current source a kicked node, with a trapezoid a kick."""
    sources = {}
    for kick in plan:
        current = kick["charge"] / (2 * KICK_EDGE)
        t = kick["time"]
        knots = sources.setdefault(kick["node"], [(0.0, 0.0)])
        knots += [(t - 1.5 * KICK_EDGE, 0.0), (t - 0.5 * KICK_EDGE, current),
                  (t + 0.5 * KICK_EDGE, current), (t + 1.5 * KICK_EDGE, 0.0)]
    lines = []
    for node, knots in sources.items():
        text = " ".join(f"{t:.9e} {i:.6e}" for t, i in knots)
        lines.append(f"ikick_{node} 0 xdut.{node} pwl({text})")
    return lines


def kick_run(state, plan, stop):
    values = ring_values(state, state["vctrl"])
    values.update(step=FREEZE_STEP, max_step=MAX_STEP, stop=stop)
    log, folder = simulate(state, "kicks", "kicks", values, RING_CIRCUIT,
                           {"kicks.inc": kick_sources(plan)}, stop=stop)
    state["points"] = int(figure(log, "time_points", "kicks"))
    return read_kicks(folder / "kicks.txt", stop)


def read_kicks(path, stop):
    """Time and ring node waves of the kick run, which must reach stop."""
    try:
        with open(path) as file:
            names = file.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"kicks: cannot read {path} ({error})") from None
    if names != ["time"] + [f"v(xdut.{name})" for name in RING_NODES] \
            or table.shape[1] != len(names):
        raise BenchError(f"kicks: {path} holds {' '.join(names)}")
    if table[-1, 0] < stop * (1 - 1e-9):
        raise BenchError("kicks: the written data end early")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(RING_NODES)}


def sensitivities(plan, time, traces, levels):
    """Phase per charge of every kick, and its phase against p3's rise."""
    series = []
    for name in RING_NODES:
        edges = rising(time, traces[name], levels[name])
        series.append(edges[edges > SETTLE])
    kicks = np.array([kick["time"] for kick in plan])
    guards = np.array([kick["guard"] for kick in plan])
    period, shifts, residual = budget.kick_shifts(series, kicks, guards, lead=2 * KICK_EDGE)
    h = budget.sensitivity(shifts, [kick["charge"] for kick in plan], period)
    p3 = series[RING_NODES.index("p3")]
    for kick, value, shift in zip(plan, h, shifts):
        kick["phase"] = ((kick["time"] - p3[p3 < kick["time"]][-1]) / period) % 1.0
        kick["h"] = float(value)
        kick["shift"] = float(shift)
    return period, residual


# =============================================================================
# Pump, filter and reference path
# =============================================================================

def pump_values(state, vctrl):
    """The parameters of noise_pump.sp: vctrl to 1 uV and the trim code."""
    values = {"vctrl": round(vctrl, 6)}
    values.update({f"trim{bit}": (state["trim"] >> bit) & 1 for bit in reversed(range(6))})
    return values


PATH_DRIVEN = {"0", "vdd", "vdd_pump", "high", "ref_src", "r2_src", "fb_src", "vhold"}


def path_timing(f_in):
    """Source timing of the reference path run, and the rise each block is read after."""
    period = 1 / f_in
    fb_period = period / 2
    return {
        "period":        period,
        "fb_period":     fb_period,
        "ref2_start":    PATH_START + REF2_DELAY,
        "fb_start":      PATH_START + FB_DELAY,
        "doubler_after": PATH_START + period,
        "up_after":      PATH_START + REF2_DELAY + fb_period,
        "dn_after":      PATH_START + FB_DELAY + fb_period,
        "stop":          PATH_CYCLES * period,
    }


def path_values(state):
    """The parameters of noise_path_circuit.sp."""
    timing = path_timing(F_IN)
    period, fb_period = timing["period"], timing["fb_period"]
    return {
        "ref_start":  PATH_START,
        "edge":       EDGE,
        "ref_width":  significant(0.49 * period - EDGE, 7),
        "ref_period": significant(period, 7),
        "ref2_start": significant(timing["ref2_start"], 5),
        "fb_start":   significant(timing["fb_start"], 5),
        "fb_width":   significant(fb_period / 2 - FB_EDGE, 7),
        "fb_period":  significant(fb_period, 7),
        "hold":       round((state["vdd"] - 0.05) / 2, 4),
    }


def path_run(state):
    stop = path_timing(F_IN)["stop"]
    values = path_values(state)
    values.update(step=FREEZE_STEP, max_step=MAX_STEP, stop=significant(stop, 5))
    _, folder = simulate(state, "path", "path", values, PATH_CIRCUIT, stop=stop)
    return read_raw(folder / "path.raw")


def path_nodes(data, instance, cause, effect, level, after):
    """Nodes of an instance that cross mid-supply between a cause and its effect.

    The window runs from the last rise of the cause before the first rise of
    the effect after `after`. Returns [(node, crossing time, slope)] for every
    node that crosses inside it, the effect included.
    """
    time = data["time"]
    end = measure.crossings(time, data[effect], level, "rise")
    end = end[end > after][0]
    start = measure.crossings(time, data[cause], level, "rise")
    start = start[start < end][-1]
    found = []
    for name, wave in data.items():
        if not (name.startswith(instance + ".") or name == effect):
            continue
        for kind in ("rise", "fall"):
            edges = measure.crossings(time, wave, level, kind)
            edges = edges[(edges > start) & (edges <= end + 1e-15)]
            for edge in edges:
                slope = abs(float(np.interp(edge + 0.25e-12, time, wave)
                                  - np.interp(edge - 0.25e-12, time, wave))) / 0.5e-12
                found.append((name, float(edge), slope))
    if not found:
        raise BenchError(f"no node of {instance} switches between {cause} and {effect}")
    return found


def frozen_edges(state, label, circuit, params, driven, data, nodes):
    """Noise at each switching node, frozen at its own crossing.

    circuit is the file linked as circuit.spice and params its parameters.
    """
    total_white, total_flicker = 0.0, 0.0
    vdd = state["vdd"]
    for k, (node, instant, slope) in enumerate(nodes):
        values = state_at(data, instant)
        hold, names = hold_lines(values, driven, sensed=[node])
        name = f"{label}_{k:02d}"
        probe = ["op", f"let x = i({names[node]})", "echo \"i_edge = $&x\""]
        includes = {"holds.inc": hold, "noise.inc": noise_commands([node], names, probe)}
        log, folder = simulate(state, name, "frozen", params, circuit, includes)
        f, density = spectrum(folder, f"noise_{clean(node)}.txt")
        white, flicker = budget.split_density(f, density)
        current = abs(figure(log, "i_edge", name))
        if not current > 0:
            raise BenchError(f"{name}: no current moves {node} at its crossing")
        sigma2, flicker_t = budget.edge_jitter(white, flicker, current, slope, vdd)
        total_white += sigma2
        total_flicker += flicker_t
        note(f"{name}: {node} at {instant * 1e9:.4f} ns, {slope * 1e-9:.2f} V/ns, "
             f"{current * 1e6:.1f} uA, {math.sqrt(sigma2) * 1e15:.2f} fs")
    return total_white, total_flicker


# =============================================================================
# Calibration on the fitted model
# =============================================================================

def calibrate(state, params):
    """Band and trim by the logic's rules, from the fitted ring at the presets."""
    logic = read_package(PACKAGE)
    presets = params["presets"]

    def count(band, volts, cycles):
        return window_count(model.ring_frequency(params, band, volts), cycles, 1 / F_IN)

    band = search_band(lambda trial: count(trial, presets["middle"], logic["SEARCH_COUNT"]),
                       logic)

    difference = (count(band, presets["high"], logic["GAIN_COUNT"])
                  - count(band, presets["low"], logic["GAIN_COUNT"]))
    trim = trim_rule(logic["TRIM_CONSTANT"], difference, logic["TRIM_MIN"], logic["TRIM_MAX"])

    # lock vctrl of the fitted ring, by bisection over the fitted range
    low, high = params["ring"]["v_low"], params["ring"]["v_high"]
    if not model.ring_frequency(params, band, low) < TARGET < model.ring_frequency(params, band, high):
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.2f} GHz in the fitted ring")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if model.ring_frequency(params, band, middle) < TARGET:
            low = middle
        else:
            high = middle
    return band, trim, difference, 0.5 * (low + high)


# =============================================================================
# Main
# =============================================================================

def environment():
    state = loop_environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        sys.exit("noisebench: SIGNOFF_TEMP not set; run it through signoff")
    state.update(temp=float(os.environ["SIGNOFF_TEMP"]), runs=0)
    return state


def operating_point(state, params):
    band, trim, difference, vctrl = calibrate(state, params)
    state.update(band=band, trim=trim, difference=difference)
    note(f"calibration: band {band}, trim {trim}, gain count difference {difference}, "
         f"model vctrl {vctrl:.4f} V")

    # vctrl for the target on the ring itself, by secant steps from the model's;
    # every later run also writes the ring's states
    frequency, data = timing_run(state, "ring_0", vctrl)
    points = [(vctrl, frequency)]
    slope = model.kvco(params, band, vctrl)
    for k in range(1, 4):
        volts, frequency = points[-1]
        if data is not None and abs(frequency / TARGET - 1) < 1e-3:
            break
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2:]
            slope = (f1 - f0) / (v1 - v0)
        volts = volts + (TARGET - frequency) / slope
        frequency, data = timing_run(state, f"ring_{k}", volts, states=True)
        points.append((volts, frequency))
    volts, frequency = points[-1]
    if abs(frequency / TARGET - 1) > 2e-3:
        raise BenchError(f"the ring gives {frequency / 1e9:.4f} GHz at {volts:.4f} V")
    (v0, f0), (v1, f1) = sorted(points[-2:])
    if abs(v1 - v0) > 2e-3:
        slope = (f1 - f0) / (v1 - v0)
    state.update(vctrl=volts, frequency=frequency, period=1 / frequency, kvco_ring=slope)
    return data


def ring_states(state, data):
    """Phase offsets of the ring nodes and their noise at frozen instants."""
    time = data["time"]
    levels = {name: 0.5 * (data[f"xdut.{name}"].max() + data[f"xdut.{name}"].min())
              for name in RING_NODES}
    period = state["period"]

    # phase of each node's rise against p3's
    p3 = rising(time, data["xdut.p3"], levels["p3"])
    p3 = p3[p3 > SETTLE]
    reference = p3[-2]
    offsets = {}
    for name in levels:
        edges = rising(time, data[f"xdut.{name}"], levels[name])
        offsets[name] = ((edges[edges > SETTLE][0] - reference) / period) % 1.0

    # frozen states over one cycle before p3's last full rise
    instants = reference - period + (np.arange(INSTANTS) + 0.5) / INSTANTS * period
    if instants[0] <= SETTLE:
        raise BenchError("the state run is too short for one cycle after settling")
    noise = {name: [] for name in list(SENSED) + ["vhead"]}
    capacitance = []
    for index, instant in enumerate(instants):
        result, caps = frozen_ring(state, data, index, instant)
        capacitance.append(caps)
        for name, (f, density) in result.items():
            noise[name].append(budget.split_density(f, density))
    swing = {name: float(data[f"xdut.{name}"][time > SETTLE].max()
                         - data[f"xdut.{name}"][time > SETTLE].min()) for name in ("p2", "p4")}
    charge = {name: KICK_SHARE * np.mean([c[name] for c in capacitance]) * swing[name]
              for name in ("p2", "p4")}
    charge["vhead"] = KICK_HEAD_V * np.mean([c["vhead"] for c in capacitance])
    return {"levels": levels, "offsets": offsets, "noise": noise,
            "phase": ((instants - reference) / period) % 1.0,
            "qmax": {name: charge[name] / KICK_SHARE for name in ("p2", "p4")},
            "charge": {"p2": charge["p2"], "n2": charge["p2"], "p4": charge["p4"],
                       "n4": charge["p4"], "vhead": charge["vhead"]},
            "vhead": float(np.mean(data["xdut.vhead"][time > SETTLE]))}


def ring_sources(states, plan):
    """Ring terms of the budget from each node's sensitivity and noise."""
    offsets, noise, phase = states["offsets"], states["noise"], states["phase"]

    # pooled curves in each kicked node's own phase
    curves = {}
    for base, pair in (("p2", "n2"), ("p4", "n4")):
        chosen = [k for k in plan if k["node"] in (base, pair) and k.get("repeat") is None]
        curves[base] = (np.array([(k["phase"] - offsets[k["node"]]) % 1.0 for k in chosen]),
                        np.array([k["h"] for k in chosen]))
    head_kicks = [k for k in plan if k["node"] == "vhead"]
    curves["vhead"] = (np.array([k["phase"] for k in head_kicks]),
                       np.array([k["h"] for k in head_kicks]))

    sources = []
    for name, kicked in SENSED.items():
        base = "p2" if kicked in ("p2", "n2") else "p4"
        h = budget.periodic(*curves[base], (phase - offsets[name]) % 1.0)
        white = np.array([value[0] for value in noise[name]])
        flicker = np.array([value[1] for value in noise[name]])
        a_white, a_flicker = budget.ring_coefficients(h, white, flicker)
        sources.append({"name": f"ring_{name}", "kind": "ring",
                        "white": WEIGHT[name] * a_white, "flicker": WEIGHT[name] * a_flicker})
    h = budget.periodic(*curves["vhead"], phase)
    white = np.array([value[0] for value in noise["vhead"]])
    flicker = np.array([value[1] for value in noise["vhead"]])
    a_white, a_flicker = budget.ring_coefficients(h, white, flicker)
    sources.append({"name": "ring_vhead", "kind": "ring", "white": a_white, "flicker": a_flicker})

    # Gamma of the stage nodes, and vhead's sensitivity per fC
    figures = {}
    for name in ("p2", "p4"):
        dc, rms = budget.isf_figures(*curves[name])
        figures[f"qmax_{name}_fc"] = states["qmax"][name] * 1e15
        figures[f"isf_{name}_dc"] = dc * states["qmax"][name]
        figures[f"isf_{name}_rms"] = rms * states["qmax"][name]
    dc, rms = budget.isf_figures(*curves["vhead"])
    figures["vhead_rad_per_fc_dc"] = dc * 1e-15
    figures["vhead_rad_per_fc_rms"] = rms * 1e-15
    figures["vhead_v"] = states["vhead"]
    return sources, figures, curves


def linearity(plan, curves, offsets):
    """Largest change of sensitivity at twice the charge, in % of the curve's peak.

    Each double kick is compared with the pooled p2 and n2 curve at its own
    phase, which samples the cycle twice as finely as p2's kicks alone.
    """
    phases, values = curves[LINEAR_NODE]
    peak = np.max(np.abs(values))
    errors = [abs(k["h"] - budget.periodic(phases, values, k["phase"] - offsets[k["node"]]))
              / peak * 100 for k in plan if k.get("repeat") is not None]
    return max(errors)


def main():
    loopbench.yield_to_loop()
    state = environment()
    folder = Path(state["dir"])
    try:
        # loop parameters of the fitted model at this corner
        fit_state = {key: state[key] for key in ("header", "netlist", "root", "vdd",
                                                  "res_scale", "cap_scale")}
        fit_state["dir"] = str(folder / "model")
        params = model.fit(fit_state, parallel=2, targets=(TARGET,))
        data = operating_point(state, params)

        # frozen noise, then kicks sized from the node capacitances
        states = ring_states(state, data)
        reference = rising(data["time"], data["xdut.p3"], states["levels"]["p3"])
        plan, stop = kick_plan(state, reference, states["charge"])
        kick_time, kick_waves = kick_run(state, plan, stop)
        period, residual = sensitivities(plan, kick_time, kick_waves, states["levels"])
        ring, figures, curves = ring_sources(states, plan)

        # first divider, from the ring's own states
        divider_nodes = path_nodes(data, "xdiv", "outp", "q0", state["vdd"] / 2, SETTLE)
        divider = frozen_edges(state, "divider", RING_CIRCUIT, ring_values(state, state["vctrl"]),
                               RING_DRIVEN, data, divider_nodes)

        # doubler and PFD
        path = path_run(state)
        values = path_values(state)
        timing = path_timing(F_IN)
        half = state["vdd"] / 2
        doubler = frozen_edges(state, "doubler", PATH_CIRCUIT, values, PATH_DRIVEN, path,
                               path_nodes(path, "xdbl", "ref_in", "ref2d", half,
                                          timing["doubler_after"]))
        pfd_up = frozen_edges(state, "pfd_up", PATH_CIRCUIT, values, PATH_DRIVEN, path,
                              path_nodes(path, "xpfd", "ref2", "up", half, timing["up_after"]))
        pfd_dn = frozen_edges(state, "pfd_dn", PATH_CIRCUIT, values, PATH_DRIVEN, path,
                              path_nodes(path, "xpfd", "fb", "dn", half, timing["dn_after"]))

        # pump and filter at the lock vctrl
        log, pump_folder = simulate(state, "pump", "pump", pump_values(state, state["vctrl"]),
                                    cancel_stepping=True)
        pump = {name: budget.split_density(*spectrum(pump_folder, f"noise_{name}.txt"))
                for name in ("on", "idle", "off", "filter")}
        f_filter, s_filter = spectrum(pump_folder, "noise_filter.txt")

        # open loop of the model at the ring's lock vctrl, as the model bench reads it
        margins = {}
        for track, name in ((True, "open_loop"), (False, "open_loop_tracking_off")):
            margins[track] = model.open_loop(params, state["band"], state["trim"], state["vctrl"],
                                             F_IN, folder / name, track=track)
    except (BenchError, budget.BudgetError, model.ModelError, ValueError, IndexError,
            KeyError, OSError) as error:
        sys.exit(f"noisebench: {error}")

    # ---------------------------------------------------------------- loop
    timing = params["timing"]
    on_time = 0.5 * (timing["pfd_up_width"] + timing["pfd_dn_width"]) * F_REF2
    loops = {}
    for track in (True, False):
        point = model.loop_point(params, state["band"], state["trim"], state["vctrl"], F_IN, track)
        loops[track] = {"carrier": TARGET, "fref2": F_REF2, "divide": DIVIDE,
                        "icp": point["icp"], "kvco": state["kvco_ring"],
                        "r": point["r"], "c1": point["c1"], "c2": point["c2"],
                        "delay": point["delay"] + point["tune_delay"],
                        "tune_tau": point["tune_tau"]}

    # pump noise flows to vctrl only while a switch is on: white scales by
    # the on-time share, the slow flicker by its square
    results = {}
    for track, busy in ((True, "on"), (False, "off")):
        white = pump[busy][0] * on_time + pump["idle"][0] * (1 - on_time)
        flicker = pump[busy][1] * on_time ** 2 + pump["idle"][1] * (1 - on_time) ** 2
        sources = ring + [
            {"name": "pump", "kind": "current", "white": white, "flicker": flicker},
            {"name": "filter", "kind": "filter", "white": float(np.mean(s_filter[(f_filter > 3e8) & (f_filter < 3e9)])),
             "flicker": pump["filter"][1]},
            {"name": "doubler", "kind": "timing", "white": 2 * doubler[0] / F_REF2, "flicker": doubler[1]},
            {"name": "pfd", "kind": "timing", "white": 2 * (pfd_up[0] + pfd_dn[0]) / F_REF2,
             "flicker": pfd_up[1] + pfd_dn[1]},
            {"name": "divider", "kind": "timing", "white": 2 * divider[0] / F_REF2, "flicker": divider[1]},
        ]
        name = "budget.txt" if track else "budget_tracking_off.txt"
        budget.write_table(folder / name, loops[track], sources,
                           comments=["estimate from charge kicks and .noise, not a measured jitter",
                                     f"tracking {'on' if track else 'off'}"])
        loop, sources = budget.read_table(folder / name)
        results[track] = budget.jitter(loop, sources)
    np.savetxt(folder / "isf.txt",
               np.array([[i, k["phase"], k["h"], k["charge"]] for i, k in enumerate(plan)]),
               header="kick phase_of_p3 rad_per_coulomb charge")

    sigma, shares = results[True]
    fc = loopcalc.crossover(loops[True]["icp"], loops[True]["kvco"], loops[True]["r"],
                            loops[True]["c1"], loops[True]["c2"], n=DIVIDE,
                            tune_tau=loops[True]["tune_tau"])
    fc_off = loopcalc.crossover(loops[False]["icp"], loops[False]["kvco"], loops[False]["r"],
                                loops[False]["c1"], loops[False]["c2"], n=DIVIDE,
                                tune_tau=loops[False]["tune_tau"])
    print(f"f_in_mhz = {F_IN / 1e6:.4f}")
    print(f"band = {state['band']}")
    print(f"trim = {state['trim']}")
    print(f"count_difference = {state['difference']}")
    print(f"vctrl_v = {state['vctrl']:.5f}")
    print(f"ring_ghz = {state['frequency'] / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {state['kvco_ring'] / 1e9:.4f}")
    print(f"icp_ua = {loops[True]['icp'] * 1e6:.3f}")
    print(f"icp_tracking_off_ua = {loops[False]['icp'] * 1e6:.3f}")
    print(f"r_kohm = {loops[True]['r'] / 1e3:.4f}")
    print(f"c1_pf = {loops[True]['c1'] * 1e12:.4f}")
    print(f"c2_ff = {loops[True]['c2'] * 1e15:.3f}")
    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
    print(f"bandwidth_tracking_off_mhz = {fc_off / 1e6:.3f}")
    print(f"open_loop_crossover_mhz = {margins[True]['crossing'] / 1e6:.3f}")
    print(f"open_loop_crossover_tracking_off_mhz = {margins[False]['crossing'] / 1e6:.3f}")
    print(f"phase_margin_deg = {margins[True]['margin']:.3f}")
    print(f"phase_margin_tracking_off_deg = {margins[False]['margin']:.3f}")
    print(f"pump_on_share = {on_time:.4f}")
    print(f"kicks = {len(plan)}")
    print(f"kick_period_ps = {period * 1e12:.4f}")
    print(f"kick_residual_fs = {residual * 1e15:.3f}")
    print(f"kick_linearity_pct = {linearity(plan, curves, states['offsets']):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for source in ring:
        print(f"{source['name']}_white = {source['white']:.4e}")
        print(f"{source['name']}_flicker = {source['flicker']:.4e}")
    print(f"pump_white_a2hz = {pump['on'][0]:.4e}")
    print(f"pump_flicker_a2 = {pump['on'][1]:.4e}")
    print(f"filter_white_a2hz = {float(np.mean(s_filter[(f_filter > 3e8) & (f_filter < 3e9)])):.4e}")
    print(f"filter_thermal_ratio = {float(np.mean(s_filter[(f_filter > 3e8) & (f_filter < 3e9)])) / (4 * budget.BOLTZMANN * (state['temp'] + 273.15) / loops[True]['r']):.3f}")
    for label, value in (("doubler", doubler), ("pfd_up", pfd_up), ("pfd_dn", pfd_dn),
                         ("divider", divider)):
        print(f"edge_{label}_fs = {math.sqrt(value[0]) * 1e15:.3f}")
    print(f"jitter_ps = {sigma * 1e12:.4f}")
    for group, value in shares.items():
        print(f"share_{group}_pct = {value:.2f}")
    print(f"dominant = {budget.dominant(shares)}")
    print(f"jitter_tracking_off_ps = {results[False][0] * 1e12:.4f}")
    print(f"time_points = {state['points']}")
    print(f"runs = {state['runs']}")
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
