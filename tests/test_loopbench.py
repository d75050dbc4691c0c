# =============================================================================
# test_loopbench.py: loop bench figures, windows and logic constants
# =============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tildar import loopbench as bench

VDD = 0.7
STEP = 2e-12
CLOSE = 5.6e-9
CASES = Path(__file__).resolve().parent / "cases"
TIMES = bench.timeline(CLOSE, 1.0, 1.0)


# =============================================================================
# Synthesised closed runs
# =============================================================================

def square(t, rises, width, edge=10e-12):
    rises = np.asarray(rises)
    rises = rises[(rises > edge) & (rises < t[-1] - width - edge)]
    knots_t = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + width - edge / 2, rises + width + edge / 2]).ravel()
    knots_v = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, np.concatenate([[0.0], knots_t]), np.concatenate([[0.0], knots_v]))


def steady(lag):
    return lambda t: np.full_like(t, lag)


def nominal_rises(stop):
    """The ref2 rises of a synthesised run, before the duty error moves them."""
    return np.arange(1, int(stop / bench.T_REF2)) * bench.T_REF2 + 0.4e-9


def synthesise(error=steady(5e-12), duty_shift=2e-12, tone=lambda t: 0.1e-12 + 0 * t,
               currents=None, free_fb=None):
    """A closed run with fb edges at ref2 + error(t), ref2 alternating by duty_shift.

    tone(t) is the peak time deviation of the output at the input frequency,
    currents maps each supply to a function of time, and free_fb = (first,
    period) replaces the fb edges by a free-running clock.
    """
    stop = TIMES["stop"] + 2e-9
    t = np.arange(0.0, stop, STEP)
    nominal = nominal_rises(stop)
    shift = np.where(np.arange(nominal.size) % 2, duty_shift, -duty_shift)
    ref2 = nominal + shift
    if free_fb is None:
        fb = nominal + error(nominal)
    else:
        first, period = free_fb
        fb = first + np.arange(-20, int(stop / period)) * period

    period = 1 / bench.F_OUT
    clock = np.arange(1, int(stop / period) - 1) * period
    clock = clock + tone(clock) * np.sin(2 * math.pi * bench.F_IN * clock)
    data = {
        "time": t,
        bench.REF2: square(t, ref2, 60e-12),
        bench.FB: square(t, fb, bench.T_REF2 / 2),
        bench.CLK: square(t, clock, period / 2),
        bench.VCTRL: np.full_like(t, 0.3),
        bench.C1: np.full_like(t, 0.3),
    }
    currents = currents or {"vdd_ana": lambda t: np.full_like(t, -1e-3)}
    for name in bench.SUPPLIES:
        data[f"i(v{name})"] = currents.get(name, lambda t: np.zeros_like(t))(t)
    return data


def evaluate(data):
    return bench.figures({"vdd": VDD}, data, TIMES)


def with_step(lag=5e-12, decay=20e-9):
    """Settled error, then the 30 ps step decaying with the given time constant."""
    def error(t):
        after = np.clip(t - TIMES["step_at"], 0, None)
        return lag + np.where(t > TIMES["step_at"],
                              bench.PHASE_STEP * np.exp(-after / decay), 0.0)
    return error


@pytest.fixture(scope="module")
def locked():
    return evaluate(synthesise(error=with_step()))


def test_phase_error_is_the_worst_lag(locked):
    result, _ = locked
    assert result["phase_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["phase_error_signed_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["static_offset_ps"] == pytest.approx(5.0, abs=0.05)


def test_leading_feedback_prints_magnitude():
    result, _ = evaluate(synthesise(error=steady(-5e-12)))
    assert result["phase_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["phase_error_signed_ps"] == pytest.approx(-7.0, abs=0.05)
    assert result["static_offset_ps"] == pytest.approx(-5.0, abs=0.05)


def test_input_spur_from_output_edges(locked):
    result, _ = locked
    beta = 2 * math.pi * 0.1e-12 * bench.F_OUT
    assert result["spur_input_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert result["spur_reference_dbc"] < result["spur_input_dbc"] - 20


def test_step_lands_positive_and_decays(locked):
    result, traces = locked
    assert result["step_landed_ps"] == pytest.approx(30.0, abs=1.5)
    # what is left is the decay at the last 8 ref2 rises of the step window
    nominal = nominal_rises(TIMES["stop"] + 2e-9)
    window = nominal[(nominal > TIMES["step_at"]) & (nominal < TIMES["stop"] - bench.T_REF2)]
    left = bench.PHASE_STEP * np.exp(-(window[-8:] - TIMES["step_at"]) / 20e-9)
    assert result["step_left_ps"] == pytest.approx(float(np.mean(left)) * 1e12, abs=0.2)
    step = traces["step"]
    # timed from the first stepped ref2 edge, then one ref2 period apart
    assert step[0, 1] == 0.0
    assert step[1, 1] == pytest.approx(bench.T_REF2, rel=0.01)
    assert step[0, 2] == pytest.approx(bench.PHASE_STEP, abs=3e-12)


def test_settled_loop_settles_at_once(locked):
    result, _ = locked
    assert result["settle_ns"] == 0.0


def test_missing_vector_fails():
    data = synthesise()
    del data[bench.FB]
    with pytest.raises(KeyError):
        evaluate(data)


def test_short_record_fails():
    data = synthesise()
    keep = data["time"] < TIMES["stop"] - 10e-9
    with pytest.raises(bench.BenchError):
        evaluate({name: values[keep] for name, values in data.items()})


# =============================================================================
# Windows: error, settling, power and spur
# =============================================================================

def decaying(start, tau, lag=5e-12):
    def error(t):
        return lag + start * np.exp(-np.clip(t - CLOSE, 0, None) / tau)
    return error


def test_error_window_skips_the_closing_transient():
    result, _ = evaluate(synthesise(error=decaying(200e-12, 20e-9)))
    assert result["phase_error_ps"] == pytest.approx(7.0, abs=0.05)


def test_settling_time_of_decaying_error():
    # 200 ps * exp(-x / 20 ns) falls to the 3 ps band at x = 84.0 ns
    result, _ = evaluate(synthesise(error=decaying(200e-12, 20e-9)))
    expected = 20 * math.log(200 / 3)
    assert result["settle_ns"] == pytest.approx(expected, abs=2 * bench.T_REF2 * 1e9)


def test_unsettled_loop_reads_unsettled():
    def ringing(t):
        return 5e-12 + 10e-12 * np.sin(2 * math.pi * (t - CLOSE) / 40e-9)

    result, _ = evaluate(synthesise(error=ringing))
    assert math.isinf(result["settle_ns"])


def test_power_of_all_supplies_over_the_error_window():
    def segmented(window_amps):
        def current(t):
            amps = np.full_like(t, -20e-3)
            amps[(t >= TIMES["window_start"]) & (t < TIMES["step_at"])] = -window_amps
            return amps
        return current

    amps = {"vdd_ana": 1e-3, "vdd_vco": 2e-3, "vdd_dig": 3e-3, "vdd_buf": 4e-3}
    result, _ = evaluate(synthesise(currents={name: segmented(value)
                                              for name, value in amps.items()}))
    assert result["power_mw"] == pytest.approx(10e-3 * VDD * 1e3, rel=2e-3)


def test_spur_window_skips_settling_and_step():
    def outside(t):
        return np.where((t < TIMES["window_start"]) | (t > TIMES["step_at"]), 2e-12, 0.0)

    result, _ = evaluate(synthesise(tone=outside))
    assert result["spur_input_dbc"] < -70


# =============================================================================
# A dead loop: fb runs free from the same start
# =============================================================================

@pytest.mark.parametrize("frequency_error", [0.03, -0.005, 1e-5, -1e-5])
def test_free_running_feedback_fails_the_row(frequency_error):
    first = CLOSE + bench.CLOSE_LEAD + bench.PHASE_START
    period = bench.T_REF2 / (1 + frequency_error)
    result, _ = evaluate(synthesise(free_fb=(first, period)))
    assert result["phase_error_ps"] > 25


# =============================================================================
# Reference source
# =============================================================================

def test_reference_edges_period_duty_and_step():
    step_at = 20.3e-9
    edges = np.array(bench.reference_edges(0.25e-9, 40e-9, step_at, 30e-12))
    rises, falls = edges[0::2], edges[1::2]
    assert np.all(np.diff(edges) > bench.EDGE)
    assert falls[0] - rises[0] == pytest.approx(bench.DUTY * bench.T_IN)
    before = rises[rises < step_at]
    after = rises[rises > step_at]
    assert np.diff(before) == pytest.approx(np.full(before.size - 1, bench.T_IN))
    assert after[0] - before[-1] == pytest.approx(bench.T_IN - 30e-12)


def test_reference_source_times_increase():
    text = bench.reference_source(VDD, 0.0, 10e-9)
    body = text.split("pwl(")[1].rsplit(")", 1)[0]
    numbers = [float(word) for word in body.split() if word != "+"]
    times = np.array(numbers[0::2])
    assert np.array(numbers[1::2]).max() == VDD
    assert np.all(np.diff(times) > 0)


# =============================================================================
# Logic constants and rules
# =============================================================================

def test_package_constants():
    logic = bench.read_package(bench.PACKAGE)
    assert logic["BAND_BITS"] == 4 and logic["TRIM_BITS"] == 6
    assert (logic["TRIM_MIN"], logic["TRIM_MAX"]) == (1, 63)
    assert (logic["SEARCH_SETTLE"], logic["SEARCH_COUNT"]) == (8, 32)
    assert (logic["NEIGHBOUR_SETTLE"], logic["NEIGHBOUR_COUNT"]) == (8, 32)
    assert (logic["GAIN_SETTLE"], logic["GAIN_COUNT"]) == (8, 160)


def test_trim_constant_from_the_design():
    # 2 pi / 25 * 4 * 160 * (24 kOhm / 5 kOhm) / 0.234375 = 3294.2
    logic = bench.read_package(bench.PACKAGE)
    exact = 2 * math.pi / 25 * 4 * logic["GAIN_COUNT"] * (24e3 / 5e3) / 0.234375
    assert logic["TRIM_CONSTANT"] == round(exact)


@pytest.mark.parametrize("case, words", [
    ("pkg_missing.sv", "no constant TRIM_CONSTANT"),
    ("pkg_garbled.sv", "GAIN_COUNT"),
    ("pkg_unknown.sv", "not a number"),
    ("pkg_absent.sv", "cannot read"),
])
def test_bad_package_fails(case, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.read_package(CASES / case)


@pytest.mark.parametrize("difference, code", [
    (76, 13),     # 988 / 76 = 13.0
    (152, 7),     # 6.5 rounds up
    (153, 6),     # 6.46
    (92, 11),     # 10.74
    (10, 63),     # 98.8 clips
    (2000, 1),    # 0.49 clips
])
def test_trim_rule(difference, code):
    assert bench.trim_rule(988, difference, 1, 63) == code


@pytest.mark.parametrize("difference", [0, -5])
def test_trim_rule_without_slope_fails(difference):
    with pytest.raises(bench.BenchError):
        bench.trim_rule(988, difference, 1, 63)


@pytest.mark.parametrize("frequency, cycles, count", [
    (bench.F_OUT, 32, 128),
    (bench.F_OUT * (1 - 1e-6), 32, 127),
    (bench.F_OUT * 1.01, 32, 129),
    (bench.F_OUT * 0.99, 128, 506),
])
def test_window_count(frequency, cycles, count):
    assert bench.window_count(frequency, cycles) == count


def test_search_and_neighbour(monkeypatch):
    # band 0 fastest; 5.0 GHz lies between bands 6 and 7, nearer 7
    middle = {band: bench.F_OUT * (1.30 - 0.05 * band) for band in range(16)}
    middle[6], middle[7] = bench.F_OUT * 1.03, bench.F_OUT * 0.99
    visited = []

    def preset_run(state, band, preset):
        visited.append((band, preset))
        offset = {"middle": 0.0, "low": -0.06, "high": 0.06}[preset]
        return middle[band] + offset * bench.F_OUT

    monkeypatch.setattr(bench, "preset_run", preset_run)
    state = {"logic": bench.read_package(bench.PACKAGE),
             "presets": {"low": 0.25, "middle": 0.31, "high": 0.37}}
    bench.calibrate(state)
    assert [band for band, preset in visited if preset == "middle"] == [8, 4, 6, 7]
    assert state["band"] == 7
    # 640 * 0.12 = 76.8 of difference, floors 0.93 * 640 = 595.2 and 1.05 * 640 = 672
    assert (state["count_low"], state["count_high"], state["difference"]) == (595, 672, 77)
    # 3294 / 77 = 42.8
    assert state["trim"] == 43


# =============================================================================
# The package compiles
# =============================================================================

def test_package_compiles_in_icarus(tmp_path):
    tool = shutil.which("iverilog")
    if tool is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "trim.vvp"
    subprocess.run([tool, "-g2012", "-o", image, bench.PACKAGE, CASES / "trim_check.sv"],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", image], check=True, capture_output=True,
                            text=True).stdout
    printed = dict(line.split() for line in output.splitlines() if line[:1].isdigit())
    logic = bench.read_package(bench.PACKAGE)
    assert len(printed) == 6
    for difference, code in printed.items():
        assert int(code) == bench.trim_rule(logic["TRIM_CONSTANT"], int(difference),
                                            logic["TRIM_MIN"], logic["TRIM_MAX"])


def test_package_lints_in_verilator(tmp_path):
    tool = shutil.which("verilator")
    if tool is None:
        pytest.fail("verilator is not installed")
    subprocess.run([tool, "--lint-only", "--Mdir", tmp_path, bench.PACKAGE],
                   check=True, capture_output=True, text=True)


# =============================================================================
# Model on the same phase step
# =============================================================================

def linear_step(times, icp, kvco=5e9):
    return bench.stepfit.loopcalc.error_step_response(times, icp, kvco, 5e3, 7.2e-12, 115e-15)


def fake_fit(params):
    import threading
    fitting = {"state": {"dir": "unused"}, "params": params}
    fitting["thread"] = threading.Thread(target=lambda: None)
    fitting["thread"].start()
    return fitting


POINT = {"r": 5e3, "c1": 7.2e-12, "c2": 115e-15, "delay": 0.0, "sampling": 0.0}


@pytest.mark.parametrize("model_icp, low, high", [
    (50e-6, 0.0, 1.0),       # the same loop
    (100e-6, 80.0, 100.0),   # twice the gain: fc rises by about 90%
    (25e-6, 40.0, 60.0),     # half the gain: fc falls by about 49%
])
def test_model_agreement(monkeypatch, tmp_path, model_icp, low, high):
    # ref2 comparisons every 0.8 ns for 100 ns after a 30 ps advance
    times = np.arange(1, 128) * 0.8e-9
    transistor = bench.PHASE_STEP * linear_step(times, 50e-6)
    modelled = bench.PHASE_STEP * linear_step(times, model_icp)
    monkeypatch.setattr(bench.model, "step_response", lambda *args, **kw: {
        "time": times.tolist(), "error": modelled.tolist(), "vctrl": 0.3, "offset": 0.0})
    monkeypatch.setattr(bench.model, "loop_point", lambda *args, **kw: POINT)
    state = {"band": 2, "trim": 30, "dir": str(tmp_path)}
    traces = {"step": np.column_stack([times, times, transistor])}
    figures = bench.model_agreement(state, fake_fit({}), {"vctrl_settled_v": 0.3,
                                                         "static_offset_ps": 0.0}, traces)
    assert low <= figures["step_error_pct"] <= high


@pytest.mark.parametrize("model_offset, static, difference", [
    (3e-12, -2.5, 5.5),      # the model settles late, the transistors early
    (-2.5e-12, 3.0, 5.5),    # the other way round
    (1e-12, 1.0, 0.0),
])
def test_offset_difference(monkeypatch, tmp_path, model_offset, static, difference):
    times = np.arange(1, 128) * 0.8e-9
    step = bench.PHASE_STEP * linear_step(times, 50e-6)
    monkeypatch.setattr(bench.model, "step_response", lambda *args, **kw: {
        "time": times.tolist(), "error": step.tolist(), "vctrl": 0.3, "offset": model_offset})
    monkeypatch.setattr(bench.model, "loop_point", lambda *args, **kw: POINT)
    state = {"band": 2, "trim": 30, "dir": str(tmp_path)}
    traces = {"step": np.column_stack([times, times, step])}
    figures = bench.model_agreement(state, fake_fit({}), {"vctrl_settled_v": 0.3,
                                                         "static_offset_ps": static}, traces)
    assert figures["offset_difference_ps"] == pytest.approx(difference, abs=1e-6)


def test_model_agreement_fit_failure():
    import threading
    fitting = {"state": {"dir": "unused"}, "error": RuntimeError("ring_b00: ngspice exited 1")}
    fitting["thread"] = threading.Thread(target=lambda: None)
    fitting["thread"].start()
    with pytest.raises(bench.BenchError, match="model fit"):
        bench.model_agreement({}, fitting, {}, {})


# -----------------------------------------------------------------------------
# Closing preset
# -----------------------------------------------------------------------------
CLOSING = {"FB_PER_CYCLE": 4, "SEARCH_COUNT": 32}


@pytest.mark.parametrize("middle, preset", [
    (120.0, "low"),    # slow at the middle preset: the target lies above it
    (136.0, "high"),   # fast: the target lies below
    (127.9, "low"),
    (128.0, "high"),
])
def test_closing_preset(middle, preset):
    assert bench.closing_preset(middle, CLOSING) == preset


# -----------------------------------------------------------------------------
# Reference delay steps of the closing alignment
# -----------------------------------------------------------------------------

def test_first_delay_step_is_one_for_one():
    assert bench.next_delay_step([(100e-12, 37e-12)]) == pytest.approx(7e-12)
    assert bench.next_delay_step([(100e-12, 22e-12)]) == pytest.approx(-8e-12)


def test_later_delay_step_is_a_secant():
    # phase falls 2 ps a ps of delay, so the one-for-one step overshoots
    tried = [(100e-12, 37.35e-12), (107.35e-12, 22.65e-12)]
    step = bench.next_delay_step(tried)
    assert step == pytest.approx(-3.675e-12)
    assert 22.65e-12 - 2.0 * step == pytest.approx(30e-12)


def test_delay_step_across_the_wrap():
    period = bench.T_IN
    tried = [(period - 2e-12, 40e-12), (3e-12, 35e-12)]
    # 5 ps of delay across the wrap moved the phase by -5 ps
    assert bench.next_delay_step(tried) == pytest.approx(5e-12)


def test_flat_secant_falls_back_and_steps_are_held():
    tried = [(100e-12, 40e-12), (110e-12, 40e-12)]
    assert bench.next_delay_step(tried) == pytest.approx(10e-12)
    far = [(100e-12, 30e-12 + bench.T_IN)]
    assert bench.next_delay_step(far) == pytest.approx(0.25 * bench.T_IN)


# =============================================================================
# Run folders of benches/loop.sp
# =============================================================================

def run_state(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    state = {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"),
             "netlist": str(tmp_path / "cells.spice"), "root": str(bench.DECK.parent.parent),
             "vdd": VDD, "band": 9, "trim": 35, "track": 1, "preset": 2, "close_at": None,
             "ref_delay": 0.2e-9}
    state.update(changes)
    return state


def params_of(folder):
    values = {}
    for line in (folder / "params.inc").read_text().splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split("=")
            values[name.strip()] = float(value)
    return values


def test_run_folder_holds_the_controls_msb_first(tmp_path):
    folder = tmp_path / "run"
    bench.prepare(run_state(tmp_path), folder, 8e-9, 0.25, 0.31)
    values = params_of(folder)
    # band 9 = 1001, trim 35 = 100011, preset 2 = high (sel1 set)
    assert [values[f"band{k}"] for k in (3, 2, 1, 0)] == [1, 0, 0, 1]
    assert [values[f"trim{k}"] for k in (5, 4, 3, 2, 1, 0)] == [1, 0, 0, 0, 1, 1]
    assert (values["preset_sel1"], values["preset_sel0"]) == (1, 0)
    assert (values["vctrl_start"], values["c1_start"]) == (0.25, 0.31)
    # a run that never closes has its closing beyond its end
    assert values["close_at"] > values["stop"] == 8e-9
    for name in ("loop.sp", "corner.spice", "cells.spice", "core.spice", "supply_drive.inc"):
        assert (folder / name).is_symlink()
    assert "generated by" in (folder / "reference.inc").read_text().splitlines()[0]


def test_run_folder_closes_where_the_state_says(tmp_path):
    folder = tmp_path / "run"
    bench.prepare(run_state(tmp_path, close_at=5.3e-9), folder, 8e-9, 0.25, 0.25)
    assert params_of(folder)["close_at"] == 5.3e-9


def test_run_folder_without_its_header_fails(tmp_path):
    state = run_state(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(bench.BenchError):
        bench.prepare(state, tmp_path / "run", 8e-9, 0.25, 0.25)


def test_deck_saves_what_the_bench_reads():
    text = bench.DECK.read_text().lower()
    for vector in bench.SAVED[1:]:
        assert text.count(vector.lower()) >= 2, vector
