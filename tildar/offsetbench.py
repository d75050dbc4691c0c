# =============================================================================
# offsetbench.py: static phase error under threshold mismatch
# =============================================================================

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from tildar import loopbench, measure, model, waves
from tildar.loopbench import (EDGE, MULTIPLY, PACKAGE, SUPPLY_DRIVE, T_IN, BenchError,
                              environment, read_package, reference_edges, search_band,
                              trim_rule, window_count)

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
BENCHES     = Path(__file__).resolve().parent.parent / "benches"
CHECK_DECK  = BENCHES / "offset_check.sp"
PRESET_DECK = BENCHES / "offset_preset.sp"
RING_DECK   = BENCHES / "offset_ring.sp"
BATCH_DECK  = BENCHES / "offset_batch.sp"
PUMP_DECK   = BENCHES / "offset_pump.sp"

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
SEEDS          = tuple(range(1, 31))
# TILDAR_OFFSET_SEEDS (such as 101-130 or 3,7,12) sets other seeds for a run
# by hand; sign-off runs seeds 1 to 30
SEEDS_VARIABLE = "TILDAR_OFFSET_SEEDS"
SIGMA_VT       = 15e-3
MISMATCH_CELLS = ("tildar_doubler", "tildar_pfd", "tildar_cp", "tildar_lpf", "tildar_bias")
NEEDED_CELLS   = MISMATCH_CELLS + ("tildar_div4",)
INSTANCES      = {"tildar_doubler": "xdoubler", "tildar_pfd": "xpfd", "tildar_cp": "xcp",
                  "tildar_lpf": "xlpf", "tildar_bias": "xbias"}

# -----------------------------------------------------------------------------
# Threshold check
# -----------------------------------------------------------------------------
CHECK_SHIFT     = 30e-3
CHECK_VGS       = 0.3
CHECK_FLOOR     = 0.1
CHECK_TOLERANCE = 0.02

# -----------------------------------------------------------------------------
# Ring gain and the oscillator stand-in
# -----------------------------------------------------------------------------
RING_GUESS_BASE = 130e-12
RING_GUESS_BAND = 40e-12
RING_SHARPNESS  = 10.0
RING_PHASE0     = 0.75
DIVIDE          = 4

# Stop of a ring run from the nearest ring already run: 8% a band and 140%
# a volt of vctrl apart, within 20%
BAND_STEP       = 1.08
RELATIVE_GAIN   = 1.4
RING_MARGIN     = 1.2

# -----------------------------------------------------------------------------
# Both ends of the range, named as their figures are suffixed
# -----------------------------------------------------------------------------
REFERENCES = (("", 625e6), ("_low", 312.5e6))

# -----------------------------------------------------------------------------
# Runs, counted in input cycles (pairs of ref2 rises)
# -----------------------------------------------------------------------------
OPEN_LAGS        = (-30.0, 30.0)
# The open run measures its first cycle at once, since the first and second
# cycles after the operating point took the same charge within 0.05 fC at
# ff, and settles one cycle after the lag step
OPEN_SETTLE      = 0
OPEN_MEASURE     = 1
OPEN_STEP_SETTLE = 1
OPEN_CYCLES      = OPEN_SETTLE + 2 * OPEN_MEASURE + OPEN_STEP_SETTLE
CLOSED_SETTLE    = 1
CLOSED_MEASURE   = 1
SAMPLE_BEFORE    = 240e-12
LAG_RAMP         = 192e-12
START_TOLERANCE  = 5e-12
CLOSED_PASSES    = 3
NEAR_LOCK        = 0.4
SHUNT_OHMS       = 1e12
ALIGN_RUN        = 2.5e-9
ALIGN_TRIES      = 4
ALIGN_TOLERANCE  = 1e-12
PARALLEL         = 2

REF2  = "v(ref2)"
FB    = "v(fb)"
VCTRL = "v(vctrl)"
C1    = "v(xlpf.node_c1)"
DUMMY = "v(xcp.dummy)"
SAVED = (REF2, FB, VCTRL, C1, DUMMY)

# -----------------------------------------------------------------------------
# Pump currents at the lock voltage
# -----------------------------------------------------------------------------
# Each seed's pump is solved with vctrl held at the lock voltage, first with
# only up steered to vctrl and then with only dn (offset_pump.sp)
PUMP_CELLS  = ("tildar_cp", "tildar_bias")
PUMP_STATES = ("up", "dn")


def note(text):
    print(text, file=sys.stderr, flush=True)


# =============================================================================
# Simulator
# =============================================================================

def spice(folder, deck, files=None, links=None, stop=None):
    """Run deck in folder beside its files; return its log and the CPU of its process.

    files (name: text) are written into the folder, and links (name: path)
    point at what the deck includes. The deck is linked in under its own name.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    try:
        model.link_files(folder, {Path(deck).name: deck, **(links or {})}, folder.name)
    except model.ModelError as error:
        raise BenchError(str(error)) from None

    # ngspice writes its notes unbuffered to stderr, and in one file they
    # split echoed lines (seed 13's "dn" at tt after gmin stepping), so the
    # figures are read from stdout alone
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder,
                                   stdout=log, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{folder.name}: ngspice exited {code}; see {folder}/ngspice.log"
                         " and ngspice.err")
    if stop is not None:
        reached = re.search(r"^reached = ([0-9.eE+-]+)", text, re.M)
        if not reached or float(reached.group(1)) < stop * (1 - 1e-6):
            raise BenchError(f"{folder.name}: the run stopped before {stop:.4e} s;"
                             f" see {folder}/ngspice.log")

    # an alter of a device that is not there only prints this, and the run
    # goes on with the previous draw
    missing = re.search(r"no such device or model name (\S+)",
                        (folder / "ngspice.err").read_text(errors="replace"))
    if missing:
        raise BenchError(f"{folder.name}: an alter names {missing.group(1)}, which the netlist"
                         f" does not hold; see {folder}/ngspice.err")
    return text, usage.ru_utime + usage.ru_stime


def generated(name, run, deck):
    """First line of a file that the bench writes for a run of deck."""
    return (f"* {name}: generated by tildar.offsetbench for {run} (benches/{Path(deck).name});"
            " not edited by hand\n")


def params(values, run, deck):
    return model.params_text(values, f"{run} (benches/{Path(deck).name})",
                             by="tildar.offsetbench")


def significant(value, digits=7):
    """value rounded to a number of significant digits."""
    return float(f"{value:.{digits - 1}e}")


def figure(log, name, source):
    try:
        return model.figure(log, name, source)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


# =============================================================================
# Threshold check of delvtrand
# =============================================================================

def check_files(name):
    return {"params.inc": params({"shift": CHECK_SHIFT}, name, CHECK_DECK)}


def gate_shift(vgs, nominal, shifted, at=CHECK_VGS):
    """Change of gate voltage at the nominal device's current at vgs = at."""
    vgs = np.asarray(vgs, dtype=float)
    nominal = np.abs(np.asarray(nominal, dtype=float))
    shifted = np.abs(np.asarray(shifted, dtype=float))
    if not (vgs.size == nominal.size == shifted.size) or vgs.size < 3:
        raise BenchError("the check sweep needs three or more points of equal length")
    # Below CHECK_FLOOR the cold corner's currents sit on the leakage floor,
    # which need not rise with the gate, so only the sweep above it is read.
    inside = vgs >= CHECK_FLOOR
    vgs, nominal, shifted = vgs[inside], nominal[inside], shifted[inside]
    if vgs.size < 3 or not vgs[0] <= at <= vgs[-1]:
        raise BenchError(f"the check sweep does not span {CHECK_FLOOR} V to {at} V")
    if np.any(nominal <= 0) or np.any(shifted <= 0):
        raise BenchError("the check sweep holds a zero current")
    if np.any(np.diff(np.log(nominal)) <= 0) or np.any(np.diff(np.log(shifted)) <= 0):
        raise BenchError("the check current does not rise with the gate voltage")
    level = np.log(np.interp(at, vgs, nominal))
    if not np.log(shifted[0]) < level < np.log(shifted[-1]):
        raise BenchError("the shifted device never reaches the nominal current")
    return float(np.interp(level, np.log(shifted), vgs) - at)


def check_delvtrand(state, folder):
    """Gate shift of each kind for +- CHECK_SHIFT; fail unless it is the shift."""
    _, cpu = spice(folder, CHECK_DECK, check_files(Path(folder).name),
                   {"corner.spice": state["header"]})
    data = waves.read_wrdata(Path(folder) / "check.txt")
    names = [f"i(vd{kind}{index})" for kind in "np" for index in range(3)]
    waves.require(data, names)
    vgs = data[next(iter(data))]
    shifts = {}
    for kind in "np":
        nominal = data[f"i(vd{kind}0)"]
        up = gate_shift(vgs, nominal, data[f"i(vd{kind}1)"])
        down = gate_shift(vgs, nominal, data[f"i(vd{kind}2)"])
        for value in (up, down):
            if abs(abs(value) - CHECK_SHIFT) > CHECK_TOLERANCE * CHECK_SHIFT:
                raise BenchError(f"delvtrand of {CHECK_SHIFT * 1e3:.0f} mV moves the {kind}mos"
                                 f" threshold by {value * 1e3:.2f} mV")
        if up * down >= 0:
            raise BenchError(f"delvtrand of both signs moves the {kind}mos threshold"
                             f" the same way ({up * 1e3:.2f} and {down * 1e3:.2f} mV)")
        shifts[kind] = up
    return shifts, cpu


# =============================================================================
# Netlist with mismatch and the ring model
# =============================================================================

def expand(path, seen=()):
    """Logical lines of a netlist, includes read in place, continuations joined."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    lines = []
    last = None
    for raw in text.splitlines():
        stripped = raw.strip()

        # ngspice drops comments before it joins continuations
        if stripped.startswith("+"):
            if last is None:
                raise BenchError(f"{path}: a continuation follows no element")
            lines[last] += " " + stripped[1:].strip()
            continue

        found = re.fullmatch(r"\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", stripped, re.I)
        if found:
            target = Path(found.group(1).strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            lines += expand(target, seen + (path,))
            last = None
        else:
            lines.append(raw)
            if stripped and not stripped.startswith("*"):
                last = len(lines) - 1
    return lines


def device_sigma(line, sigma=SIGMA_VT):
    """Threshold sigma of one device line, sigma / sqrt(nfin)."""
    words = line.split()
    fins = re.search(r"\bnfin\s*=\s*(\d+)(?=\s|$)", line, re.I)
    if not words or not fins or int(fins.group(1)) < 1:
        raise BenchError(f"no whole nfin on {words[0] if words else 'an empty line'}")
    return sigma / math.sqrt(int(fins.group(1)))


def devices(lines, cells=MISMATCH_CELLS, needed=NEEDED_CELLS):
    """Every device of cells as (cell, name, nfin, line index), in netlist order."""
    found = set()
    listed = []
    cell = None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise BenchError(f"cannot read {line.strip()!r} inside {cell}")
            cell = words[1]
            found.add(cell)
        elif head == ".ends":
            if cell is None:
                raise BenchError("an .ends closes no subcircuit")
            cell = None

        elif cell in cells and head[:1] in ("m", "n", "x"):
            if head[0] != "n":
                raise BenchError(f"{cell}: {words[0]} is not a BSIM-CMG device,"
                                 " so it cannot take its own offset")
            try:
                sigma = device_sigma(line)
            except BenchError as error:
                raise BenchError(f"{cell}: {error}") from None
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise BenchError(f"{cell}: {words[0]} already has a delvtrand")
            fins = round((SIGMA_VT / sigma) ** 2)
            listed.append((cell, words[0], fins, index))

    if cell is not None:
        raise BenchError(f"subcircuit {cell} is never closed")
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    return listed


def draw(listed, seed, sigma=SIGMA_VT):
    """Offsets in volts for the listed devices, from numpy's generator seeded with seed."""
    rng = np.random.default_rng(seed)
    return [float(rng.normal(0.0, sigma / math.sqrt(fins))) for _, _, fins, _ in listed]


def mismatch(lines, seed, sigma=SIGMA_VT, cells=MISMATCH_CELLS, needed=NEEDED_CELLS):
    """Lines with delvtrand on every device of cells, and the drawn table.

    A seed of None gives every device a delvtrand of zero, so that each
    can be altered later. Returns (lines, [(cell, device, nfin, volts)]).
    """
    listed = devices(lines, cells, needed)
    volts = [0.0] * len(listed) if seed is None else draw(listed, seed, sigma)
    kept = list(lines)
    for (cell, name, fins, index), value in zip(listed, volts):
        kept[index] = f"{kept[index]} delvtrand={value:.6e}"
    drawn = [] if seed is None else [(cell, name, fins, value) for (cell, name, fins, _), value
                                     in zip(listed, volts)]
    return kept, drawn


def alters(listed, volts):
    """ngspice alter lines that set delvtrand on every listed device."""
    rows = []
    for (cell, name, _, _), value in zip(listed, volts):
        rows.append(f"alter @n.{INSTANCES[cell]}.{name.lower()}[delvtrand] = {value:.6e}")
    return rows


def ring_model(point):
    """Ring and first divider as an integrator of phase, with the divider's output stage.

    close at 0 V holds the ring at the output frequency, at 1 V it follows
    vctrl. lag in volts delays fb by that many picoseconds.
    """
    quarter = (f"({point['f_out']:.6e}*(time - 1e-12*v(lag, vss)) + v(phase, vss))/{DIVIDE}"
               f" + {RING_PHASE0}")
    return "\n".join([
        ".subckt tildar_ring_model vctrl fb close lag vdd vss",
        f"cin vctrl vss {point['c_ring']:.4e}",
        f"vrun run vss pwl(0 0 {EDGE:.3e} 1)",
        f"bphase vss phase I = v(run, vss)*v(close, vss)*{point['kvco']:.6e}"
        f"*(v(vctrl, vss) - {point['v_lock']:.6f})",
        "cphase phase vss 1",
        "rphase phase vss 1e15",
        f"bcore out0 vss V = v(vdd, vss)*(0.5 + 0.5*tanh({RING_SHARPNESS}*sin(2*pi*({quarter}))))",
        f"Np10 q0b out0 vdd vdd pmos_slvt {model.DEVICE.format(n=3)}",
        f"Nn9 q0b out0 vss vss nmos_slvt {model.DEVICE.format(n=3)}",
        f"Np11 fb q0b vdd vdd pmos_slvt {model.DEVICE.format(n=5)}",
        f"Nn10 fb q0b vss vss nmos_slvt {model.DEVICE.format(n=5)}",
        "cw_q0b q0b vss {cwire}",
        ".ends tildar_ring_model",
    ]) + "\n"


def clock_input(lines, cell="tildar_div4"):
    """The divider's clock inverter, its fanout gates kept with drain and source on the bulk.

    The second divider serves the loop only as the load on fb, so it is
    replaced by the devices that the clock reaches through one inverter.
    """
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head and head[0] in "nc":
            body.append(words)
    if ports is None or len(ports) != 6:
        raise BenchError(f"{cell} is missing or has not the ports clk keep_en q0 q1 vdd vss")
    clock, vdd, vss = ports[0], ports[4], ports[5]

    first = [words for words in body if words[0][0] in "Nn" and words[2] == clock]
    inner = {words[1] for words in first}
    if not first or inner & {clock, vdd, vss}:
        raise BenchError(f"{cell}: no clock inverter on {clock}")
    fanout = [words for words in body if words[0][0] in "Nn" and words[2] in inner]
    wires = [words for words in body if words[0][0] in "Cc" and words[1] in inner]

    rows = [f".subckt {cell}_clock {clock} {vdd} {vss}"]
    rows += [" ".join(words) for words in first + wires]
    rows += [" ".join([words[0], words[4], words[2], words[4]] + words[4:]) for words in fanout]
    rows.append(f".ends {cell}_clock")
    return "\n".join(rows) + "\n"


def write_netlist(folder, lines, point):
    """Cells with a zero delvtrand on every mismatch device, the ring model and fb's load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kept, _ = mismatch(lines, None)
    text = ("* cells.spice: generated by tildar.offsetbench, every delvtrand zero until"
            " altered\n" + "\n".join(kept) + "\n\n" + ring_model(point) + "\n"
            + clock_input(kept))
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def write_table(path, listed, seeds, draws):
    with open(path, "w") as table:
        table.write("# cell device nfin " + " ".join(f"seed_{seed}" for seed in seeds) + "\n")
        for index, (cell, name, fins, _) in enumerate(listed):
            values = " ".join(f"{volts[index]:.6e}" for volts in draws)
            table.write(f"{cell} {name} {fins} {values}\n")


# =============================================================================
# Ring gain at the corner
# =============================================================================

def presets(state, folder):
    """Low, middle and high presets as the filter drives them in calibration."""
    links = {"corner.spice": state["header"], "cells.spice": state["netlist"]}
    log, cpu = spice(Path(folder) / "presets", PRESET_DECK, links=links)
    volts = {name: figure(log, f"drive_{name}_v", "presets") for name in ("low", "middle", "high")}
    if not volts["low"] < volts["middle"] < volts["high"]:
        raise BenchError(f"presets out of order: {volts}")
    return volts, cpu


def ring_stop(period):
    """Stop of a ring run that holds its timed periods, period guessed within RING_MARGIN."""
    settled = model.RING_ENABLE + model.RING_SETTLE
    return 10e-12 * math.ceil((settled + (model.RING_PERIODS + 1) * RING_MARGIN * period)
                              / 10e-12)


def period_estimate(rings, band, vctrl):
    """Period of a band at vctrl from the nearest ring already run, else None."""
    known = [(abs(other - band), abs(volts - vctrl), other, volts, frequency)
             for (other, volts), frequency in rings.items()]
    if not known:
        return None
    _, _, other, volts, frequency = min(known)
    return BAND_STEP ** (band - other) * math.exp(RELATIVE_GAIN * (volts - vctrl)) / frequency


def ring_frequency(state, folder, band, vctrl, estimate=None):
    """The ring's frequency at a band and vctrl, and the CPU of its run.

    The step follows the band as before; the stop comes from estimate
    when there is one, since the timed periods do not depend on it. A run
    too short for them is run again to the stop of the band's guess.
    """
    guess = RING_GUESS_BASE + band * RING_GUESS_BAND
    name = f"ring_b{band:02d}_{vctrl * 1e4:.0f}"
    cost = {}
    job = model.ring_job(state, [(band, vctrl, guess)], name)
    if estimate is not None and ring_stop(estimate) < job["stop"]:
        job["stop"] = job["params"]["ring_stop"] = ring_stop(estimate)
    try:
        model.simulate([job], folder, cost)
        try:
            ring, = model.read_ring(Path(folder) / name / "ring.txt", state["vdd"])
        except model.ModelError:
            if estimate is None:
                raise
            note(f"{name}: too few periods by {job['stop'] * 1e9:.3f} ns, run again")
            cost["cpu"] += ring_frequency(state, folder, band, vctrl)[1]
            ring, = model.read_ring(Path(folder) / name / "ring.txt", state["vdd"])
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    cpu = cost["cpu"]
    note(f"{name}: band {band} at {vctrl:.4f} V, {ring['frequency'] / 1e9:.4f} GHz")
    return ring["frequency"], cpu


def lock_point(points, target):
    """Kvco and the lock voltage from (vctrl, frequency) points.

    The secant of the pair that brackets target is used, or of the end pair
    nearer to it. Returns (kvco in Hz/V, lock voltage).
    """
    points = sorted(points)
    if len(points) < 2:
        raise BenchError("the ring gain needs two or more points")
    volts = np.array([v for v, _ in points])
    hertz = np.array([f for _, f in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise BenchError(f"the ring frequency does not rise with vctrl: {points}")
    pair = int(np.clip(np.searchsorted(hertz, target) - 1, 0, len(points) - 2))
    kvco = (hertz[pair + 1] - hertz[pair]) / (volts[pair + 1] - volts[pair])
    return float(kvco), float(volts[pair] + (target - hertz[pair]) / kvco)


def ring_input_files(name, band, vctrl):
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    values["vtune"] = round(vctrl, 5)
    return {"params.inc": params(values, name, RING_DECK)}


def ring_gain(state, folder, rings=None):
    """Band, trim, Kvco, lock voltage and tuning-input load of the ring at the corner.

    rings holds the presets and the ring frequencies already run at this
    corner, so that the second reference runs only the bands it adds.
    """
    logic = state["logic"]
    period = state["period"]
    f_out = MULTIPLY / period
    rings = {} if rings is None else rings
    cost = []
    if "presets" not in rings:
        rings["presets"], cpu = presets(state, folder)
        cost.append(cpu)
    volts = rings["presets"]

    def frequency(band, preset):
        if (band, preset) not in rings:
            run = {(key[0], volts[key[1]]): value for key, value in rings.items()
                   if key != "presets"}
            estimate = period_estimate(run, band, volts[preset])
            hertz, seconds = ring_frequency(state, folder, band, volts[preset], estimate)
            rings[(band, preset)] = hertz
            cost.append(seconds)
        return rings[(band, preset)]

    band = search_band(lambda trial: window_count(frequency(trial, "middle"),
                                                  logic["SEARCH_COUNT"], period), logic)
    count_low = window_count(frequency(band, "low"), logic["GAIN_COUNT"], period)
    count_high = window_count(frequency(band, "high"), logic["GAIN_COUNT"], period)
    trim = trim_rule(logic["TRIM_CONSTANT"], count_high - count_low,
                     logic["TRIM_MIN"], logic["TRIM_MAX"])

    kvco, v_lock = lock_point([(volts[name], frequency(band, name))
                               for name in ("low", "middle", "high")], f_out)
    top = state["vdd"] - model.WINDOW_TOP_BELOW_VDD
    if not model.WINDOW_LOW <= v_lock <= top:
        raise BenchError(f"band {band} reaches {f_out / 1e9:.2f} GHz at {v_lock:.4f} V,"
                         f" outside the tuning window {model.WINDOW_LOW:.2f} to {top:.3f} V")

    name = f"ring_input_b{band:02d}"
    links = {"corner.spice": state["header"], "cells.spice": state["netlist"]}
    log, seconds = spice(Path(folder) / name, RING_DECK, ring_input_files(name, band, v_lock),
                         links)
    cost.append(seconds)
    c_ring = figure(log, "c_ring", "ring_input")
    return {
        "band": band, "trim": trim, "kvco": kvco, "v_lock": v_lock, "c_ring": c_ring,
        "f_out": f_out, "presets": volts, "count_low": count_low, "count_high": count_high,
        "f_middle": frequency(band, "middle"), "cpu": sum(cost),
    }


# =============================================================================
# Runs from lock
# =============================================================================

def samples(first, count, period=T_IN):
    """Quiet instants that open each input cycle, before its rising reference edge.

    The reference rises first at first modulo period, as reference_edges
    places it, and the cycles start from the first rise with a quiet
    instant after time zero.
    """
    rise = first % period
    if rise < 2 * EDGE:
        rise += period
    if rise < SAMPLE_BEFORE + EDGE:
        rise += period
    return rise + np.arange(count + 1) * period - SAMPLE_BEFORE


def open_lag(first, lags=OPEN_LAGS, period=T_IN):
    """fb's lag step of an open run, in the quiet time of its second segment."""
    at = samples(first, OPEN_SETTLE + OPEN_MEASURE, period)[-1]
    return {"lag_early": lags[0], "lag_late": lags[1],
            "lag_step_at": significant(at), "lag_step_end": significant(at + LAG_RAMP)}


def round_stop(stop):
    """Stop time on a 10 ps grid, which the six digits of the end-time echo hold exactly."""
    return math.ceil(stop / 10e-12) * 10e-12


def open_stop(first, period=T_IN):
    return round_stop(samples(first, OPEN_CYCLES, period)[-1] + EDGE)


def closed_stop(first, period=T_IN):
    return round_stop(samples(first, CLOSED_SETTLE + CLOSED_MEASURE, period)[-1] + EDGE)


def draws_text(name, deck, runs):
    """A draws.inc: the control lines of each run, chosen by the run's tag."""
    lines = [generated("draws.inc", name, deck).rstrip("\n")]
    for tag, altered in runs:
        lines += [f"strcmp differs $tag {tag}", "if $differs = 0"] + altered + ["end"]
    return "\n".join(lines) + "\n"


def runs_text(name, deck, tags):
    return generated("runs.inc", name, deck) + f"set runs = ( {' '.join(tags)} )\n"


def batch_files(state, name, first, stop, runs, closed, shunt=False, stepping=True, gear=False):
    """Generated files of offset_batch.sp for several runs, each its own delvtrand and lag.

    runs holds (tag, alter lines, lag in ps). In an open batch lag is the
    starting value of the step of OPEN_LAGS and is ignored.
    """
    point = state["point"]
    period = state.get("period", T_IN)
    values = {f"trim{k}": (point["trim"] >> k) & 1 for k in range(6)}
    values.update(track_en=1, cp_en=1, cal_en=0, preset_sel1=0, preset_sel0=0, bias_en=1,
                  closed=int(closed), lag_early=0.0, lag_late=0.0, lag_step_at=0.0,
                  lag_step_end=0.0)
    if not closed:
        values.update(open_lag(first, period=period))
    values.update(v_lock=round(point["v_lock"], 6), stop=significant(stop))

    options = []
    if shunt:
        # 1 TOhm on every node lets an operating point converge that fails
        # without it. It takes under 1 pA, a small fraction of a femtosecond
        # of pump current a cycle. It is kept out of the batches, since with
        # it seed 14's open run at tt failed at its first time point.
        options.append(f".options rshunt={SHUNT_OHMS:.0e}")
    if stepping:
        # With the pump's feedthrough cancel devices (drain tied to source)
        # direct iteration often meets a singular matrix. Seeds 1 and 13 at
        # ff and seed 117 of seeds 101 to 130 found no operating point in
        # their batch, alone or with the shunt ('timestep too small' at the
        # initial time point, node vdd_ana), and all three found it by gmin
        # stepping from the start.
        options.append(".options noopiter")
    if gear:
        # The nominal alignment run at ff stopped at 0.2 ns on 'timestep too
        # small' at vdd_ana, with and without the shunt, after the ring
        # stand-in's gain moved by 5 ppm; the same run passed with gear
        # integration, so it is the last retry of a run that stops short.
        options.append(".options method=gear")

    edges = reference_edges(first, stop + period, period=period)
    draws = [(tag, altered + ([f"alter vlag dc = {lag:.4f}"] if closed else []))
             for tag, altered, lag in runs]
    return {
        "params.inc":    params(values, name, BATCH_DECK),
        "options.inc":   generated("options.inc", name, BATCH_DECK) + "".join(
            f"{line}\n" for line in options),
        "reference.inc": model.reference_pwl(edges, state["vdd"], edge=EDGE,
                                             what=f"{name} (benches/{BATCH_DECK.name})",
                                             by="tildar.offsetbench"),
        "runs.inc":      runs_text(name, BATCH_DECK, [tag for tag, _, _ in runs]),
        "draws.inc":     draws_text(name, BATCH_DECK, draws),
    }


def batch(state, folder, netlist, first, stop, runs, closed, shunt=False, stepping=True,
          gear=False):
    """One batch of offset_batch.sp in its own folder; return its log and CPU."""
    files = batch_files(state, Path(folder).name, first, stop, runs, closed, shunt, stepping,
                        gear)
    links = {"corner.spice": state["header"], "cells.spice": netlist,
             "supply_drive.inc": SUPPLY_DRIVE}
    return spice(folder, BATCH_DECK, files, links)


def unfinished(log, tags, stop):
    """Tags of a batch log whose run has no single end time at or after stop."""
    missed = []
    for tag in tags:
        found = re.findall(rf"^reached {re.escape(tag)} = ([0-9.eE+-]+)\s*$", log, re.M)
        if len(found) != 1 or float(found[0]) < stop * (1 - 1e-6):
            missed.append(tag)
    return missed


def reached(log, tags, stop):
    """Fail unless every tagged run of a batch log reached stop."""
    missed = unfinished(log, tags, stop)
    if missed:
        raise BenchError(f"run {', '.join(missed)} did not reach {stop:.6e} s")


def read_run(path, vdd):
    data = waves.read_wrdata(path)
    waves.require(data, SAVED)
    half = 0.5 * vdd
    ref2 = measure.crossings(data["time"], data[REF2], half, "rise")
    fb = measure.crossings(data["time"], data[FB], half, "rise")
    if len(ref2) < 1 or len(fb) < 1:
        raise BenchError(f"{path}: {len(ref2)} ref2 and {len(fb)} fb rises")
    return data, ref2, fb


def pair_phases(ref2, fb, bounds):
    """Mean fb-less-ref2 time in each input cycle between consecutive bounds.

    Each cycle must hold exactly two ref2 rises, one after each reference
    edge, so that the duty error of the input cancels in the mean.
    """
    ref2 = np.asarray(ref2, dtype=float)
    fb = np.asarray(fb, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise BenchError("the cycle bounds must rise and hold two or more times")
    ref2_period = 0.5 * float(np.min(np.diff(bounds)))
    if fb.size == 0:
        raise BenchError("no fb rise")
    phases = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = ref2[(ref2 >= start) & (ref2 < stop)]
        if inside.size != 2:
            raise BenchError(f"{inside.size} ref2 rises between {start * 1e9:.3f}"
                             f" and {stop * 1e9:.3f} ns, 2 expected")
        errors = measure.phase_errors(inside, fb)
        # A seed whose pump current collapses can lock 200 ps or more from
        # ref2 at 625 MHz, which is still well inside the half period that
        # pairs each ref2 rise with its own fb rise.
        if np.any(np.abs(errors) > NEAR_LOCK * ref2_period):
            raise BenchError(f"fb is {np.max(np.abs(errors)) * 1e12:.0f} ps from ref2,"
                             " so the loop is not near lock")
        phases.append(float(np.mean(errors)))
    return np.array(phases)


def pair_charges(times, vctrl, node_c1, bounds, c1, c2):
    """Charge taken by C1 and C2 over each input cycle between consecutive bounds."""
    times = np.asarray(times, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if bounds[0] < times[0] or bounds[-1] > times[-1]:
        raise BenchError("the cycle bounds leave the record")
    first = np.interp(bounds, times, node_c1)
    second = np.interp(bounds, times, vctrl)
    return c1 * np.diff(first) + c2 * np.diff(second)


def zero_charge(phase_a, charge_a, phase_b, charge_b):
    """Phase at which the cycle charge is zero, on the line through two points."""
    if abs(phase_b - phase_a) < 1e-12:
        raise BenchError("the two open phases are the same")
    slope = (charge_b - charge_a) / (phase_b - phase_a)
    if slope <= 0:
        raise BenchError("the pump charge does not rise as fb lags further")
    return phase_a - charge_a / slope


def open_estimate(state, data, ref2, fb, first):
    """Lock phase of one open run, from the charge of its two measured segments."""
    segment = OPEN_SETTLE + OPEN_MEASURE
    bounds = samples(first, OPEN_CYCLES, state.get("period", T_IN))
    phases = pair_phases(ref2, fb, bounds)
    c1, c2 = state["caps"]
    charges = pair_charges(data["time"], data[VCTRL], data[C1], bounds, c1, c2)
    measured_a = slice(OPEN_SETTLE, segment)
    measured_b = slice(segment + OPEN_STEP_SETTLE, OPEN_CYCLES)
    phase_a, charge_a = float(np.mean(phases[measured_a])), float(np.mean(charges[measured_a]))
    phase_b, charge_b = float(np.mean(phases[measured_b])), float(np.mean(charges[measured_b]))
    lock = zero_charge(phase_a, charge_a, phase_b, charge_b)
    return {"lock": lock, "phase_a": phase_a, "phase_b": phase_b,
            "charge_a": charge_a, "charge_b": charge_b,
            "gain": (charge_b - charge_a) / (phase_b - phase_a)}


def closed_error(state, data, ref2, fb, first, gain):
    """Lock phase from the measured cycles of a closed run.

    Each cycle's phase is moved by the charge that the pump still gave in
    it, over the pump's gain from the open run, which removes what is left
    of the start error. Returns the mean corrected phase, the mean measured
    phase, the change of the corrected phase over the measured cycles and
    the mean of dummy less vctrl over them.
    """
    bounds = samples(first, CLOSED_SETTLE + CLOSED_MEASURE, state.get("period", T_IN))
    phases = pair_phases(ref2, fb, bounds)[CLOSED_SETTLE:]
    c1, c2 = state["caps"]
    charges = pair_charges(data["time"], data[VCTRL], data[C1], bounds, c1, c2)[CLOSED_SETTLE:]
    if gain <= 0:
        raise BenchError("the pump gain must be positive")
    corrected = phases - charges / gain
    measured = (data["time"] >= bounds[CLOSED_SETTLE]) & (data["time"] <= bounds[-1])
    if not np.any(measured):
        raise BenchError("no time point inside the measured cycles")
    times = data["time"][measured]
    if times[-1] <= times[0]:
        raise BenchError("the measured cycles hold a single time point")
    apart = data[DUMMY][measured] - data[VCTRL][measured]
    dummy = float(np.trapezoid(apart, times) / (times[-1] - times[0]))
    return (float(np.mean(corrected)), float(np.mean(phases)),
            float(corrected[-1] - corrected[0]), dummy)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def filter_caps(lines, cap_scale, cell="tildar_lpf", names=("C1", "C2")):
    """C1 and C2 of the filter cell at the corner's cap_scale."""
    values = {}
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and words[0] in names:
            found = re.fullmatch(r"'?\s*([0-9.]+(?:e[-+]?\d+)?)([fpnu]?)\s*\*\s*cap_scale\s*'?",
                                 " ".join(words[3:]), re.I)
            if len(words) < 4 or not found:
                raise BenchError(f"{cell}: cannot read the value of {words[0]}")
            values[words[0]] = float(found.group(1)) * SUFFIX.get(found.group(2).lower(), 1.0)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{cell} holds no {', '.join(missing)}")
    return tuple(values[name] * cap_scale for name in names)


def earliest(first, period):
    """The earliest reference timing with the same fb alignment.

    fb rises every half input period at lock, so the reference can move
    by whole half periods. Moved as early as the first quiet instant
    allows, the runs spend less time before their first cycle.
    """
    while first - period / 2 >= SAMPLE_BEFORE + EDGE:
        first -= period / 2
    return first


def align(state, folder, netlist):
    """Reference timing that puts the first ref2 rise on an fb rise, nominal devices."""
    low = 2 * EDGE
    first = low
    cost = 0.0
    for attempt in range(ALIGN_TRIES):
        tag = f"align_{attempt}"
        where = Path(folder) / tag
        log, cpu = batch(state, where, netlist, first, ALIGN_RUN, [(tag, [], 0.0)], closed=True)
        cost += cpu
        if unfinished(log, [tag], ALIGN_RUN):
            note(f"{tag}: no end, run with rshunt")
            log, cpu = batch(state, where, netlist, first, ALIGN_RUN, [(tag, [], 0.0)],
                             closed=True, shunt=True)
            cost += cpu
        if unfinished(log, [tag], ALIGN_RUN):
            note(f"{tag}: no end with rshunt, run with gear integration")
            log, cpu = batch(state, where, netlist, first, ALIGN_RUN, [(tag, [], 0.0)],
                             closed=True, gear=True)
            cost += cpu
        reached(log, [tag], ALIGN_RUN)
        _, ref2, fb = read_run(where / f"{tag}.txt", state["vdd"])
        phase = float(measure.phase_errors(ref2[:1], fb)[0])
        note(f"{tag}: fb {phase * 1e12:.2f} ps after ref2 at {ref2[0] * 1e9:.3f} ns")
        if abs(phase) < ALIGN_TOLERANCE:
            return earliest(first, state["period"]), cost
        first = (first + phase - low) % state["period"] + low
    raise BenchError(f"no reference timing within {ALIGN_TRIES} runs put ref2 on fb")


# =============================================================================
# Seeds
# =============================================================================

def run_batches(state, folder, name, runs, closed):
    """Runs split over PARALLEL batches, one ngspice process and folder each.

    Returns the CPU of every batch and the waves file of each run by tag.
    Every batch finds its operating point by gmin stepping from the start. A
    run that fails inside a batch is run again in a batch of its own, then
    with direct iteration, and last with a shunt on every node, because some
    draws leave the operating point without a solution otherwise.
    """
    first = state["first"]
    period = state["period"]
    stop = closed_stop(first, period) if closed else open_stop(first, period)
    groups = [runs[index::PARALLEL] for index in range(PARALLEL)]
    groups = [group for group in groups if group]
    failures, cost, missed, places = [], [], [], {}

    def work(run_name, group, shunt=False, stepping=True, gear=False):
        where = Path(folder) / run_name
        try:
            log, cpu = batch(state, where, state["netlist_cells"], first, stop, group, closed,
                             shunt, stepping, gear)
            cost.append(cpu)
            short = unfinished(log, [tag for tag, _, _ in group], stop)
            places.update({tag: where / f"{tag}.txt" for tag, _, _ in group if tag not in short})
            return short
        except BenchError as error:
            failures.append(f"{run_name}: {error}")
            return []

    def share(index, group):
        missed.extend(work(f"{name}_{index}", group))

    workers = [threading.Thread(target=share, args=(index, group))
               for index, group in enumerate(groups)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    if failures:
        raise BenchError("; ".join(failures))
    note(f"{name}: {len(runs)} runs, {sum(cost):.1f} s of CPU")

    for run in runs:
        if run[0] in missed:
            note(f"{run[0]}: no end in its batch, run alone")
            state["reruns"] = state.get("reruns", 0) + 1
            again = work(f"{name}_{run[0]}", [run])
            if again and not failures:
                note(f"{run[0]}: no end alone, run with direct iteration")
                again = work(f"{name}_{run[0]}_direct", [run], stepping=False)
            if again and not failures:
                note(f"{run[0]}: no end with direct iteration, run with rshunt")
                again = work(f"{name}_{run[0]}_shunt", [run], shunt=True, stepping=True)
            if again and not failures:
                note(f"{run[0]}: no end with rshunt, run with gear integration")
                again = work(f"{name}_{run[0]}_gear", [run], gear=True)
            if failures or again:
                raise BenchError("; ".join(failures) or f"run {run[0]} did not reach"
                                 f" {stop:.6e} s, in its batch, alone, with direct"
                                 " iteration, with rshunt or with gear integration")
    return sum(cost), places


def run_seeds(state, folder, listed, seeds=SEEDS, keep=None):
    """Open runs for every seed and the nominal, then closed runs from each lock phase.

    keep, a set of indices into listed, limits the mismatch to those devices.
    """
    folder = Path(folder)
    draws = {}
    for seed in seeds:
        volts = draw(listed, seed)
        draws[seed] = [value if keep is None or index in keep else 0.0
                       for index, value in enumerate(volts)]
    draws[None] = [0.0] * len(listed)
    order = [None] + list(seeds)
    tags = {seed: "nominal" if seed is None else f"seed_{seed:02d}" for seed in order}

    runs = [(f"open_{tags[seed]}", alters(listed, draws[seed]), 0.0) for seed in order]
    cost, places = run_batches(state, folder, "open", runs, closed=False)
    estimates = {}
    for seed in order:
        data, ref2, fb = read_run(places[f"open_{tags[seed]}"], state["vdd"])
        state["points"] = state.get("points", 0) + len(data["time"])
        estimates[seed] = open_estimate(state, data, ref2, fb, state["first"])

    # A seed whose closed run, measured or corrected, lands more than
    # START_TOLERANCE from its start is run again from its corrected phase,
    # because the correction holds only near lock. A seed with little pump
    # gain barely moves in two cycles, so only its correction shows that it
    # started far from lock.
    starts = {seed: estimates[seed]["lock"] for seed in order}
    results = {}
    pending = list(order)
    for attempt in range(CLOSED_PASSES):
        runs = []
        for seed in pending:
            estimate = estimates[seed]
            lag = OPEN_LAGS[0] + (starts[seed] - estimate["phase_a"]) * 1e12
            runs.append((f"closed{attempt}_{tags[seed]}", alters(listed, draws[seed]), lag))
        seconds, places = run_batches(state, folder, f"closed{attempt}", runs, closed=True)
        cost += seconds

        missed = []
        for seed in pending:
            data, ref2, fb = read_run(places[f"closed{attempt}_{tags[seed]}"], state["vdd"])
            state["points"] = state.get("points", 0) + len(data["time"])
            estimate = estimates[seed]
            error, measured, change, dummy = closed_error(state, data, ref2, fb, state["first"],
                                                          estimate["gain"])
            start = max(measured - starts[seed], error - starts[seed], key=abs)
            note(f"{tags[seed]}: {error * 1e12:+.3f} ps, measured {measured * 1e12:+.3f} ps,"
                 f" started at {starts[seed] * 1e12:+.3f} ps, change {change * 1e12:+.3f} ps,"
                 f" gain {estimate['gain'] * 1e6:.1f} uA")
            results[seed] = {"seed": seed, "error": error, "measured": measured,
                             "change": change, "start": start, "lock": starts[seed],
                             "gain": estimate["gain"], "dummy": dummy, "passes": attempt + 1}
            if abs(start) > START_TOLERANCE:
                missed.append(seed)
                starts[seed] = error
        pending = missed
        if not pending:
            break
    if pending:
        raise BenchError(", ".join(f"{tags[seed]} lands {results[seed]['start'] * 1e12:+.2f} ps"
                                   for seed in pending)
                         + f" from its start after {CLOSED_PASSES} closed runs, more than"
                         f" {START_TOLERANCE * 1e12:.0f} ps, so it did not start at lock")
    currents, seconds = pump_currents(state, folder, listed,
                                      [(tags[seed], draws[seed]) for seed in order])
    cost += seconds
    for seed in order:
        results[seed].update(currents[tags[seed]])
    results = [results[seed] for seed in order]

    write_table(folder / "delvtrand.txt", listed, seeds, [draws[seed] for seed in seeds])
    return results, cost


# =============================================================================
# Pump currents of each seed
# =============================================================================

def pump_files(state, name, runs, shunt=SHUNT_OHMS, options="noopiter"):
    """Generated files of offset_pump.sp, runs holding (tag, alter lines).

    Some draws leave the bias cell without a solution, so every node has
    1 TOhm to ground, which takes under 1 pA. Seed 7's up state at ff found
    no operating point by direct iteration (a singular matrix at the dummy's
    cancel device), so gmin stepping starts at once. The other currents
    moved by 0.01% or less.
    """
    point = state["point"]
    values = {f"trim{k}": (point["trim"] >> k) & 1 for k in range(6)}
    values.update(track_en=1, cp_en=1, bias_en=1, v_lock=round(point["v_lock"], 6))
    return {
        "params.inc":  params(values, name, PUMP_DECK),
        "options.inc": generated("options.inc", name, PUMP_DECK)
                       + f".options rshunt={shunt:.0e} {options}".rstrip() + "\n",
        "runs.inc":    runs_text(name, PUMP_DECK, [tag for tag, _ in runs]),
        "draws.inc":   draws_text(name, PUMP_DECK, runs),
    }


def read_seed_table(log, tags, names=PUMP_STATES, unsolved=None):
    """{tag: {name: value}} from 'name tag = value ;' lines; each exactly once.

    ngspice can write a note of its own right after an echo, on the same
    line, so each value is closed by its semicolon.
    """
    table = {}
    for tag in tags:
        table[tag] = {}
        for name in names:
            found = re.findall(rf"^{re.escape(name)} {re.escape(tag)} = (\S*) ;", log, re.M)
            if len(found) != 1:
                raise BenchError(f"{len(found)} lines of {name} for {tag}, one expected")
            if unsolved is not None and found[0] == "":
                unsolved.add(tag)
                continue
            try:
                value = float(found[0])
            except ValueError:
                raise BenchError(f"cannot read {name} of {tag}: {found[0]!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{name} of {tag} is {found[0]}")
            table[tag][name] = value
    return table


def current_mismatch(up, down):
    """Up less down current over their mean, from the currents into vctrl."""
    source, sink = up, -down
    if source <= 0 or sink <= 0:
        raise BenchError(f"the pump gives {source * 1e6:.3f} uA up and takes"
                         f" {sink * 1e6:.3f} uA down")
    return (source - sink) / (0.5 * (source + sink))


def pump_currents(state, folder, listed, runs):
    """Up and dn current and their mismatch for each (tag, draw), in one run."""
    kept = [index for index, (cell, _, _, _) in enumerate(listed) if cell in PUMP_CELLS]
    chosen = [listed[index] for index in kept]
    deck = [(tag, alters(chosen, [volts[index] for index in kept])) for tag, volts in runs]
    links = {"corner.spice": state["header"], "cells.spice": state["netlist_cells"]}
    log, cpu = spice(Path(folder) / "pump", PUMP_DECK, pump_files(state, "pump", deck), links)
    unsolved = set()
    table = read_seed_table(log, [tag for tag, _ in runs], unsolved=unsolved)
    # an operating point that gmin stepping leaves unsolved (seed 119 of
    # seeds 101 to 130 at ff, dn state) is solved again alone, by direct
    # iteration and then with a shunt of 1 GOhm
    for tag in sorted(unsolved):
        again = [(name, lines) for name, lines in deck if name == tag]
        for attempt, (shunt, options) in enumerate(((SHUNT_OHMS, ""), (1e9, "noopiter"))):
            name = f"pump_{tag}_{attempt}"
            text, more = spice(Path(folder) / name, PUMP_DECK,
                               pump_files(state, name, again, shunt, options), links)
            cpu += more
            retry = set()
            found = read_seed_table(text, [tag], unsolved=retry)
            if not retry:
                table[tag] = found[tag]
                note(f"pump currents of {tag}: solved alone, shunt {shunt:.0e} Ohm,"
                     f" options '{options}'")
                break
        else:
            raise BenchError(f"the pump's operating point of {tag} has no solution")
    currents = {}
    for tag, values in table.items():
        currents[tag] = {"up": values["up"], "dn": -values["dn"],
                         "mismatch": current_mismatch(values["up"], values["dn"])}
    return currents, cpu


def statistics(errors):
    """worst (largest magnitude, unsigned), its index, mean and sample sigma."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError("the statistics need two or more finite errors")
    index = int(np.argmax(np.abs(errors)))
    return {"worst": float(abs(errors[index])), "index": index,
            "mean": float(np.mean(errors)), "sigma": float(np.std(errors, ddof=1))}


def seed_list(text):
    """Seeds from a list such as '101-130' or '3,7,12'; two or more, none twice."""
    seeds = []
    for part in text.split(","):
        found = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not found:
            raise BenchError(f"cannot read seeds {text!r}")
        low = int(found.group(1))
        high = int(found.group(2) or low)
        if high < low:
            raise BenchError(f"seed range {part.strip()} runs backwards")
        seeds += range(low, high + 1)
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise BenchError(f"seeds {text!r} must name two or more seeds, none twice")
    return tuple(seeds)


def chosen_seeds():
    text = os.environ.get(SEEDS_VARIABLE, "").strip()
    return seed_list(text) if text else SEEDS


# =============================================================================
# Main
# =============================================================================

def report_end(end, point, nominal, results):
    """Figures of one end of the range, each name carrying the end's suffix."""
    stats = statistics([result["error"] for result in results])
    figures = {
        "f_in{}_mhz":           f"{point['f_out'] / MULTIPLY / 1e6:.4f}",
        "f_out{}_ghz":          f"{point['f_out'] / 1e9:.4f}",
        "band{}":               f"{point['band']}",
        "f_middle{}_ghz":       f"{point['f_middle'] / 1e9:.4f}",
        "count_gain_low{}":     f"{point['count_low']}",
        "count_gain_high{}":    f"{point['count_high']}",
        "trim{}":               f"{point['trim']}",
        "kvco{}_ghz_per_v":     f"{point['kvco'] / 1e9:.4f}",
        "v_lock{}_v":           f"{point['v_lock']:.4f}",
        "c_ring{}_ff":          f"{point['c_ring'] * 1e15:.3f}",
        "pump_gain{}_ua":       f"{nominal['gain'] * 1e6:.2f}",
        "nominal{}_ps":         f"{nominal['error'] * 1e12:.3f}",
        "worst{}_ps":           f"{stats['worst'] * 1e12:.3f}",
        "worst_seed{}":         f"{results[stats['index']]['seed']}",
        "mean{}_ps":            f"{stats['mean'] * 1e12:.3f}",
        "sigma{}_ps":           f"{stats['sigma'] * 1e12:.3f}",
        "start_error_worst{}_ps": f"{max(abs(item['start']) for item in results) * 1e12:.3f}",
        "change_worst{}_ps":    f"{max(abs(item['change']) for item in results) * 1e12:.3f}",
        "closed_reruns{}":      f"{sum(item['passes'] > 1 for item in results)}",
    }
    for name, value in figures.items():
        print(f"{name.format(end)} = {value}")


def report(state, shifts, ends, cost):
    print(f"vt_shift_nmos_mv = {shifts['n'] * 1e3:.3f}")
    print(f"vt_shift_pmos_mv = {shifts['p'] * 1e3:.3f}")
    print(f"delvtrand_check_mv = {CHECK_SHIFT * 1e3:.1f}")
    for name in ("low", "middle", "high"):
        print(f"preset_{name}_v = {state['presets'][name]:.4f}")
    print(f"sigma_vt_mv = {SIGMA_VT * 1e3:.0f}")
    seeds = [result["seed"] for result in ends[0][3]]
    print(f"seeds = {len(seeds)}")
    print(f"seed_first = {seeds[0]}")
    print(f"seed_last = {seeds[-1]}")
    for end, point, nominal, results in ends:
        report_end(end, point, nominal, results)
    print(f"runs_alone = {state.get('reruns', 0)}")
    print(f"time_points = {state['points']}")
    print(f"cpu_s = {cost:.1f}")

    # each seed at both ends, beside what moves its error
    print("seed  f_in_mhz  error_ps  dummy_mv  mismatch_pct  gain_ua")
    for end, point, nominal, results in ends:
        f_in = point["f_out"] / MULTIPLY / 1e6
        for result in [nominal] + results:
            name = "nominal" if result["seed"] is None else f"{result['seed']}"
            print(f"{name:>7}  {f_in:8.2f}  {result['error'] * 1e12:+8.3f}"
                  f"  {result['dummy'] * 1e3:+8.3f}  {result['mismatch'] * 100:+12.2f}"
                  f"  {result['gain'] * 1e6:7.2f}")


def write_offsets(folder, results):
    with open(Path(folder) / "offsets.txt", "w") as table:
        table.write(f"# sigma {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin); closed error is the mean over"
                    f" {CLOSED_MEASURE} input cycles\n")
        table.write("# seed closed_ps open_lock_ps change_ps gain_ua dummy_mv up_ua dn_ua"
                    " mismatch_pct\n")
        for result in results:
            table.write(f"{result['seed']} {result['error'] * 1e12:.4f}"
                        f" {result['lock'] * 1e12:.4f} {result['change'] * 1e12:.4f}"
                        f" {result['gain'] * 1e6:.3f} {result['dummy'] * 1e3:.4f}"
                        f" {result['up'] * 1e6:.4f} {result['dn'] * 1e6:.4f}"
                        f" {result['mismatch'] * 100:.3f}\n")


def main():
    loopbench.yield_to_loop()
    state = environment()
    folder = Path(state["dir"])
    ends = []
    try:
        seeds = chosen_seeds()
        note(f"seeds {seeds[0]} to {seeds[-1]} ({len(seeds)})")
        state["logic"] = read_package(PACKAGE)
        shifts, cost = check_delvtrand(state, folder / "check")
        note(f"delvtrand {CHECK_SHIFT * 1e3:.0f} mV: nmos {shifts['n'] * 1e3:+.3f} mV,"
             f" pmos {shifts['p'] * 1e3:+.3f} mV of gate voltage at constant current")

        # netlist read and checked before the ring runs
        lines = expand(state["netlist"])
        listed = devices(lines)
        clock_input(lines)
        state["caps"] = filter_caps(lines, state["cap_scale"])

        rings = {}
        for end, f_in in REFERENCES:
            where = folder / f"ref_{f_in / 1e6:.0f}"
            trial = dict(state, period=1.0 / f_in)
            trial["point"] = ring_gain(trial, folder / "gain", rings)
            cost += trial["point"]["cpu"]
            trial["netlist_cells"] = write_netlist(where, lines, trial["point"])
            trial["first"], seconds = align(trial, where / "align", trial["netlist_cells"])
            cost += seconds

            results, seconds = run_seeds(trial, where / "runs", listed, seeds)
            cost += seconds
            state["reruns"] = state.get("reruns", 0) + trial.get("reruns", 0)
            state["points"] = state.get("points", 0) + trial.get("points", 0)
            write_offsets(where, results[1:])
            ends.append((end, trial["point"], results[0], results[1:]))
        state["presets"] = rings["presets"]
    except (BenchError, model.ModelError, waves.WaveError, ValueError) as error:
        sys.exit(f"offsetbench: {error}")
    report(state, shifts, ends, cost)


if __name__ == "__main__":
    main()
