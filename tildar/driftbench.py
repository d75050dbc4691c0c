# =============================================================================
# driftbench.py: band hold over temperature and supply
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (0.665, 0.735)
POINTS = tuple((temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES)
TARGETS_GHZ = (2.5, 5.0)
BAND_BITS = 4
BANDS = 1 << BAND_BITS
WINDOW_LOW = 0.20
WINDOW_TOP_BELOW_VDD = 0.25
PUSH_STEP = 0.05

# Run lengths: the ring starts from the differential state that vco_en low
# forces, its regulated head settles, and then one period is timed. The head
# is within 0.3% of its final frequency by 1.5 ns. The timed period is the
# second after settling, the middle one of the three that the runs of commit
# ab37933 timed, so the drift that is left reads the same. Against those, the
# hold margin reads within 0.013 points and the pushing within 0.012 (drift
# bench at tt, ss and ff).
SETTLE = 1.5e-9
LEAD = 1
PERIODS = 1
BIAS_STOP = 40e-9

# Stop time: the timed rises come within LEAD + PERIODS + 1 periods of the
# end of settling. The period is guessed from the nearest band already run
# at the point, 8% a band and 140% a volt of vctrl apart, within 15%; a run
# too short for its rises is run again with twice the guess.
GUESS_MARGIN = 1.15
BAND_STEP = 1.08
RELATIVE_GAIN = 1.4

# Time step: a whole picosecond near 1/50 of the period, 1 to 4 ps, with the
# stop time on a 12 ps grid that every step divides. The ring bench takes
# 1/70, and a 5 GHz band at ss read 0.07% slower at 4 ps than at 3 ps.
POINTS_PER_PERIOD = 50
GRID = 12e-12
WORKERS = 2


class BenchError(RuntimeError):
    pass


class MissingFigure(BenchError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# Margin of a held band
# -----------------------------------------------------------------------------
def margin(span, target):
    """Room in % left for target inside a band's span (flo, fhi) at a point."""
    low, high = (float(value) for value in span)
    if not (low > 0 and high > low and target > 0):
        raise ValueError(f"span {span} is not a rising pair of positive frequencies")
    return 100.0 * min(high / target - 1.0, 1.0 - low / target)


def hold_margin(chosen, spans):
    """Least margin over every target and calibration and holding point pair.

    chosen maps (target, calibration point) to a band; spans maps
    (holding point, band) to (flo, fhi). Returns the margin in % and the
    binding (target, calibration point, holding point).
    """
    if not chosen:
        raise ValueError("no band was chosen")
    points = sorted({point for _, point in chosen})
    if len(points) < 2:
        raise ValueError("band hold needs at least two points")
    worst = None
    for (target, calibration), band in sorted(chosen.items()):
        for holding in points:
            if holding == calibration:
                continue
            key = (holding, band)
            if key not in spans:
                raise ValueError(f"band {band} has no span at {holding}")
            value = margin(spans[key], target)
            if worst is None or value < worst[0]:
                worst = (value, (target, calibration, holding))
    return worst


def check_temperature(currents):
    """Fail unless the runs saw the temperature move.

    The ring is nearly flat over temperature by design, so the bias cell's
    current, which rises by about 70% from -40 to 125 C, is the witness:
    currents maps (temperature, vdd) to that current, and at each supply the
    hot point must carry more than 1.2 times the cold point's current.
    """
    pairs = [(a, b) for a in currents for b in currents if a[1] == b[1] and a[0] < b[0]]
    if not pairs:
        raise BenchError("no cold and hot pair of bias runs at one supply")
    for cold, hot in pairs:
        ratio = currents[hot] / currents[cold]
        if not ratio > 1.2:
            raise BenchError(f"the bias current at {hot} is {ratio:.3f} times that at {cold}; "
                             "the temperature did not take")


def pick_band(search, target, guess=None):
    """Band the logic keeps: binary search, then the neighbour on the other side.

    search(band) gives the ring frequency of a band at the middle preset.
    Higher band numbers are slower. Returns the kept band.

    With a guess, the guessed band and its neighbour towards the target are
    run first, and a trial whose outcome follows from a band already run is
    not run, since a band that reaches the target means that every faster
    band does too. The kept band is then the one that the full search finds
    on a bank whose frequency falls with the band number, which check_bank
    confirms.
    """
    known = {}

    def measure(band):
        if band not in known:
            known[band] = search(band)
        return known[band]

    def reaches(band):
        for other, frequency in known.items():
            if frequency >= target and band <= other:
                return True
            if frequency < target and band >= other:
                return False
        return measure(band) >= target

    if guess is not None:
        beside = guess + 1 if measure(guess) >= target else guess - 1
        if 0 <= beside < BANDS:
            measure(beside)

    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if reaches(trial):
            band = trial
    if measure(band) >= target:
        neighbour = band + 1
    else:
        neighbour = band - 1
    if not 0 <= neighbour < BANDS:
        return band
    if abs(measure(neighbour) - target) < abs(measure(band) - target):
        return neighbour
    return band


def check_bank(frequencies):
    """Fail unless the bands run at one point and preset slow with the band number.

    frequencies maps band to frequency.
    """
    bands = sorted(frequencies)
    for faster, slower in zip(bands, bands[1:]):
        if not frequencies[slower] < frequencies[faster]:
            raise BenchError(f"band {slower} runs at {frequencies[slower]:.4f} GHz, not below"
                             f" band {faster} at {frequencies[faster]:.4f} GHz")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
RING = """
xdut vctrl band3 band2 band1 band0 vco_en outp outn vdd_vco vss tildar_vco
xdiv outp vss q0 q1 vdd vss tildar_div4
Nq0_p q0_load q0 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq0_n q0_load q0 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_p q1_load q1 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_n q1_load q1 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xbuf outn clk_out vdd vss tildar_outbuf
cclk clk_out vss 20f
cw_vctrl   vctrl   vss {4*cwire}
cw_outp    outp    vss {4*cwire}
cw_outn    outn    vss {4*cwire}
cw_q0      q0      vss {4*cwire}
cw_q1      q1      vss {4*cwire}
cw_clk_out clk_out vss {4*cwire}
"""

BIAS = """
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd vss tildar_bias
vicp   icp  icp_d  0
vilpf  ilpf ilpf_d 0
Nl1  icp_d  icp_d  vss vss nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nl2  ilpf_d ilpf_d vss vss nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
"""


def time_step(period):
    steps = int(period / (POINTS_PER_PERIOD * 1e-12))
    return 1e-12 * min(4, max(1, steps))


def ring_deck(state, temp, vdd, band, vctrl, guess, step):
    levels = [vdd * ((band >> bit) & 1) for bit in range(BAND_BITS)]
    stop = GRID * -(-(SETTLE + (LEAD + PERIODS + 1) * GUESS_MARGIN * guess) // GRID)
    lines = [
        "* Tildar ring drift run",
        f".include {state['header']}",
        f".include {state['netlist']}",
        # abstol 100 pA, as in benches/ring.sp: the fixed-step ring run takes
        # half the Newton iterations of the default 1 pA
        ".options method=trap abstol=1e-10",
        "vgnd vss 0 0",
        f"vsup vdd vss {vdd}",
        f"vsup_vco vdd_vco vss {vdd}",
        f"vtune vctrl vss {vctrl:.5f}",
    ]
    lines += [f"vb{bit} band{bit} vss {level}" for bit, level in enumerate(levels)]
    lines += [
        f"ven vco_en vss {vdd}",
        f".ic v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} v(xdut.p4)=0",
        f".ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}",
        RING,
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        "save outp",
        f"tran {step:.3e} {stop:.4e} 0 {0.97 * step:.3e} uic",
        "let tend = time[length(time) - 1]",
        "echo \"reached = $&tend\"",
        "let tfirst = -1",
        "let tlast = -1",
        f"meas tran tfirst when v(outp)={vdd / 2} rise={LEAD + 1} td={SETTLE:.3e}",
        f"meas tran tlast when v(outp)={vdd / 2} rise={LEAD + PERIODS + 1} td={SETTLE:.3e}",
        "if tfirst > 0 and tlast > tfirst",
        f"  let fghz = {PERIODS}/(tlast - tfirst)/1e9",
        "  echo \"fghz = $&fghz\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def bias_deck(state, temp, vdd):
    lines = [
        "* Tildar bias at a drift point",
        f".include {state['header']}",
        f".include {state['netlist']}",
        ".options method=trap",
        "vgnd vss 0 0",
        f"vsup vdd vss {vdd}",
        f"ven bias_en vss pwl(0 0 1n 0 1.02n {vdd})",
        BIAS,
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        f"tran 10p {BIAS_STOP:.3e}",
        "let tend = time[length(time) - 1]",
        "echo \"reached = $&tend\"",
        "let last = length(time) - 1",
        "let vmid = v(vpre_mid)[last]",
        "echo \"vpre_mid = $&vmid\"",
        "let icp = i(vicp)[last]*1e6",
        "echo \"icp_ua = $&icp\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", BIAS_STOP


def simulate(state, name, text, stop, figure):
    folder = Path(state["dir"]) / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    with state["lock"]:
        state["runs"] += 1
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    reached = re.search(r"^reached = ([0-9.eE+-]+)", log, re.M)
    if not reached or float(reached.group(1)) < stop * (1 - 1e-4):
        raise BenchError(f"{name}: the run stopped before {stop:.3e} s")
    value = re.search(rf"^{figure} = ([0-9.eE+-]+)", log, re.M)
    if not value:
        raise MissingFigure(f"{name}: no {figure} was measured")
    return float(value.group(1))


# -----------------------------------------------------------------------------
# Runs, each made once
# -----------------------------------------------------------------------------
def point_name(point):
    temp, vdd = point
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}c_{vdd * 1000:.0f}mv"


def period_guess(state, point, band, vctrl):
    """Period from the nearest band already run at the point, else the same band
    elsewhere, else a slow ring."""
    with state["lock"]:
        periods = list(state["periods"].items())
    known = [(abs(band - other), abs(vctrl - volts), other, volts, period)
             for (where, other, volts), period in periods if where == point]
    if not known:
        elsewhere = [period * math.exp(RELATIVE_GAIN * (volts - vctrl))
                     for (where, other, volts), period in periods if other == band]
        return max(elsewhere) if elsewhere else 1.0 / 1.5e9
    _, _, other, volts, period = min(known)
    return period * BAND_STEP ** (band - other) * math.exp(RELATIVE_GAIN * (volts - vctrl))


def frequency(state, point, band, vctrl, step=None):
    key = (point, band, round(vctrl, 5))
    if key not in state["frequencies"]:
        guess = period_guess(state, point, band, vctrl)
        step = step or time_step(guess)
        temp, vdd = point
        name = f"ring_{point_name(point)}_b{band:02d}_{vctrl * 1000:.0f}mv"
        for attempt in range(3):
            text, stop = ring_deck(state, temp, vdd, band, vctrl, guess, step)
            try:
                value = simulate(state, name, text, stop, "fghz")
                break
            except MissingFigure:
                # too short for the periods: run again twice as long
                guess *= 2
        else:
            raise BenchError(f"{name}: too few periods within {stop:.3e} s")
        with state["lock"]:
            state["frequencies"][key] = value
            state["steps"][key] = step
            state["periods"][(point, band, round(vctrl, 5))] = 1e-9 / value
    return state["frequencies"][key]


def middle_preset(state, point):
    if point not in state["presets"]:
        temp, vdd = point
        name = f"bias_{point_name(point)}"
        text, stop = bias_deck(state, temp, vdd)
        state["presets"][point] = simulate(state, name, text, stop, "vpre_mid")
        log = (Path(state["dir"]) / "drift" / f"{name}.log").read_text()
        icp = re.search(r"^icp_ua = ([0-9.eE+-]+)", log, re.M)
        if not icp:
            raise MissingFigure(f"{name}: no icp_ua was measured")
        state["bias_currents"][point] = float(icp.group(1))
    return state["presets"][point]


def window(point):
    return WINDOW_LOW, point[1] - WINDOW_TOP_BELOW_VDD


def main():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                           "SIGNOFF_TEMP") if not os.environ.get(k)]
    if missing:
        sys.exit(f"driftbench: {', '.join(missing)} not set; run it through signoff")
    state = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "cpu": 0.0, "runs": 0, "lock": threading.Lock(),
        "frequencies": {}, "periods": {}, "steps": {}, "presets": {}, "bias_currents": {},
    }
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))

    def search(point, targets, guesses=None):
        middle = middle_preset(state, point)
        kept = {}
        for target in targets:
            guess = (guesses or {}).get(target)
            band = pick_band(lambda trial: frequency(state, point, trial, middle), target, guess)
            kept[(target, point)] = band
            note(f"{point_name(point)}: {target} GHz in band {band} "
                 f"({frequency(state, point, band, middle):.3f} GHz at {middle:.4f} V)")
        return kept

    def span(pair):
        holding, band = pair
        low, high = window(holding)
        return (frequency(state, holding, band, low), frequency(state, holding, band, high))

    # Each point's search is sequential, the points run side by side
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # The 5 GHz band at the corner itself and the 2.5 GHz band at the
            # first point are searched in full, and each other search starts
            # from their band.
            first = POINTS[0]
            tasks = [(corner, (5.0,)), (first, (2.5,))]
            found = list(pool.map(lambda task: search(*task), tasks))
            band = found[0][(5.0, corner)]
            guesses = {5.0: band, 2.5: found[1][(2.5, first)]}
            chosen = dict(found[1])
            tasks = [(point, tuple(target for target in TARGETS_GHZ
                                   if (target, point) not in chosen), guesses)
                     for point in POINTS]
            for kept in pool.map(lambda task: search(*task), tasks):
                chosen.update(kept)
            for point in POINTS + (corner,):
                middle = round(middle_preset(state, point), 5)
                check_bank({other: value for (where, other, volts), value
                            in state["frequencies"].items() if where == point and volts == middle})

            # span of every chosen band at every other point
            pairs = sorted({(holding, kept) for (_, calibration), kept in chosen.items()
                            for holding in POINTS if holding != calibration})
            spans = dict(zip(pairs, pool.map(span, pairs)))
            value, (target, calibration, holding) = hold_margin(chosen, spans)
            check_temperature(state["bias_currents"])

            # supply pushing of the 5 GHz band, at the step of the corner's run
            middle = middle_preset(state, corner)
            lowered = (corner[0], round(corner[1] * (1 - PUSH_STEP), 5))
            step = state["steps"][(corner, band, round(middle, 5))]
            pushing = 100.0 * abs(frequency(state, lowered, band, middle, step)
                                  / frequency(state, corner, band, middle) - 1)
    except (BenchError, ValueError) as error:
        sys.exit(f"driftbench: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    state["cpu"] = usage.ru_utime + usage.ru_stime

    for (target_ghz, point), kept in sorted(chosen.items()):
        print(f"band_{target_ghz:g}ghz_{point_name(point)} = {kept}")
    low, high = spans[(holding, chosen[(target, calibration)])]
    print(f"binding pair: {target:g} GHz in band {chosen[(target, calibration)]}, chosen at "
          f"{point_name(calibration)}, held at {point_name(holding)} "
          f"({low:.3f} to {high:.3f} GHz)")
    print(f"hold_margin_pct = {value:.3f}")
    print(f"pushing_band = {band}")
    print(f"pushing_pct = {pushing:.3f}")
    print(f"runs = {state['runs']}")
    print(f"cpu_s = {state['cpu']:.1f}")


if __name__ == "__main__":
    main()
