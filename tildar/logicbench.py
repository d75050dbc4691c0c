# =============================================================================
# logicbench.py: tildar_ctrl closed around the model
# =============================================================================

import math
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from tildar import cosim, loopbench, loopcalc, model

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"

# model runs side by side, so that a rerun of the bench fits the CI run
PARALLEL = 4

# fb periods of the stage-delay cases, at the case's reference
STAGE_HALF = 0.5
STAGE_LATE = 0.9

LOCK_LIMIT = 5e-6
BANDWIDTH_LOW = 1 / 40
BANDWIDTH_HIGH = 1 / 20
RELATIVE_GAINS = {"gain_low": 0.6, "gain_middle": 0.8, "gain_high": 1.5}

# Gain case whose trim must lie inside the clip, with lock
UNCLIPPED_GAIN = "gain_middle"

# Sync stages between the watchdog and the lock output, in fb16 cycles
WATCHDOG_SLACK = 4

# A window count may read one above or below the exact fb periods it holds
COUNT_SLACK = 1.0

# Run lengths, in reference cycles of the model at tt (signoff sim of the
# bench at commit ab37933). Live runs close 1159 to 1171 cycles after the
# start and lock 1293 to 1305 cycles after it, and a recalibration after an
# outage locks 1300 cycles after the reference returns. Every run stops
# SPARE_CYCLES after the latest of these, plus the lock windows that its
# judge asks for, and the judge fails a run that stopped short of them.
CLOSING_CYCLES = 1171
LOCK_CYCLES = 1305
SPARE_CYCLES = 16

# Lock windows that a lock must hold before the end of a run, and that a
# dead loop must stay closed without lock. A live loop locks 2.1 windows
# after its closing.
HELD_WINDOWS = 2
DEAD_WINDOWS = 4

# Dead loops at a band's middle-preset frequency over 8, where the search
# count of that band is the target. The model's dead pump and dead PFD give
# the same vctrl (band 4 runs at commit ab37933 agree within 1 nV), and the
# logic sees nothing else of the loop, so every dead run holds the pump dead
# and the PFD in reset, and the band 4 run serves both band 4 cases. A held
# PFD skips the pump pulses, and the dead PFD run had 30% fewer time points
# than the dead pump run there.
DEAD_PUMP_BANDS = (3, 4, 5, 7)
DEAD_PFD_BAND = 4
DEAD_LOOP = {"dead_pump": True, "dead_pfd": True}

# The out-of-range run raises search_fail 1075 cycles after the start and
# the dead ring raises ring_fail after 207 (same run). Both states hold until
# reset.
RANGE_LOW_CYCLES = 1100
RING_DEAD_CYCLES = 240

# Ring held 1% under the target from the first lock, 1.28 counts a window.
# Lock falls 442 cycles after it rises and the second lock comes 1736
# cycles after the first (same run).
SLOW_AFTER_LOCK = 0.99
SLOW_RELOCK_CYCLES = 1750

# Reference outages. The one in lock starts LOCKED_GAP_DELAY cycles after
# the latest live lock, four lock windows into lock, and the watchdog case is
# judged on it up to the reference's return. The one in GAIN_HIGH is placed
# by the events of that run.
GAIN_GAP = 1e-6
LOCKED_GAP = 2e-6
LOCKED_GAP_DELAY = 256
SOURCE_RUN = "lock_625"
FOLLOWER_RUNS = ("outage_gain",)

# Cases judged on another case's run, each with its own view of it
SHARED_RUNS = {
    "reference_loss": "lock_625",
    "outage_locked": "lock_625",
    "slow_ring": "outage_gain",
    "gain_low": "dead_pump",
    "gain_high": "stage_late",
    "dead_pump_band4": "dead_pfd",
}

# Cases in the order printed, and runs in the order started. The short
# runs that any broken rule fails go first, so that a faulty logic ends the
# bench before the long runs start.
CASES = ("lock_625", "lock_312", "range_150", "range_700", "slow_ring", "dead_pump",
         "reference_loss", "gain_low", "gain_middle", "gain_high", "stage_half",
         "stage_late", "ring_dead", "dead_pump_band3", "dead_pump_band4",
         "dead_pump_band5", "dead_pump_band7", "dead_pfd", "outage_gain", "outage_locked")
RUN_ORDER = ("stage_half", "lock_312", "gain_middle", "range_700", "lock_625", "stage_late",
             "dead_pump", "dead_pump_band3", "dead_pfd", "dead_pump_band5", "dead_pump_band7",
             "range_150", "ring_dead")

PRESET_CODES = {"middle": 0, "low": 1, "high": 2}

COUNTED = ("SEARCH_COUNT", "GAIN_COUNT", "GAIN_SETTLE", "BAND_BITS", "FB_PER_CYCLE",
           "TRIM_CONSTANT", "TRIM_MIN", "TRIM_MAX", "WATCHDOG_CYCLES", "RING_START_TRIES",
           "MIN_DIFFERENCE", "REACH_HIGH_EIGHTHS", "REACH_LOW_EIGHTHS", "LOCK_WINDOW")


class LogicBenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def run_of(name):
    return SHARED_RUNS.get(name, name)


def window_time(f_ref, logic, windows=1):
    """Length of lock windows in seconds; the logic runs at half the reference."""
    return windows * 2 * logic["LOCK_WINDOW"] / f_ref


# =============================================================================
# Runs
# =============================================================================

def middle_reference(params, band):
    """Reference at which a band's middle-preset frequency is 8 x f_ref."""
    return model.ring_frequency(params, band, params["presets"]["middle"]) / model.MULTIPLY


def runs(params, logic, f_high=625e6, f_low=312.5e6):
    """{run: model case} of the runs that start at once, lengths in reference cycles."""
    fb_period = 1 / (2 * f_high)
    held = 2 * logic["LOCK_WINDOW"] * HELD_WINDOWS
    live = LOCK_CYCLES + held + SPARE_CYCLES
    dead = CLOSING_CYCLES + 2 * logic["LOCK_WINDOW"] * DEAD_WINDOWS + SPARE_CYCLES

    # the outage in lock, then a fresh calibration to a held lock
    gap_start = (LOCK_CYCLES + LOCKED_GAP_DELAY) / f_high
    gap_end = gap_start + LOCKED_GAP
    outage_stop = math.ceil(gap_end * f_high) + live

    chosen = {
        "lock_625":       {"f_ref": f_high, "stop": outage_stop / f_high,
                           "ref_gap": [gap_start, LOCKED_GAP]},
        "lock_312":       {"f_ref": f_low, "stop": live / f_low},
        "range_150":      {"f_ref": 150e6, "stop": RANGE_LOW_CYCLES / 150e6},
        "range_700":      {"f_ref": 700e6, "stop": live / 700e6},
        "dead_pump":      {"f_ref": f_high, "stop": dead / f_high, **DEAD_LOOP,
                           "relative_gain": RELATIVE_GAINS["gain_low"]},
        "gain_middle":    {"f_ref": f_high, "stop": live / f_high,
                           "relative_gain": RELATIVE_GAINS["gain_middle"]},
        "stage_half":     {"f_ref": f_high, "stop": live / f_high,
                           "stage_delay": STAGE_HALF * fb_period},
        "stage_late":     {"f_ref": f_high, "stop": live / f_high,
                           "stage_delay": STAGE_LATE * fb_period,
                           "relative_gain": RELATIVE_GAINS["gain_high"]},
        "ring_dead":      {"f_ref": f_high, "stop": RING_DEAD_CYCLES / f_high,
                           "ring_dead": True},
    }

    # dead loops where the chosen band's search count meets the target
    for band in DEAD_PUMP_BANDS:
        if band == DEAD_PFD_BAND:
            continue
        f_ref = middle_reference(params, band)
        chosen[f"dead_pump_band{band}"] = {"f_ref": f_ref, "stop": dead / f_ref, **DEAD_LOOP}
    f_ref = middle_reference(params, DEAD_PFD_BAND)
    chosen["dead_pfd"] = {"f_ref": f_ref, "stop": dead / f_ref, **DEAD_LOOP}
    return {name: chosen[name] for name in RUN_ORDER}


def follower_runs(source, f_ref, logic):
    """The run with an outage in GAIN_HIGH and the slowed ring, placed by source.

    The outage starts half way through GAIN_HIGH (the first time preset_sel
    reads high). The run then goes on for two calibrations to lock, each as
    long as the source's first, the slowed ring's loss and relock, and the
    held lock windows.
    """
    events = source["events"]
    high = [when for when, value in events["preset_sel"] if value == PRESET_CODES["high"]]
    locks = rose(events["lock"])
    if not high:
        raise LogicBenchError(f"{SOURCE_RUN} never set the high preset")
    if not locks:
        raise LogicBenchError(f"{SOURCE_RUN} did not lock")
    start = high[0] + 2 * (logic["GAIN_SETTLE"] + logic["GAIN_COUNT"] // 2) / f_ref
    held = 2 * logic["LOCK_WINDOW"] * HELD_WINDOWS
    cycles = (math.ceil((start + GAIN_GAP + locks[0]) * f_ref) + SLOW_RELOCK_CYCLES + held
              + SPARE_CYCLES)
    return {"outage_gain": {"f_ref": f_ref, "stop": cycles / f_ref, "ref_gap": [start, GAIN_GAP],
                            "slow_after_lock": SLOW_AFTER_LOCK}}


def views(name, case, result, logic):
    """(case, result) of a case as its judge sees them.

    A case that shares a run is judged on the run up to the end of its own
    events: lock_625 up to the outage in lock, reference_loss up to the
    reference's return (the start of the outage as its stop), and outage_gain
    up to its held lock after the outage, before the slowed ring drifts.
    """
    if name in ("lock_625", "reference_loss"):
        start, length = case["ref_gap"]
        if name == "lock_625":
            return {"f_ref": case["f_ref"]}, cut(result, start)
        return {"f_ref": case["f_ref"], "ref_stop": start}, cut(result, start + length)
    if name == "outage_gain":
        start, length = case["ref_gap"]
        closings = [when for when in rose(result["events"]["cp_en"]) if when > start + length]
        locks = [when for when in rose(result["events"]["lock"])
                 if closings and when > closings[0]]
        if locks:
            until = locks[0] + window_time(case["f_ref"], logic, HELD_WINDOWS)
            if until < result["stop"]:
                return case, cut(result, until)
    return case, result


# =============================================================================
# The logic's rules applied to the model's ring
# =============================================================================

def window_count(frequency, f_ref, cycles):
    """Exact fb periods in a window of logic cycles, the ring at frequency."""
    return frequency / 4 * cycles * 2 / f_ref


def expected_bands(frequencies, f_ref, logic, slack=COUNT_SLACK):
    """Every band that the search and neighbour rule can give.

    frequencies are the ring's frequencies at the middle preset, band 0
    first. A comparison whose count lies within slack of its threshold may go
    either way, so both outcomes are followed.
    """
    bands = 2 ** logic["BAND_BITS"]
    if len(frequencies) != bands:
        raise LogicBenchError(f"{len(frequencies)} band frequencies, need {bands}")
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise LogicBenchError("a band frequency is not positive")
    target = logic["FB_PER_CYCLE"] * logic["SEARCH_COUNT"]
    counts = [window_count(f, f_ref, logic["SEARCH_COUNT"]) for f in frequencies]

    def outcomes(value, threshold):
        if value - threshold >= slack:
            return (True,)
        if threshold - value > slack:
            return (False,)
        return (True, False)

    found = set()

    def search(bit, kept, accepted):
        if bit < 0:
            neighbour_step(kept, accepted)
            return
        trial = kept | (1 << bit)
        for keep in outcomes(counts[trial], target):
            if keep:
                search(bit - 1, trial, True)
            else:
                search(bit - 1, kept, accepted)

    def neighbour_step(band, accepted):
        fast = (True,) if accepted else outcomes(counts[band], target)
        for at_or_above in fast:
            neighbour = band + 1 if at_or_above else band - 1
            if not 0 <= neighbour < bands:
                found.add(band)
                continue
            mine = abs(counts[band] - target)
            other = abs(counts[neighbour] - target)
            if other < mine - 2 * slack:
                found.add(neighbour)
            elif other >= mine + 2 * slack:
                found.add(band)
            else:
                found.update((band, neighbour))

    search(logic["BAND_BITS"] - 1, 0, False)
    return found


def allowed_trims(difference, logic, slack=2 * COUNT_SLACK):
    """Trim codes of the rule for every count difference within slack."""
    if not (math.isfinite(difference) and difference > 0):
        raise LogicBenchError(f"the gain windows differ by {difference}")
    low = max(1, math.floor(difference - slack))
    high = math.ceil(difference + slack)
    return {loopbench.trim_rule(logic["TRIM_CONSTANT"], d, logic["TRIM_MIN"], logic["TRIM_MAX"])
            for d in range(low, high + 1)}


def gain_difference(params, band, f_ref, logic, relative_gain=None):
    """Exact count difference of the two gain windows in a band."""
    presets = params["presets"]
    if relative_gain:
        middle = model.ring_frequency(params, band, presets["middle"])
        ring = params["ring"]

        def frequency(volts):
            x = min(max(volts, ring["v_low"]), ring["v_high"]) - ring["v_middle"]
            return middle * (1 + relative_gain * x)
    else:
        def frequency(volts):
            return model.ring_frequency(params, band, volts)
    return (window_count(frequency(presets["high"]), f_ref, logic["GAIN_COUNT"])
            - window_count(frequency(presets["low"]), f_ref, logic["GAIN_COUNT"]))


def reach_outcome(params, f_ref, logic, slack=COUNT_SLACK):
    """("lock" or "search_fail", margin in counts) of the reach rule at f_ref.

    The gain counts of every band that the search can give are held to the
    logic's reach test (the target within REACH_HIGH_EIGHTHS / 8 of the gain
    difference above the middle of the two counts, REACH_LOW_EIGHTHS / 8
    below it, and a difference of MIN_DIFFERENCE or more). A lock also needs
    the ring's window to hold the target. The margin is the least distance
    to a threshold, positive within reach. An outcome within slack of a
    threshold on either count is not definite and raises.
    """
    presets = params["presets"]
    frequencies = [model.ring_frequency(params, band, presets["middle"])
                   for band in range(2 ** logic["BAND_BITS"])]
    target = logic["FB_PER_CYCLE"] * logic["GAIN_COUNT"]
    high_share = logic["REACH_HIGH_EIGHTHS"] / 8
    low_share = logic["REACH_LOW_EIGHTHS"] / 8
    # A count off by slack moves the middle by slack and the difference by 2
    # slack, so the reach margins can be off by edge. The difference's own
    # margin is scaled to the same edge.
    share = max(high_share, low_share)
    edge = slack * (1 + 2 * share)
    outcomes, margins = set(), []
    for band in sorted(expected_bands(frequencies, f_ref, logic)):
        low = window_count(model.ring_frequency(params, band, presets["low"]), f_ref,
                           logic["GAIN_COUNT"])
        high = window_count(model.ring_frequency(params, band, presets["high"]), f_ref,
                            logic["GAIN_COUNT"])
        difference = high - low
        offset = target - 0.5 * (low + high)
        margin = min(high_share * difference - offset, low_share * difference + offset,
                     (difference - logic["MIN_DIFFERENCE"]) * edge / (2 * slack))
        if abs(margin) < edge:
            raise LogicBenchError(f"{f_ref / 1e6:.1f} MHz lies within {abs(margin):.1f} counts"
                                  f" of band {band}'s reach")
        ring = params["ring"]
        window = (model.ring_frequency(params, band, ring["v_low"]),
                  model.ring_frequency(params, band, ring["v_high"]))
        reached = window[0] < model.MULTIPLY * f_ref < window[1]
        outcomes.add("lock" if margin > 0 and reached else "search_fail")
        margins.append(margin)
    if len(outcomes) != 1:
        raise LogicBenchError(f"the bands at {f_ref / 1e6:.1f} MHz give {sorted(outcomes)}")
    return outcomes.pop(), min(margins, key=abs)


def bandwidth_ratio(params, trim, relative_gain, band, f_ref, vctrl):
    """Unity-gain frequency over ref2 of the trimmed loop, tracking on."""
    filt = params["filter"]
    icp, _, _ = model.loop_icp(params, trim, vctrl, f_ref)
    kvco = relative_gain * model.ring_frequency(params, band, params["presets"]["middle"])
    fc = loopcalc.crossover(icp, kvco, filt["r"], filt["c1"], filt["c2"])
    return fc / (2 * f_ref)


# =============================================================================
# Judging one run
# =============================================================================

def rose(events):
    return [when for when, value in events if value == 1]


def fell(events):
    return [when for when, value in events[1:] if value == 0]


def never_locked(result):
    return not rose(result["events"]["lock"])


def held(result, f_ref, logic):
    """Lock asserted for HELD_WINDOWS lock windows or more when the run stops."""
    lock = result["events"]["lock"]
    if not lock or lock[-1][1] != 1:
        return False
    return result["stop"] - lock[-1][0] >= window_time(f_ref, logic, HELD_WINDOWS) * (1 - 1e-9)


def locked(result, f_ref, logic, limit=LOCK_LIMIT):
    final = result["final"]
    return (final["lock"] == 1 and final["search_fail"] == 0 and final["ring_fail"] == 0
            and result["lock_time"] is not None and result["lock_time"] < limit
            and held(result, f_ref, logic))


def cut(result, until):
    """A run as it stood at until, as if it had stopped there."""
    events = {name: [(when, value) for when, value in changes if when <= until]
              for name, changes in result["events"].items()}
    final = {name: model.value_at(result["events"][name], until)
             for name in ("band", "trim", "lock", "search_fail", "ring_fail")}
    trace = [point for point in result["vctrl"] if point[0] <= until]
    final["vctrl"] = trace[-1][1] if trace else None
    errors = [point for point in result["phase_errors"] if point[0] <= until]
    lock_time = model.lock_time(result["reset_release"], events["lock"], errors, until)
    return dict(result, events=events, final=final, phase_errors=errors, vctrl=trace,
                lock_time=lock_time, stop=until)


def closing_preset(result):
    """preset_sel at the first rise of cp_en, None if the loop never closed."""
    closings = rose(result["events"]["cp_en"])
    if not closings:
        return None
    return model.value_at(result["events"]["preset_sel"], closings[0])


def band_and_trim(final, params, f_ref, logic, figures):
    """Band and trim at the end of a run as the search and trim rules give."""
    frequencies = [model.ring_frequency(params, band, params["presets"]["middle"])
                   for band in range(2 ** logic["BAND_BITS"])]
    figures["band"] = final["band"]
    figures["trim"] = final["trim"]
    if final["band"] not in expected_bands(frequencies, f_ref, logic):
        return False
    difference = gain_difference(params, final["band"], f_ref, logic)
    figures["difference"] = difference
    return final["trim"] in allowed_trims(difference, logic)


def judge_dead(result, f_ref, logic):
    """A closed loop that cannot correct its phase never asserts lock, and it
    closed from the low or high preset, as the closing rule has it. The run
    must go on for DEAD_WINDOWS lock windows after the closing."""
    preset = closing_preset(result)
    closings = rose(result["events"]["cp_en"])
    locks = rose(result["events"]["lock"])
    figures = {"closings": len(closings),
               "closing_preset": -1 if preset is None else preset,
               "lock_rises": len(locks)}
    if locks:
        figures["first_lock_us"] = locks[0] * 1e6
    if closings:
        figures["closed_windows"] = (result["stop"] - closings[0]) / window_time(f_ref, logic)
    passed = (not locks and len(closings) > 0
              and preset in (PRESET_CODES["low"], PRESET_CODES["high"])
              and figures["closed_windows"] >= DEAD_WINDOWS * (1 - 1e-9))
    return passed, figures


def judge_slow(result, f_ref, logic):
    """Lock falls on the running count, the logic recalibrates and locks again."""
    events = result["events"]
    final = result["final"]
    locks = rose(events["lock"])
    closings = rose(events["cp_en"])
    figures = {"closings": len(closings), "lock_rises": len(locks)}
    if not locks:
        return False, figures
    falls = [when for when in fell(events["lock"]) if when > locks[0]]
    if not falls:
        return False, figures
    figures["held_us"] = (falls[0] - locks[0]) * 1e6

    # cal_en rises on the edge that clears lock
    reopened = [when for when in rose(events["cal_en"]) if when >= falls[0]]
    again = [when for when in closings if reopened and when > reopened[0]]
    relocked = [when for when in locks if again and when > again[0]]
    if relocked:
        figures["relock_us"] = relocked[0] * 1e6
    passed = (bool(reopened) and bool(again) and bool(relocked) and len(closings) >= 2
              and final["lock"] == 1 and final["search_fail"] == 0 and held(result, f_ref, logic))
    return passed, figures


def judge_outage(result, gap, params, f_ref, logic, in_lock):
    """No lock from an outage until a fresh calibration closes and locks.

    gap is (start, length) of the outage. With in_lock the run must hold lock
    at the start, else preset_sel must read high there (GAIN_HIGH), so that
    a run that was somewhere else fails.
    """
    events = result["events"]
    final = result["final"]
    start, length = gap
    end = start + length
    figures = {"gap_start_us": start * 1e6}
    if in_lock:
        placed = model.value_at(events["lock"], start) == 1
    else:
        placed = model.value_at(events["preset_sel"], start) == PRESET_CODES["high"]

    # the next closing after the reference returns, and a search before it
    closings = [when for when in rose(events["cp_en"]) if when > end]
    next_closing = closings[0] if closings else math.inf
    searched = any(start < when < next_closing for when, _ in events["band"])
    early = [when for when in rose(events["lock"]) if start <= when < next_closing]
    late = [when for when in rose(events["lock"]) if when > next_closing]
    if in_lock:
        cleared = [when for when in fell(events["lock"]) if when >= start]
        if cleared:
            figures["clear_ns"] = (cleared[0] - start) * 1e9
    if late:
        figures["relock_us"] = (late[0] - end) * 1e6
    figures["closings"] = len(rose(events["cp_en"]))
    rules = band_and_trim(final, params, f_ref, logic, figures)
    passed = (placed and searched and not early and bool(late) and rules
              and final["lock"] == 1 and final["search_fail"] == 0 and held(result, f_ref, logic))
    return passed, figures


def judge(name, case, result, params, logic):
    """(passed, {figure: value}) of one case."""
    final = result["final"]
    figures = {}
    f_ref = case["f_ref"]
    frequencies = [model.ring_frequency(params, band, params["presets"]["middle"])
                   for band in range(2 ** logic["BAND_BITS"])]

    gain = case.get("relative_gain")
    if name in RELATIVE_GAINS and gain not in (None, RELATIVE_GAINS[name]):
        raise LogicBenchError(f"{name} judged on a run of relative gain {gain}")

    if name in ("lock_625", "lock_312", "stage_half", "stage_late"):
        bands = expected_bands(frequencies, f_ref, logic)
        passed = locked(result, f_ref, logic) and final["band"] in bands
        if passed:
            difference = gain_difference(params, final["band"], f_ref, logic, gain)
            trims = allowed_trims(difference, logic)
            passed = final["trim"] in trims
            figures["difference"] = difference
        figures["band"] = final["band"]
        figures["trim"] = final["trim"]
        if result["lock_time"] is not None:
            figures["lock_time_us"] = result["lock_time"] * 1e6
        return passed, figures

    if name == "range_150":
        return final["search_fail"] == 1 and never_locked(result), figures

    if name == "range_700":
        # the outcome that the reach rule gives for the fitted ring
        outcome, margin = reach_outcome(params, f_ref, logic)
        figures["expected_lock"] = int(outcome == "lock")
        figures["reach_margin"] = margin
        figures["lock"] = int(final["lock"] == 1)
        figures["search_fail"] = int(final["search_fail"] == 1)
        if outcome == "lock":
            return locked(result, f_ref, logic) and final["search_fail"] == 0, figures
        return final["search_fail"] == 1 and never_locked(result), figures

    if name == "slow_ring":
        return judge_slow(result, f_ref, logic)

    if name.startswith("dead_"):
        passed, figures = judge_dead(result, f_ref, logic)
        figures["f_ref_mhz"] = f_ref / 1e6
        return passed, figures

    if name in ("outage_gain", "outage_locked"):
        return judge_outage(result, case["ref_gap"], params, f_ref, logic,
                            in_lock=name == "outage_locked")

    if name == "reference_loss":
        stop = case["ref_stop"]
        lock = result["events"]["lock"]
        before = [when for when in rose(lock) if when < stop]
        after = [when for when in fell(lock) if when >= stop]
        early = [when for when in fell(lock) if before and before[0] < when < stop]
        band = final["band"]
        slowest = model.ring_frequency(params, band, params["ring"]["v_low"])
        bound = (logic["WATCHDOG_CYCLES"] + WATCHDOG_SLACK) * 16 / slowest
        if after:
            figures["clear_ns"] = (after[0] - stop) * 1e9
        figures["bound_ns"] = bound * 1e9
        return (bool(before) and not early and bool(after) and after[0] - stop <= bound
                and final["lock"] == 0), figures

    if name in RELATIVE_GAINS:
        gain = RELATIVE_GAINS[name]
        band = final["band"]
        difference = gain_difference(params, band, f_ref, logic, relative_gain=gain)
        rule = loopbench.trim_rule(logic["TRIM_CONSTANT"], round(difference),
                                   logic["TRIM_MIN"], logic["TRIM_MAX"])
        vctrl = final["vctrl"] if final["lock"] == 1 else params["presets"]["middle"]
        ratio = bandwidth_ratio(params, final["trim"], gain, band, f_ref, vctrl)
        figures.update(difference=difference, trim=final["trim"], rule=rule,
                       bandwidth_ratio=ratio, lock=int(final["lock"] == 1))
        passed = (abs(final["trim"] - rule) <= 1 and BANDWIDTH_LOW <= ratio <= BANDWIDTH_HIGH
                  and final["ring_fail"] == 0)
        if name == UNCLIPPED_GAIN:
            # a clipped rule would pass any trim near the clip
            passed = (passed and logic["TRIM_MIN"] < rule < logic["TRIM_MAX"]
                      and locked(result, f_ref, logic))
        return passed, figures

    if name == "ring_dead":
        vco = result["events"]["vco_en"]
        tries = len(rose(vco))
        ring_fail = rose(result["events"]["ring_fail"])
        figures["tries"] = tries
        passed = (tries == logic["RING_START_TRIES"] and final["ring_fail"] == 1
                  and bool(ring_fail) and ring_fail[0] > rose(vco)[-1] and never_locked(result))
        return passed, figures

    raise LogicBenchError(f"no rule for case {name}")


# =============================================================================
# Runs
# =============================================================================

def run_one(name, params, case, folder):
    """One model run in a worker process, so that its CPU time is its own."""
    return name, model.run_case(params, case, folder)


def run_cases(params, chosen, library, folder, follow=None, passes=None):
    """Results and errors of the cases, PARALLEL runs at a time.

    follow, if given, is (source, names, builder): once the case source has
    run, builder(result) gives the cases named in names, which run next; if it
    cannot, they are returned as not run. passes, if given, judges each case as its run ends; after the first case
    that fails, no new run starts, the runs under way end, and the cases
    never started are returned as not run.
    """
    results, errors = {}, {}
    pending = list(chosen.items())
    running = {}
    unplaced = []
    failed = False
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        while (pending and not failed) or running:
            while pending and not failed and len(running) < PARALLEL:
                name, case = pending.pop(0)
                full = dict(case, cosim=str(library), osc_file=params["osc_file"])
                running[pool.submit(run_one, name, params, full, Path(folder) / name)] = name
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                # any failure of a run counts against its case and fails the bench
                try:
                    _, results[name] = future.result()
                except Exception as error:
                    errors[name] = f"{type(error).__name__}: {error}"
                    note(f"{name}: {errors[name]}")
                if follow and name == follow[0]:
                    _, names, builder = follow
                    if name in errors:
                        for other in names:
                            errors[other] = f"no run of {name}"
                            note(f"{other}: {errors[other]}")
                    else:
                        # a source run that cannot place its followers fails them
                        # as cases: the simulator did its part
                        try:
                            pending[:0] = builder(results[name]).items()
                        except (LogicBenchError, KeyError, TypeError) as error:
                            note(f"{', '.join(names)} not placed: {error}")
                            unplaced += list(names)
                if passes is not None and not passes(name, results.get(name)):
                    failed = True
    unrun = [name for name, _ in pending]
    if unrun:
        note(f"not run after a failed case: {', '.join(unrun)}")
    return results, errors, unrun + unplaced


# =============================================================================
# Reset test in Icarus
# =============================================================================

def reset_unknowns(output):
    """The count that the reset testbench prints; anything else fails."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise LogicBenchError("the reset testbench printed no single reset_unknowns line")
    return int(found[0])


def reset_test(folder, rtl=cosim.RTL, bench=RESET_BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not installed")
    image = folder / "logic_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                              + [str(path) for path in cosim.sources(rtl)[:-1]]
                              + [str(bench)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed; see {folder}/compile.log")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicBenchError(f"vvp exited {ran.returncode}; see {folder}/run.log")
    for line in ran.stdout.splitlines():
        if line.startswith("unknown:"):
            note(line)
    return reset_unknowns(ran.stdout)


# =============================================================================
# Main
# =============================================================================

def time_points(log):
    """Time points of one model run, from its ngspice log."""
    try:
        found = re.findall(r"^No\. of Data Rows : (\d+)", Path(log).read_text(errors="replace"),
                           re.M)
    except OSError as error:
        raise LogicBenchError(f"no model log to count time points: {error}") from None
    if not found:
        raise LogicBenchError(f"{log}: no count of time points")
    return int(found[-1])


def main():
    loopbench.yield_to_loop()
    state = loopbench.environment()
    state["cost"] = {"cpu": 0.0}
    folder = Path(state["dir"])
    broken = []

    try:
        logic = loopbench.read_package(loopbench.PACKAGE, COUNTED)
    except loopbench.BenchError as error:
        sys.exit(f"logicbench: {error}")

    try:
        unknowns = reset_test(folder / "reset")
    except LogicBenchError as error:
        note(f"reset test: {error}")
        unknowns = None
        broken.append("reset")

    try:
        library = cosim.build(folder / "logic")
        # the logic is judged around the fit through bands 0 and 15, with no
        # lock band measured again
        params = model.fit(state, parallel=PARALLEL, targets=())
    except (cosim.CosimError, model.ModelError, OSError, ValueError) as error:
        sys.exit(f"logicbench: {error}")
    note(f"fit: {state['cost']['cpu']:.1f} s of CPU")

    chosen = runs(params, logic)
    f_source = chosen[SOURCE_RUN]["f_ref"]
    followers = {}

    def place(result):
        followers.update(follower_runs(result, f_source, logic))
        return followers

    follow = (SOURCE_RUN, FOLLOWER_RUNS, place)
    verdicts = {}

    def passes(run, result):
        case = chosen.get(run) or followers.get(run)
        every = True
        for name in (name for name in CASES if run_of(name) == run):
            if result is None:
                verdicts[name] = (False, {})
                every = False
                continue
            try:
                seen_case, seen = views(name, case, result, logic)
                passed, figures = judge(name, seen_case, seen, params, logic)
            except (LogicBenchError, loopbench.BenchError, ValueError, KeyError,
                    TypeError) as error:
                note(f"{name}: cannot judge ({error})")
                passed, figures = False, {}
            figures["cpu_s"] = result["cpu_s"]
            verdicts[name] = (passed, figures)
            every = every and passed
        return every

    # the first failed run ends the bench, and the cases not run count as failed
    results, errors, unrun = run_cases(params, chosen, library, folder / "cases", follow,
                                       passes)

    failures = 0
    for name in CASES:
        if run_of(name) in errors:
            broken.append(name)
        passed, figures = verdicts.get(name, (False, {}))
        if name not in verdicts:
            note(f"{name}: not run")
        failures += 0 if passed else 1
        print(f"case_{name} = {int(passed)}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}" if isinstance(value, float)
                  else f"{name}_{key} = {value}")

    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"fit_cpu_s = {state['cost']['cpu']:.1f}")
    print(f"runs = {len(results)}")
    print(f"time_points = {sum(time_points(folder / 'cases' / run / 'model' / 'ngspice.log') for run in results)}")
    print(f"runs_cpu_s = {sum(result['cpu_s'] for result in results.values()):.1f}")

    # the case workers have been joined, so their simulators count here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if broken:
        sys.exit(f"logicbench: no result from {', '.join(broken)}")


if __name__ == "__main__":
    main()
