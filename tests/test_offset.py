# =============================================================================
# test_offset.py: offset bench readings, netlist rewriting and checks
# =============================================================================

import math
import re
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
        bench.pair_phases(ref2, fb + 0.45 * T_REF2, bench.samples(FIRST, 5))
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, [], bench.samples(FIRST, 5))
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, fb, bench.samples(FIRST, 5)[::-1])


def test_pair_phases_read_a_lock_far_from_ref2():
    ref2, fb = edges(250e-12)
    phases = bench.pair_phases(ref2, fb, bench.samples(FIRST, 5))
    assert phases == pytest.approx(np.full(5, 250e-12), abs=1e-16)


def test_pair_phases_follow_the_period_of_the_bounds():
    period = 2 * T_IN
    rising = FIRST + 40e-12 + np.arange(4) * period
    ref2 = np.sort(np.concatenate([rising, rising + period / 2]))
    fb = ref2 + 300e-12
    bounds = bench.samples(FIRST, 3, period)
    assert bench.pair_phases(ref2, fb, bounds) == pytest.approx(np.full(3, 300e-12), abs=1e-16)
    with pytest.raises(BenchError):
        bench.pair_phases(ref2, fb, bench.samples(FIRST, 3))


def test_samples_open_each_cycle_before_its_rising_edge():
    bounds = bench.samples(FIRST, 3)
    assert bounds == pytest.approx(FIRST + np.arange(4) * T_IN - bench.SAMPLE_BEFORE)
    late = bench.samples(FIRST + 3 * T_IN, 1)
    assert late[0] == pytest.approx(bounds[0])
    early = bench.samples(0.1e-9, 1)
    assert early[0] == pytest.approx(0.1e-9 + T_IN - bench.SAMPLE_BEFORE)


@pytest.mark.parametrize("period", [T_IN, 2 * T_IN])
@pytest.mark.parametrize("first", [0.05e-9, 0.3e-9, 0.7e-9, 1.4e-9, 1.63e-9])
def test_earliest_keeps_the_alignment_and_the_first_quiet_instant(period, first):
    moved = bench.earliest(first, period)
    halves = (first - moved) / (period / 2)
    assert halves == pytest.approx(round(halves), abs=1e-9) and halves >= 0
    if first >= bench.SAMPLE_BEFORE + bench.EDGE:
        assert bench.SAMPLE_BEFORE + bench.EDGE <= moved < bench.SAMPLE_BEFORE + bench.EDGE + period / 2
    assert bench.samples(moved, 1, period)[0] > 0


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
    data = {"time": times, bench.VCTRL: node_c1, bench.C1: node_c1, bench.DUMMY: node_c1 + 2e-3}
    return data, ref2, fb


def test_closed_error_moves_the_phase_by_the_charge_over_the_gain():
    cycles = bench.CLOSED_SETTLE + bench.CLOSED_MEASURE
    state = {"caps": (7.2e-12, 0.0)}
    data, ref2, fb = closed_record(10e-12, 0.12e-15, cycles)
    error, measured, change, dummy = bench.closed_error(state, data, ref2, fb, FIRST, 60e-6)
    assert measured == pytest.approx(10e-12, abs=1e-16)
    assert error == pytest.approx(8e-12, abs=1e-15)
    assert change == pytest.approx(0.0, abs=1e-15)
    assert dummy == pytest.approx(2e-3, abs=1e-9)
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


def end_report(capsys, end, worst_seed, worst):
    point = {"f_out": 5e9, "band": 5, "f_middle": 5.1e9, "count_low": 40, "count_high": 46,
             "trim": 30, "kvco": 7e9, "v_lock": 0.3, "c_ring": 5e-17}
    nominal = {"seed": None, "error": 1e-12, "gain": 50e-6}
    results = [{"seed": seed, "error": worst if seed == worst_seed else 2e-12, "gain": 50e-6,
                "start": 0.0, "change": 0.0, "passes": 1} for seed in (1, 2, 3)]
    bench.report_end(end, point, nominal, results)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return printed


@pytest.mark.parametrize("high, low", [((2, -9e-12), (3, 14e-12)), ((3, 14e-12), (2, -9e-12))])
def test_each_end_reports_its_own_worst(capsys, high, low):
    first = end_report(capsys, "", *high)
    second = end_report(capsys, "_low", *low)
    assert float(first["worst_ps"]) == pytest.approx(abs(high[1]) * 1e12)
    assert first["worst_seed"] == str(high[0])
    assert float(second["worst_low_ps"]) == pytest.approx(abs(low[1]) * 1e12)
    assert second["worst_seed_low"] == str(low[0])
    assert "worst_ps" not in second and "worst_low_ps" not in first


@pytest.mark.parametrize("text, seeds", [("101-130", tuple(range(101, 131))),
                                         ("3,7,12", (3, 7, 12)), (" 5 - 6 , 9", (5, 6, 9))])
def test_seed_list_reads_ranges_and_lists(text, seeds):
    assert bench.seed_list(text) == seeds


@pytest.mark.parametrize("text", ["", "101-", "a", "130-101", "7,7", "5", "3;4"])
def test_seed_list_fails_on_garbled_or_short_lists(text):
    with pytest.raises(BenchError):
        bench.seed_list(text)


def test_sign_off_seeds_without_the_variable(monkeypatch):
    monkeypatch.delenv(bench.SEEDS_VARIABLE, raising=False)
    assert bench.chosen_seeds() == tuple(range(1, 31))
    monkeypatch.setenv(bench.SEEDS_VARIABLE, "101-130")
    assert bench.chosen_seeds() == tuple(range(101, 131))


# =============================================================================
# Pump currents
# =============================================================================

def test_seed_table_reads_each_run():
    table = bench.read_seed_table((CASES / "pump_good.log").read_text(), ["nominal", "seed_01"])
    assert table["nominal"] == {"up": 4.612034e-05, "dn": -4.387211e-05}
    assert table["seed_01"] == {"up": 3.907152e-05, "dn": -4.250833e-05}


@pytest.mark.parametrize("case", ["pump_missing.log", "pump_garbled.log", "pump_twice.log"])
def test_seed_table_with_a_missing_garbled_or_repeated_line_fails(case):
    with pytest.raises(BenchError):
        bench.read_seed_table((CASES / case).read_text(), ["nominal", "seed_01"])


def test_seed_table_fails_on_a_tag_not_run_or_not_a_number():
    with pytest.raises(BenchError):
        bench.read_seed_table((CASES / "pump_good.log").read_text(), ["seed_02"])
    with pytest.raises(BenchError):
        bench.read_seed_table("up nominal = nan ;\ndn nominal = 1e-6 ;\n", ["nominal"])
    with pytest.raises(BenchError):
        bench.read_seed_table("up nominal = 1e-6\ndn nominal = -1e-6\n", ["nominal"])


def test_current_mismatch_known_answer_and_sign():
    assert bench.current_mismatch(44e-6, -40e-6) == pytest.approx(4 / 42)
    assert bench.current_mismatch(40e-6, -44e-6) == pytest.approx(-4 / 42)
    with pytest.raises(BenchError):
        bench.current_mismatch(40e-6, 44e-6)
    with pytest.raises(BenchError):
        bench.current_mismatch(-40e-6, -44e-6)


def test_pump_deck_steers_up_then_dn_for_each_seed():
    control = bench.PUMP_DECK.read_text().split(".control\n", 1)[1]
    assert control.startswith("set num_threads=1")
    assert control.count("\n  op\n") == 2
    up, dn = control.index('echo "up $tag = $&i_pump ;"'), control.index('echo "dn $tag')
    assert control.index(".include draws.inc") < control.index("alter vup dc = supply") < up < dn
    block = control[up:dn]
    assert "alter vup dc = 0" in block and "alter vdn dc = supply" in block
    assert "alter vupb dc = supply" in block and "alter vdnb dc = 0" in block
    assert tuple(bench.PUMP_STATES) == ("up", "dn")


def test_pump_files_hold_each_seed_and_the_lock_voltage():
    runs = [("nominal", []), ("seed_01", ["alter @n.xcp.nup_out[delvtrand] = 1e-3"])]
    files = bench.pump_files(STATE, "pump", runs)
    assert params_of(files["params.inc"])["v_lock"] == 0.29
    assert params_of(files["params.inc"])["trim1"] == 1.0
    assert files["runs.inc"].splitlines()[1] == "set runs = ( nominal seed_01 )"
    assert files["options.inc"].splitlines()[1] == ".options rshunt=1e+12 noopiter"
    alone = bench.pump_files(STATE, "pump_seed_01_0", runs[1:], 1e12, "")
    assert alone["options.inc"].splitlines()[1] == ".options rshunt=1e+12"
    blocks = draw_blocks(files["draws.inc"])
    assert blocks == {"nominal": [], "seed_01": ["alter @n.xcp.nup_out[delvtrand] = 1e-3"]}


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
    def spice(folder, deck, files=None, links=None, stop=None):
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
        monkeypatch.setattr(bench, "spice", lambda *args, **kwargs: ("", 0.0))
    else:
        fake_check(monkeypatch, case)
    with pytest.raises((BenchError, ValueError)):
        bench.check_delvtrand({"header": "h", "vdd": 0.7}, tmp_path)


def test_check_deck_gives_both_signs_to_both_kinds():
    text = bench.CHECK_DECK.read_text()
    assert "set num_threads=1" in text
    for kind in ("nmos_rvt", "pmos_rvt"):
        lines = [line for line in text.splitlines() if f" {kind} " in line]
        assert len(lines) == 3
        assert sum(line.endswith(" delvtrand={shift}") for line in lines) == 1
        assert sum(line.endswith(" delvtrand={-shift}") for line in lines) == 1
    assert params_of(bench.check_files("check")["params.inc"]) == {"shift": 0.03}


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
    point = {"kvco": 6.9e9, "v_lock": 0.29, "c_ring": 5e-17, "f_out": 5e9}
    path = bench.write_netlist(tmp_path, bench.expand(CASES / "netlist_top.spice"), point)
    text = path.read_text()
    assert ".subckt tildar_ring_model vctrl fb close lag vdd vss" in text
    assert "v(close, vss)*6.900000e+09*(v(vctrl, vss) - 0.290000)" in text
    assert "(5.000000e+09*(time - 1e-12*v(lag, vss))" in text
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
    kvco, volts = bench.lock_point(points, 5e9)
    assert kvco == pytest.approx(0.43e9 / 0.06)
    assert volts == pytest.approx(0.25 + 0.3e9 / kvco)
    assert bench.lock_point(points[::-1], 5e9) == pytest.approx((kvco, volts))


def test_lock_point_uses_the_upper_pair_above_the_middle():
    kvco, volts = bench.lock_point([(0.25, 4.0e9), (0.31, 4.6e9), (0.37, 5.8e9)], 5e9)
    assert kvco == pytest.approx(1.2e9 / 0.06)
    assert volts == pytest.approx(0.31 + 0.4e9 / kvco)


@pytest.mark.parametrize("points", [[(0.3, 5e9)], [(0.25, 5.5e9), (0.37, 4.5e9)],
                                    [(0.25, 4.5e9), (0.25, 5.5e9)]])
def test_lock_point_fails_on_bad_points(points):
    with pytest.raises(BenchError):
        bench.lock_point(points, 5e9)


def test_period_estimate_from_the_nearest_ring():
    assert bench.period_estimate({}, 5, 0.3) is None
    rings = {(5, 0.3): 5e9, (8, 0.3): 4e9, (5, 0.25): 4.6e9}
    assert bench.period_estimate(rings, 5, 0.3) == pytest.approx(200e-12)
    assert bench.period_estimate(rings, 6, 0.3) == pytest.approx(200e-12 * 1.08)
    assert bench.period_estimate(rings, 9, 0.3) == pytest.approx(250e-12 * 1.08)
    slower = bench.period_estimate(rings, 5, 0.26)
    assert slower == pytest.approx(math.exp(1.4 * -0.01) / 4.6e9)


def test_ring_stop_holds_the_timed_periods():
    stop = bench.ring_stop(200e-12)
    settled = bench.model.RING_ENABLE + bench.model.RING_SETTLE
    assert stop >= settled + (bench.model.RING_PERIODS + 1) * 1.2 * 200e-12
    assert stop < settled + (bench.model.RING_PERIODS + 1) * 1.2 * 200e-12 + 10e-12
    assert bench.ring_stop(400e-12) > stop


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


def test_both_references_share_the_rings_and_pick_their_own_band(monkeypatch, tmp_path):
    volts = {"low": 0.25, "middle": 0.3, "high": 0.35}
    runs = []

    def ring(state, folder, band, vctrl, estimate=None):
        runs.append((band, vctrl, estimate))
        return 7.0e9 * 0.93 ** band * (1 + 1.3 * (vctrl - 0.3)), 1.0

    monkeypatch.setattr(bench, "presets", lambda state, folder: (dict(volts), 2.0))
    monkeypatch.setattr(bench, "ring_frequency", ring)
    monkeypatch.setattr(bench, "spice", lambda *args, **kwargs: ("c_ring = 5e-17\n", 0.5))
    state = {"logic": read_package(PACKAGE), "vdd": 0.7, "header": "h", "netlist": "n"}
    rings = {}
    high = bench.ring_gain(dict(state, period=1 / 625e6), tmp_path, rings)
    count = len(runs)
    low = bench.ring_gain(dict(state, period=1 / 312.5e6), tmp_path, rings)
    assert high["f_out"] == pytest.approx(5e9) and low["f_out"] == pytest.approx(2.5e9)
    assert low["band"] > high["band"]
    assert 0.25 < high["v_lock"] < 0.35 and 0.25 < low["v_lock"] < 0.35
    assert len(set((band, vctrl) for band, vctrl, _ in runs)) == len(runs)
    assert runs[0][2] is None and all(estimate for _, _, estimate in runs[1:])
    assert high["cpu"] == pytest.approx(2.0 + count + 0.5)


# =============================================================================
# Decks and runs
# =============================================================================

STATE = {"vdd": 0.7, "header": "header.spice", "root": "/root",
         "point": {"trim": 30, "v_lock": 0.29}}


def params_of(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split("=")
            values[name.strip()] = float(value)
    return values


def draw_blocks(text):
    """{tag: control lines} of a draws.inc, each block exactly as the deck selects it."""
    rows = text.splitlines()[1:]
    blocks = {}
    while rows:
        found = re.fullmatch(r"strcmp differs \$tag (\w+)", rows[0])
        assert found and rows[1] == "if $differs = 0" and found.group(1) not in blocks
        end = rows.index("end")
        blocks[found.group(1)] = rows[2:end]
        rows = rows[end + 1:]
    return blocks


def included(deck):
    return re.findall(r"^\.include (\S+)$", deck.read_text(), re.M)


@pytest.mark.parametrize("deck", [bench.CHECK_DECK, bench.PRESET_DECK, bench.RING_DECK,
                                  bench.BATCH_DECK, bench.PUMP_DECK])
def test_each_deck_is_a_plain_file_that_names_the_files_beside_it(deck):
    text = deck.read_text()
    assert deck.parent.name == "benches" and deck.name.startswith("offset_")
    assert text.startswith("* Tildar offset bench: ")
    header = text[:text.index("\n.include")]
    assert f"`ngspice -b {deck.name}`" in header
    for name in included(deck):
        assert f"*   {name} " in header, name
    assert "{" not in " ".join(line for line in text.splitlines() if line.startswith(".include"))


def test_generated_files_name_their_generator_and_run():
    runs = [("closed0_seed_01", ["alter @n.xcp.nout[delvtrand] = 1e-3"], 12.5)]
    files = bench.batch_files(STATE, "closed0_0", FIRST, 6e-9, runs, closed=True)
    assert set(files) == {name for name in included(bench.BATCH_DECK)
                          if name not in ("corner.spice", "cells.spice", "supply_drive.inc")}
    for name, text in files.items():
        assert text.splitlines()[0] == (f"* {name}: generated by tildar.offsetbench for"
                                        " closed0_0 (benches/offset_batch.sp); not edited by hand")
    ring = bench.ring_input_files("ring_input_b02", 2, 0.290979)["params.inc"]
    assert ring.startswith("* params.inc: generated by tildar.offsetbench for ring_input_b02"
                           " (benches/offset_ring.sp)")


def test_batch_files_run_each_seed_from_its_own_draw_and_lag():
    runs = [("closed0_seed_01", ["alter @n.xcp.nout[delvtrand] = 1e-3"], 12.5),
            ("closed0_seed_02", ["alter @n.xcp.nout[delvtrand] = -2e-3"], -3.0)]
    files = bench.batch_files(STATE, "closed0_0", FIRST, 6e-9, runs, closed=True)
    assert files["runs.inc"].splitlines()[1] == "set runs = ( closed0_seed_01 closed0_seed_02 )"
    assert draw_blocks(files["draws.inc"]) == {
        "closed0_seed_01": ["alter @n.xcp.nout[delvtrand] = 1e-3", "alter vlag dc = 12.5000"],
        "closed0_seed_02": ["alter @n.xcp.nout[delvtrand] = -2e-3", "alter vlag dc = -3.0000"]}
    values = params_of(files["params.inc"])
    assert values["closed"] == 1 and values["v_lock"] == 0.29 and values["stop"] == 6e-9
    # trim 30 = 011110, lsb first
    assert [values[f"trim{k}"] for k in range(6)] == [0, 1, 1, 1, 1, 0]
    assert (values["cp_en"], values["cal_en"], values["bias_en"]) == (1, 0, 1)
    assert files["options.inc"].splitlines()[1:] == [".options noopiter"]
    assert "vref ref_src 0 pwl(" in files["reference.inc"]


def test_batch_deck_runs_each_seed_from_a_clean_plot():
    text = bench.BATCH_DECK.read_text()
    control = text.split(".control\n", 1)[1].splitlines()
    assert control[0] == "set num_threads=1"
    loop = control[control.index("foreach tag $runs"):]
    assert loop[1:4] == ["  destroy all", ".include draws.inc", "  run"]
    assert '  echo "reached $tag = $&tstop"' in loop
    assert ".ic v(vctrl)={v_lock} v(xlpf.node_c1)={v_lock}" in text
    assert ".ic v(fb)=0 v(xring.q0b)={vdd}" in text
    for cell in bench.MISMATCH_CELLS + ("tildar_ring_model", "tildar_div4_clock"):
        assert f" {cell}" in text
    assert "vtrim4 trim4_drive 0 dc {trim4*vdd}" in text
    assert "xtrim4 trim4_drive trim4 control_wire" in text
    assert "xvdd_ana vdd_ana_pad vdd_ana supply_group" in text
    assert "rref ref_src ref_in 500" in text


def test_deck_writes_what_the_bench_reads():
    text = bench.BATCH_DECK.read_text()
    for line in ("save ", "  wrdata {$tag}.txt "):
        row = next(row for row in text.splitlines() if row.startswith(line))
        assert row[len(line):].split() == list(bench.SAVED)


def test_loop_and_offset_decks_share_the_supply_and_control_drive():
    from tildar import loopbench
    shared = loopbench.SUPPLY_DRIVE.read_text()
    assert "rpkg pad rail 1" in shared and "rdec rail dec 0.5" in shared
    assert "cdec dec 0 {2.000e-10*cap_scale}" in shared
    assert "rdrive drive pin 2000" in shared and "cw pin 0 {4*cwire}" in shared
    for deck in (loopbench.DECK, bench.BATCH_DECK):
        text = deck.read_text()
        assert "supply_drive.inc" in included(deck)
        assert "rpkg" not in text and "rdrive" not in text


def test_only_a_batch_run_with_the_shunt_carries_it():
    runs = [("closed0_seed_05", [], 0.0)]
    files = bench.batch_files(STATE, "closed0_5", FIRST, 6e-9, runs, closed=True)
    assert "rshunt" not in files["options.inc"]
    files = bench.batch_files(STATE, "closed0_5", FIRST, 6e-9, runs, closed=True, shunt=True)
    assert files["options.inc"].splitlines()[1:] == [".options rshunt=1e+12", ".options noopiter"]
    files = bench.batch_files(STATE, "closed0_5", FIRST, 6e-9, runs, closed=True,
                              stepping=False)
    assert files["options.inc"].splitlines()[1:] == []


def test_open_batch_steps_the_lag_between_cycles():
    files = bench.batch_files(STATE, "open_0", FIRST, 8e-9, [("open_nominal", [], 0.0)],
                              closed=False)
    values = params_of(files["params.inc"])
    assert values["closed"] == 0
    assert (values["lag_early"], values["lag_late"]) == bench.OPEN_LAGS
    segment = bench.OPEN_SETTLE + bench.OPEN_MEASURE
    assert values["lag_step_at"] == pytest.approx(bench.samples(FIRST, segment)[-1], abs=1e-15)
    assert values["lag_step_end"] - values["lag_step_at"] == pytest.approx(bench.LAG_RAMP)
    assert draw_blocks(files["draws.inc"]) == {"open_nominal": []}
    closed = params_of(bench.batch_files(STATE, "closed0_0", FIRST, 8e-9,
                                         [("closed0_nominal", [], 0.0)], closed=True)["params.inc"])
    assert closed["lag_step_at"] == closed["lag_late"] == 0


def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")


def test_a_run_that_stops_short_fails(tmp_path):
    need_ngspice()
    deck = tmp_path / "short.sp"
    deck.write_text("\n".join([
        "* short run", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p",
        ".control", "set num_threads=1", "tran 1p 1n",
        "let tstop = time[length(time)-1]", "echo \"reached = $&tstop\"",
        ".endc", ".end"]) + "\n")
    bench.spice(tmp_path / "good", deck, stop=1e-9)
    with pytest.raises(BenchError):
        bench.spice(tmp_path / "short", deck, stop=2e-9)
    silent = tmp_path / "silent.sp"
    silent.write_text(deck.read_text().replace("echo", "* echo"))
    with pytest.raises(BenchError):
        bench.spice(tmp_path / "silent", silent, stop=1e-9)


def test_each_run_of_a_loop_takes_its_own_draw(tmp_path):
    need_ngspice()
    runs = [("half", ["alter r1 = 1k"]), ("quarter", ["alter r1 = 3k"]), ("third", ["alter r1 = 2k"])]
    files = {"runs.inc": bench.runs_text("loop", CASES / "loop_draws.sp", [tag for tag, _ in runs]),
             "draws.inc": bench.draws_text("loop", CASES / "loop_draws.sp", runs)}
    log, _ = bench.spice(tmp_path / "loop", CASES / "loop_draws.sp", files)
    found = dict(re.findall(r"^divided (\w+) = (\S+)$", log, re.M))
    assert {tag: float(value) for tag, value in found.items()} \
        == pytest.approx({"half": 0.5, "quarter": 0.25, "third": 1 / 3}, rel=1e-6)
    for tag, _ in runs:
        assert (tmp_path / "loop" / f"{tag}.txt").is_file()


def test_a_draw_that_names_no_device_fails(tmp_path):
    need_ngspice()
    runs = [("half", ["alter r1 = 1k"]), ("wrong", ["alter r9 = 3k"])]
    files = {"runs.inc": bench.runs_text("loop", CASES / "loop_draws.sp", [tag for tag, _ in runs]),
             "draws.inc": bench.draws_text("loop", CASES / "loop_draws.sp", runs)}
    with pytest.raises(BenchError, match="r9"):
        bench.spice(tmp_path / "loop", CASES / "loop_draws.sp", files)


def test_a_run_folder_without_its_files_fails(tmp_path):
    need_ngspice()
    with pytest.raises(BenchError):
        bench.spice(tmp_path / "loop", CASES / "loop_draws.sp")
    with pytest.raises(BenchError):
        bench.spice(tmp_path / "run", bench.BATCH_DECK, links={"corner.spice": tmp_path / "none"})


def test_device_groups_pick_their_devices():
    from tildar import offsetgroups
    listed = [("tildar_cp", "Namp_in_upper", 10, 0), ("tildar_cp", "Nup_out", 48, 0),
              ("tildar_pfd", "Nnand_a", 2, 0), ("tildar_bias", "Nmirror", 2, 0)]
    assert offsetgroups.members(listed, "pump_amp") == {0}
    assert offsetgroups.members(listed, "pump_switches") == {1}
    assert offsetgroups.members(listed, "pfd_reset") == {2}
    assert offsetgroups.members(listed, "bias") == {3}
    assert offsetgroups.members(listed, "doubler") == set()


def test_ring_frequency_runs_one_segment_at_its_band(tmp_path, monkeypatch):
    runs = []

    def simulate(jobs, folder, cost=None, parallel=1):
        runs.extend(jobs)
        cost["cpu"] = 1.5

    monkeypatch.setattr(bench.model, "simulate", simulate)
    monkeypatch.setattr(bench.model, "read_ring",
                        lambda path, vdd, segments=None, periods=5: [{"frequency": 4.2e9}])
    state = {"vdd": 0.7, "header": tmp_path / "corner.spice", "netlist": tmp_path / "cells.spice"}
    hertz, cpu = bench.ring_frequency(state, tmp_path, 5, 0.31)
    assert (hertz, cpu) == (4.2e9, 1.5)
    job, = runs
    assert len(job["segments"]) == 1
    steps = job["files"]["steps.inc"]
    # band 5 is 0101: bits 0 and 2 at vdd, bits 1 and 3 at 0
    assert "vtune vctrl vss pwl(\n+ 0.000000000000e+00 0.31 )" in steps
    assert "vb0 band0 vss pwl(\n+ 0.000000000000e+00 0.7 )" in steps
    assert "vb1 band1 vss pwl(\n+ 0.000000000000e+00 0 )" in steps
