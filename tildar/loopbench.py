# =============================================================================
# loopbench.py: transistor loop at 5 GHz from 625 MHz
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tildar import measure, waves

# -----------------------------------------------------------------------------
# Operating point of the run
# -----------------------------------------------------------------------------
F_IN = 625e6
DUTY = 0.49
MULTIPLY = 8
F_OUT = MULTIPLY * F_IN
T_IN = 1.0 / F_IN
T_REF2 = T_IN / 2
EDGE = 20e-12
SOURCE_OHMS = 500.0

PHASE_STEP = 30e-12
T_CLOSE = 5.0e-9
SETTLE = 60e-9
SPUR_CYCLES = 64
ERROR_CYCLES = 32
PRE_RUN = 8.0e-9
RAMP = 200e-12
RING_START = 0.5e-9
MEASURE_FROM = 3.5e-9
PRESET_SETTLED = 5.0e-9
MAX_STEP = 2e-12

# Icp * R * (Kvco / fout) = 2 * pi / 25 puts fc at fref2 / 25, so with a unit of
# 3.125 uA and R = 5 kOhm the trim code is 16.08 over the relative gain in 1/V
TRIM_CONSTANT = 16.08
TRIM_MIN, TRIM_MAX = 1, 31
BAND_BITS = 4
LOCK_TRIES = 8
PHASE_TOLERANCE = 2e-12
FREQUENCY_TOLERANCE = 1e-3

# Names inside tildar_core, as the bench probes them
REF2 = "v(xcore.ref2)"
FB = "v(xcore.fb)"
VCTRL = "v(xcore.vctrl)"
RING = "v(xcore.ringp)"
CLK = "v(clk_out)"
SUPPLIES = ("vdd_ana", "vdd_vco", "vdd_dig", "vdd_buf")

# node of C1's top plate inside tildar_lpf
C1_NODE = "xcore.xlpf.node_c1"


class BenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
LOAD_INVERTER = """
.subckt load_inv a vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-7 pdej=2.16e-7
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-7 pdej=2.16e-7
.ends load_inv
"""


def bits(value, count):
    return [(value >> k) & 1 for k in reversed(range(count))]


def deck(state, stop, save, ic):
    vdd = state["vdd"]
    lines = [
        "* Tildar transistor loop",
        f".include {state['header']}",
        f".include {state['netlist']}",
        f".include {state['root']}/spice/tildar_core.spice",
        LOAD_INVERTER,
        "* supplies",
    ]
    # power-up ramp, so the run needs no operating point
    ramp = f"pwl(0 0 {RAMP:.3e} {vdd})"
    for name in SUPPLIES:
        lines.append(f"v{name} {name} 0 {ramp}")

    # reference: real edges through a source resistance
    width = DUTY * T_IN - EDGE
    lines += [
        "* reference",
        f"vref ref_src 0 pulse(0 {{vdd}} {state['ref_delay']:.6e} {EDGE:.3e} {EDGE:.3e}"
        f" {width:.6e} {T_IN:.6e})",
        f"rref ref_src ref_in {SOURCE_OHMS}",
    ]

    # static controls from the logic
    levels = {}
    for k, bit in zip((3, 2, 1, 0), bits(state["band"], BAND_BITS)):
        levels[f"band{k}"] = bit
    for k, bit in zip((5, 4, 3, 2, 1, 0), bits(state["trim"], 6)):
        levels[f"trim{k}"] = bit
    levels.update(track_en=state["track"], cal_en=state["cal"], bias_en=1,
                  preset_sel1=state["preset"] >> 1, preset_sel0=state["preset"] & 1)
    lines.append("* controls")
    for name, bit in levels.items():
        lines.append(f"v{name} {name} 0 {ramp if bit else 0}")
    lines.append(f"vvco_en vco_en 0 pwl(0 0 {RING_START:.3e} 0 {RING_START + EDGE:.3e} {vdd})")
    if state["pump_at"] is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        t = state["pump_at"]
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {t:.6e} 0 {t + EDGE:.6e} {vdd})")

    # loads: serializer clock input and the logic's two inputs
    lines += [
        "* loads",
        "cload clk_out 0 20f",
        "xload16 fb16 vdd_dig 0 load_inv",
        "xloadq1 fbq1 vdd_dig 0 load_inv",
        "* core",
        "xcore ref_in clk_out band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0",
        "+ track_en cp_en cal_en preset_sel1 preset_sel0 vco_en bias_en fb16 fbq1",
        "+ vdd_ana vdd_vco vdd_dig vdd_buf 0 tildar_core",
    ]
    for node, volts in ic.items():
        lines.append(f".ic v({node})={volts:.5f}")
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(v for v in save if v != 'time')}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "let tstop = time[length(time)-1]",
        "echo \"reached = $&tstop\"",
        f"wrdata waves.txt {' '.join(v for v in save if v != 'time')}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run(state, name, stop, save, ic=None):
    folder = Path(state["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(state, stop, save, ic or {}))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    state["cost"]["cpu"] += cpu
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {folder}/run.log")
    reached = re.search(r"^reached = ([0-9.eE+-]+)", text, re.M)
    if not reached or float(reached.group(1)) < stop * (1 - 1e-4):
        raise BenchError(f"{name}: the run stopped before {stop:.3e} s; see {folder}/run.log")
    data = waves.read_wrdata(folder / "waves.txt")
    waves.require(data, save)
    return data, cpu


def ring_frequency(data, start):
    edges = measure.crossings(data["time"], data[RING], state_half(data), "rise")
    edges = edges[edges > start]
    if len(edges) < 3:
        raise BenchError(f"the ring gave {len(edges)} edges after {start * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def state_half(data):
    ring = data[RING]
    return 0.5 * (ring.max() + ring.min())


def preset_run(state, name, band, preset):
    trial = dict(state, band=band, cal=1, preset=preset, pump_at=None)
    start = state["presets"][preset]
    ic = {VCTRL[2:-1]: start, C1_NODE: state["presets"][0]}
    data, _ = run(trial, name, PRE_RUN, ["time", RING, VCTRL], ic)
    frequency, _ = ring_frequency(data, PRESET_SETTLED)
    volts = float(np.mean(data[VCTRL][data["time"] > PRESET_SETTLED]))
    state["presets"][preset] = volts
    note(f"{name}: band {band} preset {preset} at {volts:.4f} V gives {frequency / 1e9:.4f} GHz")
    return frequency, volts


# -----------------------------------------------------------------------------
# Calibration as the logic does it: band search, neighbour, gain, trim
# -----------------------------------------------------------------------------
def calibrate(state):
    fastest_low = state["fast_band_low"]
    band = 0
    counts = {}
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        frequency, _ = preset_run(state, f"search_{trial:02d}", trial, 0)
        counts[trial] = frequency
        # keep the bit where the trial band is still fast enough
        if (frequency >= F_OUT) == fastest_low:
            band = trial
    if band not in counts:
        counts[band], _ = preset_run(state, f"search_{band:02d}", band, 0)
    neighbour = band + 1 if (counts[band] >= F_OUT) == fastest_low else band - 1
    if 0 <= neighbour < 2 ** BAND_BITS:
        if neighbour not in counts:
            counts[neighbour], _ = preset_run(state, f"search_{neighbour:02d}", neighbour, 0)
        if abs(counts[neighbour] - F_OUT) < abs(counts[band] - F_OUT):
            band = neighbour

    f_low, v_low = preset_run(state, "gain_low", band, 1)
    f_high, v_high = preset_run(state, "gain_high", band, 2)
    if v_high <= v_low or f_high == f_low:
        raise BenchError("the gain measurement gave no slope")
    kvco = (f_high - f_low) / (v_high - v_low)
    relative_gain = abs(kvco) / F_OUT
    trim = int(np.clip(round(TRIM_CONSTANT / relative_gain), TRIM_MIN, TRIM_MAX))
    v_lock = v_low + (F_OUT - f_low) / kvco
    state.update(band=band, trim=trim, kvco=kvco, v_lock=v_lock,
                 f_low=f_low, f_high=f_high, v_low=v_low, v_high=v_high)


# -----------------------------------------------------------------------------
# Start point: lock voltage and phase error
# -----------------------------------------------------------------------------
def start_point(state):
    save = ["time", RING, REF2, FB, VCTRL]
    half = 0.5 * state["vdd"]
    tried = []
    for attempt in range(LOCK_TRIES):
        trial = dict(state, cal=0, preset=0, pump_at=None)
        ic = {VCTRL[2:-1]: state["v_lock"], C1_NODE: state["v_lock"]}
        data, _ = run(trial, f"start_{attempt}", T_CLOSE + 2e-9, save, ic)
        frequency, _ = ring_frequency(data, MEASURE_FROM)
        error = frequency / F_OUT - 1

        # phase of the first fb edge after the loop closes; the pump's switch
        # feedthrough moves the ring with the reference's timing, so the
        # reference is aligned by the same runs that find the lock voltage
        ref2 = measure.crossings(data["time"], data[REF2], half, "rise")
        fb = measure.crossings(data["time"], data[FB], half, "rise")
        fb_next = fb[fb > T_CLOSE + 0.1e-9][0]
        ref_near = ref2[np.argmin(np.abs(ref2 - fb_next))]
        phase = fb_next - ref_near
        note(f"start_{attempt}: vctrl {state['v_lock']:.4f} V gives {frequency / 1e9:.4f} GHz,"
             f" fb {phase * 1e12:.1f} ps after ref2")
        if abs(error) < FREQUENCY_TOLERANCE and abs(phase - PHASE_STEP) < PHASE_TOLERANCE:
            break
        state["ref_delay"] = (state["ref_delay"] + phase - PHASE_STEP) % T_IN
        if abs(error) < FREQUENCY_TOLERANCE:
            continue
        tried.append((state["v_lock"], frequency))

        # secant on the free-running ring once two points are known
        if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
            (v0, f0), (v1, f1) = tried[-2:]
            slope = (f1 - f0) / (v1 - v0)
        else:
            slope = state["kvco"]
        state["v_lock"] += (F_OUT - frequency) / slope
    else:
        raise BenchError(f"no start point within {LOCK_TRIES} runs: {error * 100:.2f}% off"
                         f" frequency, fb {phase * 1e12:.1f} ps after ref2")
    state["f_start"] = frequency
    state["t_step"] = fb_next


# -----------------------------------------------------------------------------
# Locked run and figures
# -----------------------------------------------------------------------------
def locked_run(state):
    save = ["time", REF2, FB, VCTRL, CLK] + [f"i(v{name})" for name in SUPPLIES]
    stop = state["t_step"] + SETTLE + SPUR_CYCLES * T_IN
    trial = dict(state, cal=0, preset=0, pump_at=T_CLOSE)
    ic = {VCTRL[2:-1]: state["v_lock"], C1_NODE: state["v_lock"]}
    data, cpu = run(trial, "locked", stop, save, ic)
    return data, cpu, stop


def figures(state, data, stop):
    t = data["time"]
    stop = min(stop, t[-1])
    half = 0.5 * state["vdd"]
    ref2 = measure.crossings(t, data[REF2], half, "rise")
    fb = measure.crossings(t, data[FB], half, "rise")

    # phase error over the last 32 reference cycles
    window = stop - ERROR_CYCLES * T_IN
    ref_late = ref2[(ref2 > window) & (ref2 < stop - T_REF2)]
    errors = measure.phase_errors(ref_late, fb)
    phase_error = measure.worst_magnitude(errors)
    offset = float(np.mean(errors))

    # settling to a tenth of the step about the final offset; pairs of ref2
    # cycles are averaged because the input's duty error alternates them
    ref_all = ref2[(ref2 > state["t_step"] - 1e-10) & (ref2 < stop - T_REF2)]
    trace = measure.phase_errors(ref_all, fb)
    pairs = len(trace) // 2
    paired = trace[:2 * pairs].reshape(pairs, 2).mean(axis=1)
    outside = np.nonzero(np.abs(paired - offset) > 0.1 * PHASE_STEP)[0]
    settle = ref_all[2 * outside[-1] + 1] - state["t_step"] if len(outside) else 0.0

    # spurs from the output's edges over the last 64 input cycles
    clk = measure.crossings(t, data[CLK], half, "rise")
    clk = clk[clk > stop - SPUR_CYCLES * T_IN]
    spurs = measure.spur_dbc(clk, [F_IN, 2 * F_IN])

    # power of every analog block over the error window
    current = sum(data[f"i(v{name})"] for name in SUPPLIES)
    power = measure.mean_power_mw(t, current, state["vdd"], window, stop)
    return {
        "phase_error_ps": phase_error * 1e12,
        "static_offset_ps": offset * 1e12,
        "settle_ns": settle * 1e9,
        "spur_input_dbc": spurs[F_IN],
        "spur_reference_dbc": spurs[2 * F_IN],
        "power_mw": power,
    }, trace, ref_all


def main():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(k)]
    if missing:
        sys.exit(f"loopbench: {', '.join(missing)} not set; run it through signoff")
    state = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "root": str(Path.cwd()),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "fast_band_low": True,
        "band": 0, "trim": 16, "track": 1, "cal": 1, "preset": 0,
        "pump_at": None, "ref_delay": 0.2e-9, "cost": {"cpu": 0.0},
    }
    # first guesses of the presets, replaced by the measured ones
    middle = (state["vdd"] - 0.05) / 2
    state["presets"] = {0: middle, 1: middle - 0.06, 2: middle + 0.06}
    try:
        calibrate(state)
        start_point(state)
        data, cpu, stop = locked_run(state)
        result, trace, ref_all = figures(state, data, stop)
    except (BenchError, waves.WaveError, ValueError) as error:
        sys.exit(f"loopbench: {error}")

    np.savetxt(Path(state["dir"]) / "phase_error.txt",
               np.column_stack([ref_all, trace]), header="time error")
    steps = len(data["time"])
    print(f"band = {state['band']}")
    print(f"trim = {state['trim']}")
    print(f"kvco_ghz_per_v = {state['kvco'] / 1e9:.4f}")
    print(f"v_lock = {state['v_lock']:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"main_cpu_s = {cpu:.1f}")
    print(f"time_points = {steps}")
    print(f"us_per_step = {cpu / steps * 1e6:.1f}")
    print(f"cpu_s = {state['cost']['cpu']:.1f}")


if __name__ == "__main__":
    main()
