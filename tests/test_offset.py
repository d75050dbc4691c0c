# =============================================================================
# test_offset.py: offset bench readings, netlist rewriting and checks
# =============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tildar import offsetbench as bench
from tildar.loopbench import BenchError, T_IN, T_REF2, read_package, PACKAGE

CASES = Path(__file__).resolve().parent / "cases" / "offset"
FIRST = 0.5e-9


# =============================================================================
# Phase and charge of each input cycle
# =============================================================================

def edges(error, cycles=6, duty_shift=8e-12, first=FIRST):
    """ref2 rises after each reference edge, the second duty_shift early; fb lags by error."""
    rising = first + 40e-12 + np.arange(cycles) * T_IN
    ref2 = np.sort(np.concatenate([rising, rising + T_REF2 - duty_shift]))
    nominal = np.sort(np.concatenate([rising, rising + T_REF2]))
    fb = nominal - duty_shift / 2 + error
    return ref2, fb


@pytest.mark.parametrize("error", [5e-12, -7e-12, 0.0])
def test_pair_phases_known_answer(error):
    ref2, fb = edges(error)
    phases = bench.pair_phases(ref2, fb, bench.samples(FIRST, 5))
    assert phases == pytest.approx(np.full(5, error), abs=1e-16)


def test_pair_phases_cancel_the_duty_and_keep_the_sign():
    ref2, fb = edges(3e-12, duty_shift=20e-12)
    phases = bench.pair_phases(ref2, fb, bench.samples(FIRST, 5))
    assert phases == pytest.approx(np.full(5, 3e-12), abs=1e-16)
    ref2, fb = edges(-3e-12, duty_shift=20e-12)
    assert bench.pair_phases(ref2, fb, bench.samples(FIRST, 5))[0] == pytest.approx(-3e-12)


def test_pair_phases_fail_on_a_missing_rise_or_far_from_lock():
    ref2, fb = edges(0.0)
    with pytest.raises(BenchError):
        bench.pair_phases(np.delete(ref2, 3), fb, bench.samples(FIRST, 5))
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, fb + 0.3 * T_REF2, bench.samples(FIRST, 5))
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, [], bench.samples(FIRST, 5))
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, fb, bench.samples(FIRST, 5)[::-1])


def test_samples_open_each_cycle_before_its_rising_edge():
    bounds = bench.samples(FIRST, 3)
    assert bounds == pytest.approx(FIRST + np.arange(4) * T_IN - bench.SAMPLE_BEFORE)
    late = bench.samples(FIRST + 3 * T_IN, 1)
    assert late[0] == pytest.approx(bounds[0])
    early = bench.samples(0.1e-9, 1)
    assert early[0] == pytest.approx(0.1e-9 + T_IN - bench.SAMPLE_BEFORE)


def test_pair_charges_known_answer():
    times = np.linspace(0.0, 10e-9, 1001)
    node_c1 = 0.3 + 2e3 * times
    vctrl = node_c1 + 1e-3
    bounds = np.array([1e-9, 2.6e-9, 4.2e-9])
    charges = bench.pair_charges(times, vctrl, node_c1, bounds, 7.2e-12, 0.1e-12)
    assert charges == pytest.approx(np.full(2, 7.3e-12 * 2e3 * 1.6e-9), rel=1e-9)


def test_pair_charges_fail_outside_the_record():
    times = np.linspace(0.0, 4e-9, 101)
    with pytest.raises(BenchError):
        bench.pair_charges(times, times, times, np.array([1e-9, 5e-9]), 1e-12, 1e-13)


def test_zero_charge_known_answer_and_sign():
    assert bench.zero_charge(-30e-12, -1.5e-15, 30e-12, 1.5e-15) == pytest.approx(0.0, abs=1e-18)
    assert bench.zero_charge(-20e-12, -3e-15, 40e-12, 1e-15) == pytest.approx(25e-12)
    assert bench.zero_charge(40e-12, 1e-15, -20e-12, -3e-15) == pytest.approx(25e-12)
    with pytest.raises(BenchError):
        bench.zero_charge(-30e-12, 1.5e-15, 30e-12, -1.5e-15)
    with pytest.raises(BenchError):
        bench.zero_charge(10e-12, 1e-15, 10e-12, 2e-15)


def closed_record(phase, charge, cycles):
    """A closed run whose cycles hold phase and give charge each, C1 only."""
    ref2, fb = edges(phase, cycles=cycles + 1)
    times = np.linspace(0.0, FIRST + (cycles + 1) * T_IN, 4001)
    bounds = bench.samples(FIRST, cycles)
    node_c1 = 0.3 + np.interp(times, bounds, charge / 7.2e-12 * np.arange(cycles + 1))
    data = {"time": times, bench.VCTRL: node_c1, bench.C1: node_c1}
    return data, ref2, fb


def test_closed_error_moves_the_phase_by_the_charge_over_the_gain():
    cycles = bench.CLOSED_SETTLE + bench.CLOSED_MEASURE
    state = {"caps": (7.2e-12, 0.0)}
    data, ref2, fb = closed_record(10e-12, 0.12e-15, cycles)
    error, measured, change = bench.closed_error(state, data, ref2, fb, FIRST, 60e-6)
    assert measured == pytest.approx(10e-12, abs=1e-16)
    assert error == pytest.approx(8e-12, abs=1e-15)
    assert change == pytest.approx(0.0, abs=1e-15)
    data, ref2, fb = closed_record(10e-12, -0.12e-15, cycles)
    assert bench.closed_error(state, data, ref2, fb, FIRST, 60e-6)[0] == pytest.approx(12e-12)
    with pytest.raises(BenchError):
        bench.closed_error(state, data, ref2, fb, FIRST, 0.0)


# =============================================================================
# Run logs
# =============================================================================

def test_reached_reads_every_tag():
    log = (CASES / "batch_good.log").read_text()
    bench.reached(log, ["open_nominal", "open_seed_01"], 1.114e-8)


@pytest.mark.parametrize("case", ["batch_short.log", "batch_missing.log"])
def test_reached_fails_on_a_short_or_missing_run(case):
    log = (CASES / case).read_text()
    with pytest.raises(BenchError):
        bench.reached(log, ["open_nominal", "open_seed_01"], 1.114e-8)


def test_unfinished_names_only_the_runs_that_stopped_short():
    tags = ["open_nominal", "open_seed_01"]
    assert bench.unfinished((CASES / "batch_good.log").read_text(), tags, 1.114e-8) == []
    assert bench.unfinished((CASES / "batch_short.log").read_text(), tags, 1.114e-8) \
        == ["open_seed_01"]
    assert bench.unfinished((CASES / "batch_missing.log").read_text(), tags, 1.114e-8) \
        == ["open_seed_01"]


def test_reached_fails_on_a_tag_not_in_the_log_or_a_later_stop():
    log = (CASES / "batch_good.log").read_text()
    with pytest.raises(BenchError):
        bench.reached(log, ["open_seed_02"], 1.114e-8)
    with pytest.raises(BenchError):
        bench.reached(log, ["open_nominal"], 1.12e-8)


def test_stops_lie_on_the_grid_that_the_echo_holds():
    for first in (0.2e-9, 0.9e-9, 1.5e-9):
        for stop in (bench.open_stop(first), bench.closed_stop(first)):
            assert float(f"{stop:.5e}") == pytest.approx(stop, rel=1e-12)
            assert stop >= bench.samples(first, 1)[0]


# =============================================================================
# Statistics over seeds
# =============================================================================

@pytest.mark.parametrize("errors", [[3e-12, -7e-12, 1e-12], [-7e-12, 1e-12, 3e-12],
                                    [1e-12, 3e-12, -7e-12]])
def test_worst_is_the_largest_magnitude_in_any_order(errors):
    stats = bench.statistics(errors)
    assert stats["worst"] == pytest.approx(7e-12)
    assert errors[stats["index"]] == -7e-12


def test_worst_positive_against_smaller_negative():
    assert bench.statistics([-2e-12, 6e-12])["worst"] == pytest.approx(6e-12)
    assert bench.statistics([6e-12, -2e-12])["worst"] == pytest.approx(6e-12)


def test_mean_and_sample_sigma():
    stats = bench.statistics([1e-12, 2e-12, 3e-12, 4e-12])
    assert stats["mean"] == pytest.approx(2.5e-12)
    assert stats["sigma"] == pytest.approx(math.sqrt(5 / 3) * 1e-12)


@pytest.mark.parametrize("errors", [[], [1e-12], [1e-12, float("nan")]])
def test_statistics_fail_without_two_finite_errors(errors):
    with pytest.raises(BenchError):
        bench.statistics(errors)


# =============================================================================
# Threshold check
# =============================================================================

def subthreshold(vgs, threshold):
    return 1e-7 * np.exp((vgs - threshold) / 0.04)


def test_gate_shift_known_answer():
    vgs = np.linspace(0.0, 0.7, 71)
    assert bench.gate_shift(vgs, subthreshold(vgs, 0.25), subthreshold(vgs, 0.28)) \
        == pytest.approx(0.03, abs=1e-6)
    assert bench.gate_shift(vgs, subthreshold(vgs, 0.25), subthreshold(vgs, 0.22)) \
        == pytest.approx(-0.03, abs=1e-6)


def test_gate_shift_reads_past_a_leakage_floor_below_the_floor_voltage():
    vgs = np.linspace(0.0, 0.7, 71)
    floor = np.where(vgs < 0.05, 1e-9 * (1 + 0.1 * np.cos(200 * vgs)), 0.0)
    nominal = subthreshold(vgs, 0.25) + floor
    shifted = subthreshold(vgs, 0.28) + floor
    assert bench.gate_shift(vgs, nominal, shifted) == pytest.approx(0.03, abs=1e-4)
    bumped = shifted.copy()
    bumped[40] = bumped[42]
    with pytest.raises(BenchError):
        bench.gate_shift(vgs, nominal, bumped)


def test_gate_shift_takes_magnitudes_of_pmos_currents():
    vgs = np.linspace(0.0, 0.7, 71)
    assert bench.gate_shift(vgs, -subthreshold(vgs, 0.25), -subthreshold(vgs, 0.235)) \
        == pytest.approx(-0.015, abs=1e-6)


def test_gate_shift_fails_on_garbled_sweeps():
    vgs = np.linspace(0.0, 0.7, 71)
    nominal = subthreshold(vgs, 0.25)
    with pytest.raises(BenchError):
        bench.gate_shift(vgs[:-1], nominal, nominal)
    with pytest.raises(BenchError):
        bench.gate_shift(vgs, nominal, np.where(vgs > 0.5, 0.0, nominal))
    with pytest.raises(BenchError):
        bench.gate_shift(vgs, nominal, nominal[::-1])
    with pytest.raises(BenchError):
        bench.gate_shift(vgs, nominal, subthreshold(vgs, 0.9))


def fake_check(monkeypatch, case):
    def spice(folder, name, text, stop=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, Path(folder) / "check.txt")
        return "", 0.5
    monkeypatch.setattr(bench, "spice", spice)


def test_check_passes_the_kit_behaviour(monkeypatch, tmp_path):
    fake_check(monkeypatch, "check_kit.txt")
    shifts, cpu = bench.check_delvtrand({"header": "h", "vdd": 0.7}, tmp_path)
    assert shifts["n"] == pytest.approx(-0.03, abs=3e-4)
    assert shifts["p"] == pytest.approx(-0.03, abs=3e-4)
    assert cpu == 0.5


@pytest.mark.parametrize("case", ["check_half.txt", "check_same_sign.txt",
                                  "check_missing.txt"])
def test_check_fails_on_a_wrong_shift_or_no_sweep(monkeypatch, tmp_path, case):
    if case == "check_missing.txt":
        monkeypatch.setattr(bench, "spice", lambda folder, name, text, stop=None: ("", 0.0))
    else:
        fake_check(monkeypatch, case)
    with pytest.raises((BenchError, ValueError)):
        bench.check_delvtrand({"header": "h", "vdd": 0.7}, tmp_path)


def test_check_deck_gives_both_signs_to_both_kinds():
    text = bench.check_deck({"header": "models.spice", "vdd": 0.7})
    assert "set num_threads=1" in text
    for kind in ("nmos_rvt", "pmos_rvt"):
        lines = [line for line in text.splitlines() if f" {kind} " in line]
        assert len(lines) == 3
        assert sum("delvtrand=0.0300" in line for line in lines) == 1
        assert sum("delvtrand=-0.0300" in line for line in lines) == 1


# =============================================================================
# Netlist with mismatch
# =============================================================================

def device_lines(lines):
    return [line for line in lines if line.split() and line.split()[0][0] in "Nn"]


@pytest.mark.parametrize("fins, millivolts", [(1, 15.0), (4, 7.5), (9, 5.0), (48, 15 / math.sqrt(48))])
def test_device_sigma_is_15_mv_over_root_fins(fins, millivolts):
    line = f"Nup_out vctrl upb src_p vdd pmos_slvt l=20n nfin={fins} asej='{fins} *7.29e-16'"
    assert bench.device_sigma(line) == pytest.approx(millivolts * 1e-3, rel=1e-12)


@pytest.mark.parametrize("line", ["Nm1 d g s b nmos_rvt l=20n", "Nm1 d g s b nmos_rvt nfin=0",
                                  "Nm1 d g s b nmos_rvt nfin=2.5", ""])
def test_device_sigma_fails_without_a_whole_fin_count(line):
    with pytest.raises(BenchError):
        bench.device_sigma(line)


def test_expand_reads_includes_and_joins_continuations():
    lines = bench.expand(CASES / "netlist_top.spice")
    pfd = [line for line in lines if line.startswith("Nn1 up ref2")]
    assert len(pfd) == 1 and "nfin=2" in pfd[0]
    assert any(line.startswith(".subckt tildar_div4") for line in lines)


def test_every_block_device_is_listed_and_the_divider_none():
    listed = bench.devices(bench.expand(CASES / "netlist_top.spice"))
    assert len(listed) == 7
    assert {cell for cell, *_ in listed} == set(bench.MISMATCH_CELLS)
    assert [fins for _, _, fins, _ in listed] == [1, 4, 2, 16, 9, 25, 48]


def test_offsets_follow_the_seeded_generator_in_netlist_order():
    listed = bench.devices(bench.expand(CASES / "netlist_top.spice"))
    rng = np.random.default_rng(3)
    expected = [rng.normal(0.0, bench.SIGMA_VT / math.sqrt(fins)) for _, _, fins, _ in listed]
    assert bench.draw(listed, 3) == pytest.approx(expected, rel=1e-12)
    assert bench.draw(listed, 3) == bench.draw(listed, 3)
    assert bench.draw(listed, 3) != bench.draw(listed, 4)


def test_sigma_scales_with_one_over_root_fins(tmp_path):
    body = "\n".join(f"Nm{k} d g s b nmos_rvt l=20n nfin=4" for k in range(4000))
    (tmp_path / "wide.spice").write_text(
        f".include {CASES / 'netlist_top.spice'}\n"
        f".subckt tildar_wide d g s b\n{body}\n.ends\n")
    cells = bench.MISMATCH_CELLS + ("tildar_wide",)
    listed = bench.devices(bench.expand(tmp_path / "wide.spice"), cells=cells)
    volts = np.array(bench.draw(listed, 11))
    wide = volts[[index for index, (cell, *_) in enumerate(listed) if cell == "tildar_wide"]]
    assert np.std(wide) == pytest.approx(bench.SIGMA_VT / 2, rel=0.05)


def test_mismatch_writes_the_draws_and_zero_for_the_nominal():
    lines = bench.expand(CASES / "netlist_top.spice")
    kept, drawn = bench.mismatch(lines, 7)
    marked = [line for line in device_lines(kept) if "delvtrand=" in line]
    assert len(marked) == len(drawn) == 7
    assert not any("delvtrand" in line for line in device_lines(kept) if "ck clk" in line)
    kept, drawn = bench.mismatch(lines, None)
    assert drawn == []
    marked = [line for line in device_lines(kept) if "delvtrand=" in line]
    assert len(marked) == 7
    assert all(line.endswith(" delvtrand=0.000000e+00") for line in marked)


def test_alters_name_each_device_inside_its_instance():
    listed = bench.devices(bench.expand(CASES / "netlist_top.spice"))
    rows = bench.alters(listed, [0.001 * (k + 1) for k in range(len(listed))])
    assert rows[0] == "alter @n.xdoubler.nn1[delvtrand] = 1.000000e-03"
    assert "alter @n.xcp.nout[delvtrand] = 7.000000e-03" in rows
    assert len(rows) == len(listed)


@pytest.mark.parametrize("case", ["netlist_no_bias.spice", "netlist_no_nfin.spice",
                                  "netlist_instance.spice", "netlist_unclosed.spice",
                                  "netlist_has_delvtrand.spice",
                                  "netlist_missing_include.spice", "netlist_not_there.spice",
                                  "netlist_loose_continuation.spice"])
def test_garbled_netlists_fail(case):
    with pytest.raises(BenchError):
        bench.devices(bench.expand(CASES / case))


def test_filter_caps_follow_cap_scale():
    lines = bench.expand(CASES / "netlist_top.spice")
    assert bench.filter_caps(lines, 1.2) == pytest.approx((8.64e-12, 127.2e-15))


@pytest.mark.parametrize("case", ["netlist_garbled_cap.spice", "netlist_no_bias.spice"])
def test_filter_caps_fail_when_missing_or_garbled(case):
    with pytest.raises(BenchError):
        bench.filter_caps(bench.expand(CASES / case), 1.0)


def test_written_netlist_holds_the_ring_model(tmp_path):
    point = {"kvco": 6.9e9, "v_lock": 0.29, "c_ring": 5e-17}
    path = bench.write_netlist(tmp_path, bench.expand(CASES / "netlist_top.spice"), point)
    text = path.read_text()
    assert ".subckt tildar_ring_model vctrl fb close lag vdd vss" in text
    assert "v(close, vss)*6.900000e+09*(v(vctrl, vss) - 0.290000)" in text
    assert "1e-12*v(lag, vss)" in text
    assert text.count("delvtrand=0.000000e+00") == 7


def test_clock_input_keeps_the_inverter_and_its_fanout_gates():
    text = bench.clock_input(bench.expand(CASES / "netlist_top.spice"))
    rows = text.splitlines()
    assert rows[0] == ".subckt tildar_div4_clock clk vdd vss"
    assert "Npck ck clk vdd vdd pmos_slvt l=20n nfin=4" in rows
    assert "Nnck ck clk vss vss nmos_slvt l=20n nfin=4" in rows
    assert "Nn1_0 vss ck vss vss nmos_slvt l=20n nfin=2" in rows
    assert "Np2_0 vdd ck vdd vdd pmos_slvt l=20n nfin=3" in rows
    assert "Cwire_ck ck vss {cwire}" in rows
    assert not any(row.startswith(("Nn9_0", "Cwire_x0")) for row in rows)


def test_clock_input_fails_without_the_divider():
    with pytest.raises(BenchError):
        bench.clock_input(bench.expand(CASES / "netlist_no_bias.spice"), cell="tildar_other")


# =============================================================================
# Ring gain, band and trim
# =============================================================================

def test_lock_point_known_answer_in_any_order():
    points = [(0.25, 4.7e9), (0.31, 5.13e9), (0.37, 5.58e9)]
    kvco, volts = bench.lock_point(points)
    assert kvco == pytest.approx(0.43e9 / 0.06)
    assert volts == pytest.approx(0.25 + 0.3e9 / kvco)
    assert bench.lock_point(points[::-1]) == pytest.approx((kvco, volts))


def test_lock_point_uses_the_upper_pair_above_the_middle():
    kvco, volts = bench.lock_point([(0.25, 4.0e9), (0.31, 4.6e9), (0.37, 5.8e9)])
    assert kvco == pytest.approx(1.2e9 / 0.06)
    assert volts == pytest.approx(0.31 + 0.4e9 / kvco)


@pytest.mark.parametrize("points", [[(0.3, 5e9)], [(0.25, 5.5e9), (0.37, 4.5e9)],
                                    [(0.25, 4.5e9), (0.25, 5.5e9)]])
def test_lock_point_fails_on_bad_points(points):
    with pytest.raises(BenchError):
        bench.lock_point(points)


def test_search_band_as_the_logic():
    logic = read_package(PACKAGE)
    target = logic["FB_PER_CYCLE"] * logic["SEARCH_COUNT"]
    counts = {band: 200 - 12 * band for band in range(16)}
    band = bench.search_band(lambda trial: counts[trial], logic)
    above = [b for b in counts if counts[b] >= target]
    assert band in (max(above), max(above) + 1)
    nearest = min(counts, key=lambda b: abs(counts[b] - target))
    assert band == nearest


def test_search_band_picks_the_closer_neighbour():
    logic = read_package(PACKAGE)
    target = logic["FB_PER_CYCLE"] * logic["SEARCH_COUNT"]
    counts = {band: target + 40 - 30 * band for band in range(16)}
    counts[2] = target - 1
    counts[1] = target + 20
    assert bench.search_band(lambda trial: counts[trial], logic) == 2


# =============================================================================
# Decks and runs
# =============================================================================

STATE = {"vdd": 0.7, "header": "header.spice", "root": "/root",
         "point": {"trim": 30, "v_lock": 0.29}}


def test_batch_deck_runs_each_seed_from_a_clean_plot():
    runs = [("closed0_seed_01", ["alter @n.xcp.nout[delvtrand] = 1e-3"], 12.5),
            ("closed0_seed_02", ["alter @n.xcp.nout[delvtrand] = -2e-3"], -3.0)]
    text = bench.batch_deck(STATE, "cells.spice", FIRST, 6e-9, runs, closed=True)
    control = text.split(".control\n", 1)[1].splitlines()
    assert control[0] == "set num_threads=1"
    assert text.count("destroy all") == 2
    assert text.index("destroy all") < text.index("alter @n.xcp.nout[delvtrand] = 1e-3") \
        < text.index("alter vlag dc = 12.5000") < text.index("tran 1p")
    assert "echo \"reached closed0_seed_02 = $&tstop\"" in text
    assert "vclose close 0 1" in text and "vlag lag 0 dc 0" in text
    assert ".ic v(vctrl)=0.290000 v(xlpf.node_c1)=0.290000" in text
    for cell in bench.MISMATCH_CELLS + ("tildar_ring_model", "tildar_div4_clock"):
        assert f" {cell}" in text
    assert "vtrim4 trim4 0 0.7" in text and "vtrim0 trim0 0 0.0" in text
    assert "rref ref_src ref_in 500" in text


def test_only_a_deck_run_alone_carries_the_shunt():
    runs = [("closed0_seed_05", [], 0.0)]
    assert "rshunt" not in bench.batch_deck(STATE, "cells.spice", FIRST, 6e-9, runs, closed=True)
    text = bench.batch_deck(STATE, "cells.spice", FIRST, 6e-9, runs, closed=True, shunt=True)
    assert ".options rshunt=1e+12" in text
    assert text.index("rshunt") < text.index(".control")


def test_open_deck_holds_the_ring_and_steps_the_lag_between_cycles():
    text = bench.batch_deck(STATE, "cells.spice", FIRST, 8e-9, [("open_nominal", [], 0.0)],
                            closed=False)
    assert "vclose close 0 0" in text
    assert "alter vlag" not in text
    lag = next(line for line in text.splitlines() if line.startswith("vlag"))
    words = lag.split("pwl(")[1].rstrip(")").split()
    times, values = [float(word) for word in words[::2]], [float(word) for word in words[1::2]]
    assert values == [bench.OPEN_LAGS[0]] * 2 + [bench.OPEN_LAGS[1]]
    segment = bench.OPEN_SETTLE + bench.OPEN_MEASURE
    assert times[1] == pytest.approx(bench.samples(FIRST, segment)[-1])


def test_a_run_that_stops_short_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "* short run", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p",
        ".control", "set num_threads=1", "tran 1p 1n",
        "let tstop = time[length(time)-1]", "echo \"reached = $&tstop\"",
        ".endc", ".end"]) + "\n"
    bench.spice(tmp_path, "good", deck, 1e-9)
    with pytest.raises(BenchError):
        bench.spice(tmp_path, "short", deck, 2e-9)
    with pytest.raises(BenchError):
        bench.spice(tmp_path, "silent", deck.replace("echo", "* echo"), 1e-9)


def test_device_groups_pick_their_devices():
    from tildar import offsetgroups
    listed = [("tildar_cp", "Namp_in_upper", 10, 0), ("tildar_cp", "Nup_out", 48, 0),
              ("tildar_pfd", "Nnand_a", 2, 0), ("tildar_bias", "Nmirror", 2, 0)]
    assert offsetgroups.members(listed, "pump_amp") == {0}
    assert offsetgroups.members(listed, "pump_switches") == {1}
    assert offsetgroups.members(listed, "pfd_reset") == {2}
    assert offsetgroups.members(listed, "bias") == {3}
    assert offsetgroups.members(listed, "doubler") == set()
