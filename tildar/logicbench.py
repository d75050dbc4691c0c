# =============================================================================
# logicbench.py: tildar_ctrl closed around the model
# =============================================================================

import math
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from tildar import cosim, loopbench, loopcalc, model

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
PARALLEL = 3

# fb periods of the stage-delay cases, at the case's reference
STAGE_HALF = 0.5
STAGE_LATE = 0.9

LOCK_LIMIT = 5e-6
BANDWIDTH_LOW = 1 / 40
BANDWIDTH_HIGH = 1 / 20
RELATIVE_GAINS = {"gain_low": 0.6, "gain_high": 1.5}

# Sync stages between the watchdog and the lock output, in fb16 cycles
WATCHDOG_SLACK = 4

# A window count may read one above or below the exact fb periods it holds
COUNT_SLACK = 1.0

COUNTED = ("SEARCH_COUNT", "GAIN_COUNT", "BAND_BITS", "FB_PER_CYCLE", "TRIM_CONSTANT",
           "TRIM_MIN", "TRIM_MAX", "WATCHDOG_CYCLES", "RING_START_TRIES")


class LogicBenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# =============================================================================
# Cases
# =============================================================================

def cases(f_high=625e6, f_low=312.5e6):
    """{name: case} with run lengths counted in reference cycles."""
    fb_period = 1 / (2 * f_high)
    return {
        "lock_625":       {"f_ref": f_high, "stop": 1450 / f_high},
        "lock_312":       {"f_ref": f_low, "stop": 1400 / f_low},
        "range_150":      {"f_ref": 150e6, "stop": 1100 / 150e6},
        "range_700":      {"f_ref": 700e6, "stop": 1500 / 700e6},
        "slow_ring":      {"f_ref": f_high, "stop": 1560 / f_high, "slow_after_close": 0.96},
        "dead_pump":      {"f_ref": f_high, "stop": 1560 / f_high, "dead_pump": True},
        "reference_loss": {"f_ref": f_high, "stop": 1500 / f_high, "ref_stop": 1400 / f_high},
        "gain_low":       {"f_ref": f_high, "stop": 1200 / f_high,
                           "relative_gain": RELATIVE_GAINS["gain_low"]},
        "gain_high":      {"f_ref": f_high, "stop": 1200 / f_high,
                           "relative_gain": RELATIVE_GAINS["gain_high"]},
        "stage_half":     {"f_ref": f_high, "stop": 1450 / f_high,
                           "stage_delay": STAGE_HALF * fb_period},
        "stage_late":     {"f_ref": f_high, "stop": 1450 / f_high,
                           "stage_delay": STAGE_LATE * fb_period},
        "ring_dead":      {"f_ref": f_high, "stop": 300 / f_high, "ring_dead": True},
    }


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


def bandwidth_ratio(params, trim, relative_gain, band, f_ref, vctrl):
    """Unity-gain frequency over ref2 of the trimmed loop, tracking on."""
    filt = params["filter"]
    icp = model.pump_current(params, trim, vctrl, track=True) * model.charge_gain(params)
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


def locked(result, limit=LOCK_LIMIT):
    final = result["final"]
    return (final["lock"] == 1 and final["search_fail"] == 0 and final["ring_fail"] == 0
            and result["lock_time"] is not None and result["lock_time"] < limit)


def judge(name, case, result, params, logic):
    """(passed, {figure: value}) of one case."""
    final = result["final"]
    figures = {}
    f_ref = case["f_ref"]
    frequencies = [model.ring_frequency(params, band, params["presets"]["middle"])
                   for band in range(2 ** logic["BAND_BITS"])]

    if name in ("lock_625", "lock_312", "stage_half", "stage_late"):
        bands = expected_bands(frequencies, f_ref, logic)
        passed = locked(result) and final["band"] in bands
        if passed:
            difference = gain_difference(params, final["band"], f_ref, logic)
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
        # either outcome, but a lock must be a real one and the run must end in one
        figures["lock"] = int(final["lock"] == 1)
        figures["search_fail"] = int(final["search_fail"] == 1)
        if final["lock"] == 1:
            return locked(result) and final["search_fail"] == 0, figures
        return final["search_fail"] == 1 and never_locked(result), figures

    if name in ("slow_ring", "dead_pump"):
        figures["closings"] = len(rose(result["events"]["cp_en"]))
        return never_locked(result) and figures["closings"] > 0, figures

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


def run_cases(params, chosen, library, folder):
    results, errors = {}, {}
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {}
        for name, case in chosen.items():
            full = dict(case, cosim=str(library), osc_file=params["osc_file"])
            futures[name] = pool.submit(run_one, name, params, full, Path(folder) / name)
        for name, future in futures.items():
            # any failure of a run counts against its case and fails the bench
            try:
                _, results[name] = future.result()
            except Exception as error:
                errors[name] = f"{type(error).__name__}: {error}"
                note(f"{name}: {errors[name]}")
    return results, errors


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

def main():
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
        params = model.fit(state, parallel=PARALLEL)
    except (cosim.CosimError, model.ModelError, OSError, ValueError) as error:
        sys.exit(f"logicbench: {error}")
    note(f"fit: {state['cost']['cpu']:.1f} s of CPU")

    chosen = cases()
    results, errors = run_cases(params, chosen, library, folder / "cases")

    failures = 0
    for name, case in chosen.items():
        if name in errors:
            passed, figures = False, {}
            broken.append(name)
        else:
            try:
                passed, figures = judge(name, case, results[name], params, logic)
            except (LogicBenchError, loopbench.BenchError, ValueError, KeyError,
                    TypeError) as error:
                note(f"{name}: cannot judge ({error})")
                passed, figures = False, {}
            figures["cpu_s"] = results[name]["cpu_s"]
        failures += 0 if passed else 1
        print(f"case_{name} = {int(passed)}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}" if isinstance(value, float)
                  else f"{name}_{key} = {value}")

    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"fit_cpu_s = {state['cost']['cpu']:.1f}")

    # the case workers have been joined, so their simulators count here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if broken:
        sys.exit(f"logicbench: no result from {', '.join(broken)}")


if __name__ == "__main__":
    main()
