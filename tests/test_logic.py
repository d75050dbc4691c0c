# =============================================================================
# test_logic.py: control logic, its builds and its bench rules
# =============================================================================

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tildar import cosim, logicbench, loopbench

CASES = Path(__file__).resolve().parent / "cases" / "logic"
LOGIC = loopbench.read_package(loopbench.PACKAGE, logicbench.COUNTED)
SOURCES = [str(path) for path in cosim.sources()]
CORE = SOURCES[:-1]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def patched(tmp_path, old, new, name="tildar_ctrl.sv"):
    """A copy of the RTL with one change."""
    folder = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, folder)
    text = (folder / name).read_text()
    assert text.count(old) == 1
    (folder / name).write_text(text.replace(old, new))
    return folder


# =============================================================================
# Lint and synthesis
# =============================================================================

def test_verilator_lint_is_clean(tmp_path):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path),
                             "--top-module", cosim.TOP] + SOURCES,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_verilator_lint_catches_a_slip(tmp_path):
    rtl = patched(tmp_path, "assign lock = lock_q && !ref_lost;",
                  "assign lock = lock_q && !ref_lost;\n  logic spare;")
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path),
                             "--top-module", cosim.TOP] + [str(p) for p in cosim.sources(rtl)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spare" in result.stdout + result.stderr


def test_yosys_synthesis_is_clean():
    script = (f"read_slang {' '.join(CORE)} --top tildar_ctrl; "
              "synth -top tildar_ctrl; check -assert")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning", output, re.I), output


# =============================================================================
# d_cosim build
# =============================================================================

def test_cosim_build(tmp_path):
    library = cosim.build(tmp_path / "logic")
    assert library.name == cosim.LIBRARY and library.stat().st_size > 0


def test_cosim_build_of_broken_source_fails(tmp_path):
    rtl = patched(tmp_path, "assign lock = lock_q && !ref_lost;", "assign lock = lock_q &&;")
    with pytest.raises(cosim.CosimError, match="vlnggen gave no"):
        cosim.build(tmp_path / "logic", rtl=rtl)


def test_cosim_build_without_source_fails(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, folder)
    (folder / "tildar_ctrl_trim.sv").unlink()
    with pytest.raises(cosim.CosimError, match="no source"):
        cosim.build(tmp_path / "logic", rtl=folder)


def test_cosim_instance_lists_most_significant_bit_first():
    line = cosim.instance("alogic", [f"i{k}" for k in range(29)],
                          [f"o{k}" for k in range(36)], "logic")
    inputs, outputs = re.findall(r"\[([^]]*)\]", line)
    assert inputs.split()[0] == "i28" and inputs.split()[-1] == "i0"
    assert outputs.split()[0] == "o35" and outputs.split()[-1] == "o0"


@pytest.mark.parametrize("din, dout", [(28, 36), (29, 35), (0, 0)])
def test_cosim_instance_of_wrong_width_fails(din, dout):
    with pytest.raises(cosim.CosimError):
        cosim.instance("alogic", ["x"] * din, ["y"] * dout, "logic")


# =============================================================================
# Reset test in Icarus
# =============================================================================

def test_reset_leaves_no_unknown(tmp_path):
    assert logicbench.reset_test(tmp_path) == 0


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    rtl = patched(tmp_path, "      trim_q       <= TRIM_BITS'(TRIM_MAX);\n      band", "      band")
    assert logicbench.reset_test(tmp_path / "run", rtl=rtl) > 0


def test_reset_test_that_cannot_compile_fails(tmp_path):
    bench = tmp_path / "broken.sv"
    bench.write_text("module broken; initial $display(\"reset_unknowns = 0\") endmodule\n")
    with pytest.raises(logicbench.LogicBenchError, match="iverilog failed"):
        logicbench.reset_test(tmp_path / "run", bench=bench)


@pytest.mark.parametrize("output, count", [
    ("unknown: trim\nreset_unknowns = 12\n", 12),
    ("reset_unknowns = 0\n", 0),
])
def test_reset_count_is_read(output, count):
    assert logicbench.reset_unknowns(output) == count


@pytest.mark.parametrize("output", [
    "", "reset_unknowns = \n", "reset_unknowns = x3\n",
    "reset_unknowns = 1\nreset_unknowns = 0\n",
])
def test_reset_count_missing_or_garbled_fails(output):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reset_unknowns(output)


# =============================================================================
# Trim divider against the package
# =============================================================================

def test_trim_divider_matches_the_rules(tmp_path):
    image = tmp_path / "trim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), SOURCES[0],
                    str(cosim.RTL / "tildar_ctrl_trim.sv"), str(CASES / "trim_tb.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run([tool("vvp"), "-n", str(image), "+constant=988"], check=True,
                            capture_output=True, text=True).stdout
    assert re.search(r"^checked = 2048$", output, re.M)
    assert re.search(r"^mismatches = 0$", output, re.M)
    codes = re.findall(r"^code (\d+) (\d+) (\d+)$", output, re.M)
    assert len(codes) == 57
    for constant, difference, code in codes:
        assert int(code) == loopbench.trim_rule(int(constant), int(difference), 1, 63)


# =============================================================================
# The logic around an ideal loop in Icarus
# =============================================================================

TB_TOP, TB_RATIO, TB_STEP = 7.2e9, 0.912, 0.144
TB_BANDS = [TB_TOP * TB_RATIO ** band for band in range(16)]


@pytest.fixture(scope="module")
def loop_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("loop") / "loop.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + CORE
                   + [str(CASES / "loop_tb.sv")], check=True, capture_output=True, text=True)
    return image


def loop(image, **plusargs):
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    output = subprocess.run([tool("vvp"), "-n", str(image)] + arguments, check=True,
                            capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(\w+) = (-?\d+)$", output, re.M))
    assert "reg_constant" in figures, output
    return {key: int(value) for key, value in figures.items()}


def tb_difference(f_ref, band):
    middle = TB_BANDS[band]
    return (logicbench.window_count(middle * (1 + TB_STEP / 2), f_ref, LOGIC["GAIN_COUNT"])
            - logicbench.window_count(middle * (1 - TB_STEP / 2), f_ref, LOGIC["GAIN_COUNT"]))


@pytest.mark.parametrize("f_ref, stage_delay", [
    (625e6, 30), (312.5e6, 30), (625e6, 400), (625e6, 760), (700e6, 30),
])
def test_loop_locks_on_the_rule(loop_image, f_ref, stage_delay):
    run = loop(loop_image, f_ref=f_ref, stage_delay=stage_delay)
    assert run["count_errors"] == 0 and run["count_checks"] > 500
    assert run["band"] in logicbench.expected_bands(TB_BANDS, f_ref, LOGIC)
    assert run["trim"] in logicbench.allowed_trims(tb_difference(f_ref, run["band"]), LOGIC)
    assert run["lock"] == 1 and run["lock_rises"] == 1 and run["search_fail"] == 0
    assert 0 < run["lock_time_ps"] < 5e6
    # status and result registers through their handshake
    assert run["reg_status"] & 0xF == 1 and run["reg_status"] >> 8 == run["state"]
    assert run["reg_result"] == run["band"] | run["trim"] << 4
    assert run["reg_gain"] == run["gain_difference"]


def test_loop_out_of_reach_flags_search_fail(loop_image):
    run = loop(loop_image, f_ref=150e6)
    assert run["search_fail"] == 1 and run["lock_rises"] == 0 and run["closings"] == 0


@pytest.mark.parametrize("plusargs", [
    {"slow": 0.96}, {"f_ref": 600e6, "dead_pump": 1},
])
def test_loop_that_cannot_hold_never_locks(loop_image, plusargs):
    run = loop(loop_image, **plusargs)
    assert run["lock_rises"] == 0 and run["closings"] >= 1


def test_loop_with_recalibration_held_stays_closed(loop_image):
    run = loop(loop_image, slow=0.96, hold=1)
    assert run["lock_rises"] == 0 and run["closings"] == 1 and run["state"] == 9


def test_dead_ring_fails_after_three_tries(loop_image):
    run = loop(loop_image, ring_dead=1)
    assert run["vco_rises"] == LOGIC["RING_START_TRIES"] and run["ring_fail"] == 1
    assert run["lock_rises"] == 0


def test_reference_loss_clears_lock(loop_image):
    run = loop(loop_image, ref_stop=4e6, stop=5e6)
    assert run["lock_rises"] == 1
    # fb16 at 312.5 MHz: the watchdog and its synchronisers
    bound = (LOGIC["WATCHDOG_CYCLES"] + logicbench.WATCHDOG_SLACK) * 3200
    assert 0 < run["lock_fall_ps"] - 4e6 <= bound
    assert run["reg_status"] & 0x9 == 0x8


def test_override_is_applied_as_one_word(loop_image):
    word = 1 << 15 | 1 << 14 | 20 << 4 | 5
    run = loop(loop_image, override=word)
    assert (run["band"], run["trim"], run["lock"]) == (5, 20, 1)


# -----------------------------------------------------------------------------
# Lock that a dead loop cannot raise, outages, overrides and reach
# -----------------------------------------------------------------------------
MUTATIONS = CASES / "mutations"
MISS_LIMIT = loopbench.read_package(loopbench.PACKAGE, ("MISS_LIMIT",))["MISS_LIMIT"]
TB_REACH = {"tt": (1.15, 0.89), "ss": (0.79, 0.62)}


def tb_reference(band, spans=0.0):
    """Reference that puts the target spans preset spans above a band's middle."""
    return TB_BANDS[band] * (1 + spans * TB_STEP) / 8


@pytest.mark.parametrize("band", [3, 4, 5, 7])
def test_dead_loop_at_a_band_middle_never_locks(loop_image, band):
    # the dead pump stands for a dead PFD too: either leaves C1 where it closed
    run = loop(loop_image, f_ref=tb_reference(band), dead_pump=1, stop=8e6)
    assert run["lock_rises"] == 0 and run["closings"] >= 1


def test_ring_that_slows_after_lock_loses_lock_and_recalibrates(loop_image):
    # 1% slow is 1.3 counts a window, under the per-window test
    run = loop(loop_image, slow_after_lock=0.99, stop=8e6)
    assert run["lock_falls"] >= 1 and run["closings"] >= 2
    assert run["lock"] == 1 and run["search_fail"] == 0


@pytest.mark.parametrize("state", [7, 10])
@pytest.mark.parametrize("gap", [5e3, 1e6, 2e6])
def test_outage_recalibrates_before_lock(loop_image, state, gap):
    clean = loop(loop_image, stop=8e6)
    run = loop(loop_image, gap_state=state, gap_delay=100e3, gap=gap, stop=12e6)
    assert run["gap_locks"] == 0 and run["handshake_errors"] == 0
    assert run["closings"] == (1 if state == 7 else 2)
    assert (run["band"], run["trim"], run["lock"]) == (clean["band"], clean["trim"], 1)


def test_override_waits_for_the_recalibration_bit(loop_image):
    clean = loop(loop_image, stop=8e6)
    word = 1 << 14 | 5
    run = loop(loop_image, override=word, override_state=7, recal_after_lock=1, stop=10e6)
    # the write in GAIN_HIGH leaves the calibration under way alone
    assert (run["first_band"], run["first_trim"]) == (clean["band"], clean["trim"])
    assert run["band"] == 5 and run["closings"] == 2 and run["lock"] == 1
    assert run["trim"] in logicbench.allowed_trims(tb_difference(625e6, 5), LOGIC)


@pytest.mark.parametrize("corner, spans, inside", [
    ("tt", 1.10, True), ("tt", 1.16, False), ("ss", 0.75, True), ("ss", 1.05, False),
])
def test_target_against_the_reach(loop_image, corner, spans, inside):
    # the reach check allows 1.125 spans; the window ends at tt 1.15, at ss 0.79
    up, down = TB_REACH[corner]
    run = loop(loop_image, f_ref=tb_reference(0, spans), reach_up=up, reach_down=down,
               stop=25e6)
    if inside:
        assert run["lock"] == 1 and run["search_fail"] == 0 and run["band"] == 0
    else:
        assert run["search_fail"] == 1 and run["lock_rises"] == 0


def test_pinned_ring_ends_in_search_fail(loop_image):
    # 0.85 spans passes the reach check, but the ss window ends at 0.79, so
    # the ring pins about 0.9% short, locks briefly and drifts away
    up, down = TB_REACH["ss"]
    run = loop(loop_image, f_ref=tb_reference(0, 0.85), reach_up=up, reach_down=down,
               stop=25e6)
    assert run["search_fail"] == 1 and run["lock"] == 0
    assert run["closings"] == MISS_LIMIT


def mutated_image(tmp_path, name):
    """The ring testbench on a copy of the RTL with one deliberate bug."""
    root = tmp_path / "copy"
    shutil.copytree(cosim.RTL, root / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(MUTATIONS / f"{name}.patch")],
                   check=True, capture_output=True, text=True)
    image = tmp_path / "loop.vvp"
    sources = [str(root / "rtl" / Path(path).name) for path in CORE]
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + sources
                   + [str(CASES / "loop_tb.sv")], check=True, capture_output=True, text=True)
    return image


def test_testbench_sees_the_drift_test_removed(tmp_path):
    run = loop(mutated_image(tmp_path, "drift_test_removed"), slow_after_lock=0.99, stop=8e6)
    assert not (run["lock_falls"] >= 1 and run["closings"] >= 2)


def test_testbench_sees_ref_lost_released_unseen(tmp_path):
    run = loop(mutated_image(tmp_path, "ref_lost_unseen"), gap_state=10, gap_delay=100e3,
               gap=1e6, stop=12e6)
    assert run["handshake_errors"] > 0 or run["gap_locks"] > 0


def test_testbench_sees_the_override_taken_at_once(loop_image, tmp_path):
    clean = loop(loop_image, stop=8e6)
    run = loop(mutated_image(tmp_path, "override_at_once"), override=1 << 14 | 5,
               override_state=7, recal_after_lock=1, stop=10e6)
    assert (run["first_band"], run["first_trim"]) != (clean["band"], clean["trim"])


# =============================================================================
# Bench rules
# =============================================================================

def test_expected_band_picks_the_nearer_neighbour():
    # 5.0 GHz from 625 MHz lies between bands 4 and 5, nearer 4 and then nearer 5
    frequencies = [8e9 * 0.9 ** band for band in range(16)]
    frequencies[4], frequencies[5] = 5.1e9, 4.72e9
    assert logicbench.expected_bands(frequencies, 625e6, LOGIC) == {4}
    frequencies[4], frequencies[5] = 5.5e9, 4.95e9
    assert logicbench.expected_bands(frequencies, 625e6, LOGIC) == {5}


def test_expected_band_near_a_tie_allows_both():
    frequencies = [8e9 * 0.9 ** band for band in range(16)]
    frequencies[4] = 5.0e9 * (1 + 6.0 / 128)
    frequencies[5] = 5.0e9 * (1 - 6.2 / 128)
    assert logicbench.expected_bands(frequencies, 625e6, LOGIC) == {4, 5}


@pytest.mark.parametrize("f_ref, band", [(150e6, 15), (2e9, 0)])
def test_expected_band_at_the_ends(f_ref, band):
    frequencies = [8e9 * 0.9 ** code for code in range(16)]
    assert logicbench.expected_bands(frequencies, f_ref, LOGIC) == {band}


@pytest.mark.parametrize("frequencies", [[5e9] * 15, [5e9] * 15 + [math.nan], [5e9] * 15 + [-1.0]])
def test_expected_band_of_garbled_ring_fails(frequencies):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.expected_bands(frequencies, 625e6, LOGIC)


def test_allowed_trims():
    # 3294 / 109.1 = 30.2, and differences of 107 to 112 give 31 to 29
    assert logicbench.allowed_trims(109.1, LOGIC) == {29, 30, 31}
    # a factor of 2 in the difference halves the code
    assert logicbench.allowed_trims(218.2, LOGIC) == {15}
    assert logicbench.allowed_trims(20.0, LOGIC) == {63}


@pytest.mark.parametrize("difference", [0.0, -40.0, math.nan])
def test_allowed_trims_without_gain_fails(difference):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.allowed_trims(difference, LOGIC)


# =============================================================================
# Judging synthesised runs
# =============================================================================

PARAMS = {
    "ring": {"v_middle": 0.31, "v_low": 0.15, "v_high": 0.50,
             "period_a": [1 / 8e9, -0.35 / 8e9, 0.0], "period_b": [1 / 8e9 * 0.03, 0.0, 0.0]},
    "presets": {"low": 0.25, "middle": 0.31, "high": 0.37},
    "filter": {"r": 5e3, "c1": 7.2e-12, "c2": 115e-15},
    "pump": {"v_middle": 0.31, "v_low": 0.15, "v_high": 0.5,
             "up_on": [50e-6, 0, 0], "dn_on": [50e-6, 0, 0],
             "up_off": [50e-6, 0, 0], "dn_off": [50e-6, 0, 0],
             "track_v": [0.15, 0.5], "up_track": [50e-6, 50e-6], "dn_track": [50e-6, 50e-6],
             # a pump whose charge grows at its DC current at every error
             "charge_errors": [k * 5e-12 for k in range(-9, 10)],
             "charges": [50e-6 * k * 5e-12 for k in range(-9, 10)],
             "charge_current": 50e-6},
}


def run_of(lock=((0.0, 0),), vco=((0.0, 0), (80e-9, 1)), ring_fail=((0.0, 0),),
           cp_en=((0.0, 0),), final=None, lock_time=None, preset_sel=((0.0, 0),),
           cal_en=((0.0, 1),), band=((0.0, 0),), stop=5e-6):
    base = {"band": 3, "trim": 30, "vctrl": 0.31, "lock": lock[-1][1], "search_fail": 0,
            "ring_fail": ring_fail[-1][1]}
    base.update(final or {})
    return {"events": {"lock": list(lock), "vco_en": list(vco), "ring_fail": list(ring_fail),
                       "cp_en": list(cp_en), "preset_sel": list(preset_sel),
                       "cal_en": list(cal_en), "band": list(band)},
            "final": base, "lock_time": lock_time, "stop": stop}


def test_dead_ring_judged_on_exactly_three_tries():
    tries = [(0.0, 0)]
    for k in range(3):
        tries += [(80e-9 + k * 100e-9, 1), (130e-9 + k * 100e-9, 0)]
    case = {"f_ref": 625e6}
    good = run_of(vco=tries, ring_fail=((0.0, 0), (340e-9, 1)))
    assert logicbench.judge("ring_dead", case, good, PARAMS, LOGIC)[0]
    short = run_of(vco=tries[:5], ring_fail=((0.0, 0), (340e-9, 1)))
    assert not logicbench.judge("ring_dead", case, short, PARAMS, LOGIC)[0]
    early = run_of(vco=tries, ring_fail=((0.0, 0), (200e-9, 1)))
    assert not logicbench.judge("ring_dead", case, early, PARAMS, LOGIC)[0]


@pytest.mark.parametrize("delay, passed", [(40e-9, True), (400e-9, False)])
def test_reference_loss_judged_on_the_watchdog_time(delay, passed):
    case = {"f_ref": 625e6, "ref_stop": 2.2e-6}
    run = run_of(lock=((0.0, 0), (2.0e-6, 1), (2.2e-6 + delay, 0)))
    assert logicbench.judge("reference_loss", case, run, PARAMS, LOGIC)[0] is passed


def test_reference_loss_that_drops_lock_early_fails():
    case = {"f_ref": 625e6, "ref_stop": 2.2e-6}
    run = run_of(lock=((0.0, 0), (2.0e-6, 1), (2.1e-6, 0), (2.15e-6, 1), (2.23e-6, 0)))
    assert not logicbench.judge("reference_loss", case, run, PARAMS, LOGIC)[0]


@pytest.mark.parametrize("name", ["dead_pump", "dead_pump_band4", "dead_pfd"])
def test_a_lock_of_a_dead_loop_fails_its_case(name):
    closed = ((0.0, 0), (1.9e-6, 1))
    far = ((0.0, 0), (1.8e-6, 2))
    case = {"f_ref": 625e6}
    passed, figures = logicbench.judge(name, case, run_of(cp_en=closed, preset_sel=far),
                                       PARAMS, LOGIC)
    assert passed and figures["closing_preset"] == 2 and figures["closings"] == 1
    flicker = run_of(cp_en=closed, preset_sel=far, lock=((0.0, 0), (2.1e-6, 1), (2.3e-6, 0)))
    assert not logicbench.judge(name, case, flicker, PARAMS, LOGIC)[0]
    never_closed = run_of(preset_sel=far)
    assert not logicbench.judge(name, case, never_closed, PARAMS, LOGIC)[0]


def test_a_dead_loop_judged_on_its_windows_after_the_closing():
    # lock windows of 102.4 ns at 625 MHz, the closing at 1.9 us
    closed = ((0.0, 0), (1.9e-6, 1))
    far = ((0.0, 0), (1.8e-6, 2))
    case = {"f_ref": 625e6}
    enough = 1.9e-6 + logicbench.DEAD_WINDOWS * 102.4e-9
    passed, figures = logicbench.judge("dead_pfd", case,
                                       run_of(cp_en=closed, preset_sel=far, stop=enough),
                                       PARAMS, LOGIC)
    assert passed and figures["closed_windows"] == pytest.approx(logicbench.DEAD_WINDOWS)
    short = run_of(cp_en=closed, preset_sel=far, stop=enough - 20e-9)
    assert not logicbench.judge("dead_pfd", case, short, PARAMS, LOGIC)[0]


def test_a_dead_loop_must_close_from_a_far_preset():
    closed = ((0.0, 0), (1.9e-6, 1))
    case = {"f_ref": 625e6}
    # the low preset set for GAIN_LOW and left before the closing
    middle = run_of(cp_en=closed, preset_sel=((0.0, 0), (1.0e-6, 1), (1.5e-6, 0)))
    assert logicbench.closing_preset(middle) == 0
    assert not logicbench.judge("dead_pump", case, middle, PARAMS, LOGIC)[0]
    assert not logicbench.judge("dead_pump_band4", case, middle, PARAMS, LOGIC)[0]
    low = run_of(cp_en=closed, preset_sel=((0.0, 0), (1.5e-6, 1)))
    assert logicbench.closing_preset(low) == 1
    assert logicbench.judge("dead_pfd", case, low, PARAMS, LOGIC)[0]
    assert logicbench.closing_preset(run_of()) is None


SLOW_LOCK = ((0.0, 0), (2.0e-6, 1), (2.7e-6, 0), (4.6e-6, 1))
SLOW_CLOSED = ((0.0, 0), (1.8e-6, 1), (2.7e-6, 0), (4.4e-6, 1))
SLOW_CAL = ((0.0, 1), (1.8e-6, 0), (2.7e-6, 1), (4.4e-6, 0))


def test_slow_ring_judged_on_a_loss_and_a_second_lock():
    run = run_of(lock=SLOW_LOCK, cp_en=SLOW_CLOSED, cal_en=SLOW_CAL)
    passed, figures = logicbench.judge("slow_ring", {"f_ref": 625e6}, run, PARAMS, LOGIC)
    assert passed and figures["closings"] == 2
    assert figures["held_us"] == pytest.approx(0.7)
    # the second lock held one lock window when the run stops
    early = run_of(lock=SLOW_LOCK, cp_en=SLOW_CLOSED, cal_en=SLOW_CAL, stop=4.71e-6)
    assert not logicbench.judge("slow_ring", {"f_ref": 625e6}, early, PARAMS, LOGIC)[0]


@pytest.mark.parametrize("lock, cp_en, cal_en", [
    # the running sum never clears lock
    (((0.0, 0), (2.0e-6, 1)), SLOW_CLOSED[:2], SLOW_CAL[:2]),
    # lock falls and the loop never opens
    (SLOW_LOCK[:3], SLOW_CLOSED[:2], SLOW_CAL[:2]),
    # a second closing that never locks
    (SLOW_LOCK[:3], SLOW_CLOSED, SLOW_CAL),
    # never locked at all
    (((0.0, 0),), SLOW_CLOSED[:2], SLOW_CAL[:2]),
])
def test_slow_ring_without_the_loss_or_the_relock_fails(lock, cp_en, cal_en):
    run = run_of(lock=lock, cp_en=cp_en, cal_en=cal_en)
    assert not logicbench.judge("slow_ring", {"f_ref": 625e6}, run, PARAMS, LOGIC)[0]


# GAIN_HIGH from 1.0 us, an outage of 1 us from 1.3 us, then a fresh search
# and a closing at 3.8 us; PARAMS give band 15 at 625 MHz, D 20.5, trim 63
GAP = [1.3e-6, 1.0e-6]
GAP_PRESET = ((0.0, 0), (0.8e-6, 1), (1.0e-6, 2), (2.35e-6, 0), (3.5e-6, 1), (3.6e-6, 2))
GAP_BAND = ((0.0, 8), (0.2e-6, 4), (0.4e-6, 2), (2.35e-6, 8), (2.5e-6, 4), (2.7e-6, 2))
GAP_CLOSED = ((0.0, 0), (3.8e-6, 1))
GAP_LOCK = ((0.0, 0), (4.6e-6, 1))


def gap_run(lock=GAP_LOCK, band=GAP_BAND, preset_sel=GAP_PRESET, final=None):
    return run_of(lock=lock, cp_en=GAP_CLOSED, band=band, preset_sel=preset_sel,
                  final=dict({"band": 15, "trim": 63}, **(final or {})))


def test_outage_in_the_gain_windows_judged_on_the_fresh_calibration():
    case = {"f_ref": 625e6, "ref_gap": GAP}
    passed, figures = logicbench.judge("outage_gain", case, gap_run(), PARAMS, LOGIC)
    assert passed, figures
    assert figures["relock_us"] == pytest.approx(2.3) and figures["closings"] == 1


@pytest.mark.parametrize("run", [
    # lock asserted before the fresh calibration closes
    gap_run(lock=((0.0, 0), (2.4e-6, 1), (2.5e-6, 0), (4.6e-6, 1))),
    # no search after the outage
    gap_run(band=GAP_BAND[:3]),
    # the outage missed GAIN_HIGH
    gap_run(preset_sel=((0.0, 0), (1.0e-6, 2), (1.2e-6, 0))),
    # a trim off its rule, and no lock at the end
    gap_run(final={"trim": 20}),
    gap_run(lock=((0.0, 0),)),
    # lock held one lock window when the run stops
    dict(gap_run(), stop=4.71e-6),
])
def test_outage_that_breaks_a_rule_fails(run):
    case = {"f_ref": 625e6, "ref_gap": GAP}
    assert not logicbench.judge("outage_gain", case, run, PARAMS, LOGIC)[0]


def test_outage_in_lock_needs_lock_at_its_start():
    case = {"f_ref": 625e6, "ref_gap": GAP}
    held = gap_run(lock=((0.0, 0), (1.0e-6, 1), (1.38e-6, 0), (4.6e-6, 1)))
    passed, figures = logicbench.judge("outage_locked", case, held, PARAMS, LOGIC)
    assert passed and figures["clear_ns"] == pytest.approx(80)
    assert not logicbench.judge("outage_locked", case, gap_run(), PARAMS, LOGIC)[0]


def test_outage_in_gain_placed_by_the_source_run():
    f_ref = 625e6
    source = run_of(lock=((0.0, 0), (2.0e-6, 1)), preset_sel=((0.0, 0), (0.8e-6, 1),
                                                               (1.0e-6, 2), (1.6e-6, 0)),
                    lock_time=1.98e-6)
    placed = logicbench.follower_runs(source, f_ref, LOGIC)
    assert set(placed) == set(logicbench.FOLLOWER_RUNS)
    run = placed["outage_gain"]
    gain_start, gain_length = run["ref_gap"]
    # GAIN_SETTLE and half of GAIN_COUNT, in logic cycles of two reference cycles
    assert gain_start == pytest.approx(1.0e-6 + 2 * (8 + 80) / f_ref)
    assert gain_length == logicbench.GAIN_GAP
    assert run["slow_after_lock"] == logicbench.SLOW_AFTER_LOCK
    stop = run["stop"]
    assert stop * f_ref == pytest.approx(round(stop * f_ref))
    # a calibration as long as the source's, the slowed ring's relock and
    # two lock windows of 102.4 ns
    assert stop >= (gain_start + gain_length + 2.0e-6
                    + logicbench.SLOW_RELOCK_CYCLES / f_ref + 204.8e-9)


@pytest.mark.parametrize("source", [
    run_of(lock=((0.0, 0), (2.0e-6, 1)), lock_time=1.98e-6),
    run_of(preset_sel=((0.0, 0), (1.0e-6, 2)), lock_time=None),
])
def test_outages_without_a_placing_event_fail(source):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.follower_runs(source, 625e6, LOGIC)


# =============================================================================
# Cases that share a run
# =============================================================================

def shared_run(lock, cp_en, gap, stop, band=15, trim=63):
    """A run with PFD errors of 10 ps on every ref2 edge of 0.8 ns outside gap."""
    start, length = gap
    edges = [k * 0.8e-9 for k in range(round(stop / 0.8e-9))]
    errors = [[when, 10e-12] for when in edges if not start <= when < start + length]
    run = run_of(lock=lock, cp_en=cp_en, final={"band": band, "trim": trim}, stop=stop)
    run["events"]["band"] = [(0.0, band)]
    run["events"].update(trim=[(0.0, trim)], search_fail=[(0.0, 0)])
    run.update(reset_release=20e-9, phase_errors=errors, vctrl=[[0.0, 0.31], [stop, 0.3]],
               cpu_s=1.0)
    return run


def test_a_cut_run_reads_as_if_it_had_stopped():
    run = shared_run(lock=((0.0, 0), (2.0e-6, 1), (2.6e-6, 0)), cp_en=((0.0, 0), (1.8e-6, 1)),
                     gap=(2.5e-6, 2e-6), stop=5e-6)
    early = logicbench.cut(run, 2.4e-6)
    assert early["final"]["lock"] == 1 and early["stop"] == 2.4e-6
    assert early["lock_time"] == pytest.approx(2.0e-6 - 20e-9)
    assert early["events"]["lock"] == [(0.0, 0), (2.0e-6, 1)]
    assert early["final"]["vctrl"] == 0.31
    # 16 ref2 errors are needed after the lock
    assert logicbench.cut(run, 2.005e-6)["lock_time"] is None
    assert logicbench.cut(run, 3e-6)["final"]["lock"] == 0


# lock at 2.0 us, an outage of 2 us from 2.5 us that clears lock 50 ns
# later, a fresh closing at 5.5 us and lock again at 5.8 us
LOCKED_GAP = (2.5e-6, 2e-6)
LOCKED_LOCK = ((0.0, 0), (2.0e-6, 1), (2.55e-6, 0), (5.8e-6, 1))
LOCKED_CLOSED = ((0.0, 0), (1.8e-6, 1), (4.6e-6, 0), (5.5e-6, 1))


def test_lock_and_watchdog_judged_on_the_run_with_the_outage_in_lock():
    case = {"f_ref": 625e6, "ref_gap": list(LOCKED_GAP), "stop": 6.1e-6}
    run = shared_run(LOCKED_LOCK, LOCKED_CLOSED, LOCKED_GAP, 6.1e-6)
    run["events"]["band"] = [(0.0, 8), (0.5e-6, 15), (4.6e-6, 8), (4.8e-6, 15)]
    verdicts = {}
    for name in ("lock_625", "reference_loss", "outage_locked"):
        seen_case, seen = logicbench.views(name, case, run, LOGIC)
        verdicts[name] = logicbench.judge(name, seen_case, seen, PARAMS, LOGIC)
    assert verdicts["lock_625"][0], verdicts
    assert verdicts["lock_625"][1]["lock_time_us"] == pytest.approx(1.98)
    assert verdicts["reference_loss"][1]["clear_ns"] == pytest.approx(50)
    assert verdicts["outage_locked"][0], verdicts

    # lock before the outage for less than two lock windows
    late = shared_run(((0.0, 0), (2.4e-6, 1), (2.55e-6, 0), (5.8e-6, 1)), LOCKED_CLOSED,
                      LOCKED_GAP, 6.1e-6)
    seen_case, seen = logicbench.views("lock_625", case, late, LOGIC)
    assert not logicbench.judge("lock_625", seen_case, seen, PARAMS, LOGIC)[0]


def test_outage_in_gain_judged_before_the_slowed_ring_drifts():
    # outage from 1.3 us, closing at 3.8 us and lock at 4.6 us, loss by drift
    # at 5.3 us, a closing at 7.0 us and lock again at 7.4 us
    lock = ((0.0, 0), (4.6e-6, 1), (5.3e-6, 0), (7.4e-6, 1))
    closed = ((0.0, 0), (3.8e-6, 1), (5.3e-6, 0), (7.0e-6, 1))
    case = {"f_ref": 625e6, "ref_gap": [1.3e-6, 1e-6], "stop": 7.7e-6}
    run = shared_run(lock, closed, case["ref_gap"], 7.7e-6)
    seen_case, seen = logicbench.views("outage_gain", case, run, LOGIC)
    assert seen["stop"] == pytest.approx(4.6e-6 + 2 * 102.4e-9)
    assert seen["final"]["lock"] == 1
    assert logicbench.views("slow_ring", case, run, LOGIC)[1] is run


def test_every_case_has_a_run_long_enough_for_its_judge():
    chosen = logicbench.runs(PARAMS, LOGIC)
    assert list(chosen) == list(logicbench.RUN_ORDER)
    assert ({logicbench.run_of(name) for name in logicbench.CASES}
            == set(chosen) | set(logicbench.FOLLOWER_RUNS))
    window = 2 * LOGIC["LOCK_WINDOW"]
    held = logicbench.LOCK_CYCLES + logicbench.HELD_WINDOWS * window
    for name, case in chosen.items():
        cycles = case["stop"] * case["f_ref"]
        if case.get("dead_pump") or case.get("dead_pfd"):
            assert cycles >= logicbench.CLOSING_CYCLES + logicbench.DEAD_WINDOWS * window
        elif name not in ("range_150", "ring_dead"):
            assert cycles >= held, name

    # the outage in lock after two held lock windows, and a held lock after it
    source = chosen[logicbench.SOURCE_RUN]
    start, length = source["ref_gap"]
    assert start * source["f_ref"] >= held
    assert source["stop"] * source["f_ref"] >= (start + length) * source["f_ref"] + held

    # every dead loop with the pump dead and the PFD held
    for name in logicbench.CASES:
        if name.startswith("dead_"):
            case = chosen[logicbench.run_of(name)]
            assert case["dead_pump"] and case["dead_pfd"], name

    # each gain case on a run of its own gain
    for name, gain in logicbench.RELATIVE_GAINS.items():
        assert chosen[logicbench.run_of(name)]["relative_gain"] == gain
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.judge("gain_low", chosen["stage_late"], run_of(), PARAMS, LOGIC)


# ring 3% a band, +-9% of frequency at the low and high presets
STEEP = dict(PARAMS, ring=dict(PARAMS["ring"], period_a=[1 / 8e9, -1.5 / 8e9, 0.0]),
             pump=dict(PARAMS["pump"], shape_up=[1.0], shape_dn=[1.0]))


def test_reference_inside_the_reach_expects_lock():
    band = 5
    f_ref = logicbench.middle_reference(STEEP, band)
    outcome, margin = logicbench.reach_outcome(STEEP, f_ref, LOGIC)
    difference = logicbench.gain_difference(STEEP, band, f_ref, LOGIC)
    # the target sits on the middle preset's count, 3.9 counts under the
    # middle of the two gain counts, so the low side's reach is nearer
    low = logicbench.window_count(logicbench.model.ring_frequency(STEEP, band, 0.25), f_ref, 160)
    high = logicbench.window_count(logicbench.model.ring_frequency(STEEP, band, 0.37), f_ref, 160)
    assert difference == pytest.approx(high - low)
    assert 640 - 0.5 * (low + high) == pytest.approx(-3.94, abs=0.01)
    assert outcome == "lock"
    assert margin == pytest.approx(7 / 8 * difference - 3.94, abs=0.01)


def test_reference_beyond_the_reach_expects_search_fail():
    f_ref = 1.3 * logicbench.middle_reference(STEEP, 0)
    outcome, margin = logicbench.reach_outcome(STEEP, f_ref, LOGIC)
    assert outcome == "search_fail" and margin < -20


def test_gain_difference_under_the_floor_expects_search_fail():
    # PARAMS give band 15 a D of 18.5 at its own middle reference, under
    # MIN_DIFFERENCE, with the target inside both reach ends
    f_ref = logicbench.middle_reference(PARAMS, 15)
    outcome, margin = logicbench.reach_outcome(PARAMS, f_ref, LOGIC)
    difference = logicbench.gain_difference(PARAMS, 15, f_ref, LOGIC)
    assert difference == pytest.approx(18.54, abs=0.01)
    assert outcome == "search_fail"
    assert margin == pytest.approx((difference - LOGIC["MIN_DIFFERENCE"]) * 3.25 / 2)


def test_reference_beyond_the_ring_window_expects_search_fail():
    # within the count rule, but above the ring's window top
    narrow = dict(STEEP, ring=dict(STEEP["ring"], v_high=0.33))
    f_ref = 1.08 * logicbench.middle_reference(narrow, 0)
    outcome, margin = logicbench.reach_outcome(narrow, f_ref, LOGIC)
    assert outcome == "search_fail" and margin > 0


def test_reference_on_the_reach_edge_or_of_a_garbled_ring_fails():
    f_ref = logicbench.middle_reference(STEEP, 5)
    with pytest.raises(logicbench.LogicBenchError, match="within"):
        logicbench.reach_outcome(STEEP, f_ref, LOGIC, slack=200)
    broken = dict(STEEP, ring=dict(STEEP["ring"], period_b=[math.nan, 0.0, 0.0]))
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reach_outcome(broken, f_ref, LOGIC)


@pytest.mark.parametrize("final, lock_time, stop, passed", [
    ({"lock": 1}, 1.8e-6, 5e-6, True),
    ({"lock": 1}, None, 5e-6, False),
    ({"lock": 0, "search_fail": 1}, None, 5e-6, False),
    # lock held less than two lock windows when the run stops
    ({"lock": 1}, 1.8e-6, 1.8e-6, False),
])
def test_edge_reference_judged_on_its_expected_outcome(final, lock_time, stop, passed):
    f_ref = logicbench.middle_reference(STEEP, 5)
    lock = ((0.0, 0), (1.7e-6, 1)) if final["lock"] else ((0.0, 0),)
    run = run_of(lock=lock, final=final, lock_time=lock_time, stop=stop)
    ok, figures = logicbench.judge("range_700", {"f_ref": f_ref}, run, STEEP, LOGIC)
    assert ok is passed and figures["expected_lock"] == 1


def test_unclipped_gain_needs_its_rule_inside_the_clip_and_lock():
    f_ref = logicbench.middle_reference(STEEP, 5)
    difference = logicbench.gain_difference(STEEP, 5, f_ref, LOGIC, relative_gain=0.8)
    rule = loopbench.trim_rule(LOGIC["TRIM_CONSTANT"], round(difference), 1, 63)
    case = {"f_ref": f_ref}
    held = run_of(lock=((0.0, 0), (1.7e-6, 1)), final={"band": 5, "trim": rule},
                  lock_time=1.8e-6)
    passed, figures = logicbench.judge("gain_middle", case, held, STEEP, LOGIC)
    assert 1 < rule < 63 and figures["rule"] == rule
    assert passed is (logicbench.BANDWIDTH_LOW <= figures["bandwidth_ratio"]
                      <= logicbench.BANDWIDTH_HIGH)
    # the same trim without lock, or two codes off
    unlocked = run_of(final={"band": 5, "trim": rule})
    assert not logicbench.judge("gain_middle", case, unlocked, STEEP, LOGIC)[0]
    off = run_of(lock=((0.0, 0), (1.7e-6, 1)), final={"band": 5, "trim": rule + 2},
                 lock_time=1.8e-6)
    assert not logicbench.judge("gain_middle", case, off, STEEP, LOGIC)[0]


def test_a_run_that_fails_is_recorded(tmp_path):
    chosen = {"broken": {"f_ref": 625e6, "unknown_key": 1}}
    results, errors, unrun = logicbench.run_cases({"osc_file": "none.osdi"}, chosen, "none.so",
                                                  tmp_path)
    assert results == {} and "unknown case keys" in errors["broken"] and unrun == []


def test_cases_that_follow_a_failed_run_are_recorded(tmp_path):
    chosen = {"source": {"f_ref": 625e6, "unknown_key": 1}}
    follow = ("source", ("first", "second"), lambda result: {})
    results, errors, unrun = logicbench.run_cases({"osc_file": "none.osdi"}, chosen, "none.so",
                                                  tmp_path, follow)
    assert results == {} and set(errors) == {"source", "first", "second"} and unrun == []


def test_cases_that_a_run_cannot_place_fail_as_cases(tmp_path, monkeypatch):
    # the source's run errs here too, so stand in a result for it
    monkeypatch.setattr(logicbench, "run_one", lambda name, params, case, folder: (name, {}))
    monkeypatch.setattr(logicbench, "ProcessPoolExecutor", ThreadPoolExecutor)

    def builder(result):
        raise logicbench.LogicBenchError("no GAIN_HIGH in the source run")

    chosen = {"source": {"f_ref": 625e6}}
    follow = ("source", ("first", "second"), builder)
    results, errors, unrun = logicbench.run_cases({"osc_file": "none.osdi"}, chosen, "none.so",
                                                  tmp_path, follow)
    assert errors == {} and unrun == ["first", "second"] and results == {"source": {}}


def test_no_case_starts_after_a_failed_one(tmp_path, monkeypatch):
    # one run at a time, so the order is known; the second case fails its judge
    monkeypatch.setattr(logicbench, "PARALLEL", 1)
    chosen = {name: {"f_ref": 625e6, "unknown_key": 1} for name in ("a", "b", "c", "d")}
    judged = []

    def passes(name, result):
        judged.append(name)
        return name != "b"

    results, errors, unrun = logicbench.run_cases({"osc_file": "none.osdi"}, chosen, "none.so",
                                                  tmp_path, passes=passes)
    assert judged == ["a", "b"] and unrun == ["c", "d"] and set(errors) == {"a", "b"}


def test_every_case_runs_when_none_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logicbench, "PARALLEL", 1)
    chosen = {name: {"f_ref": 625e6, "unknown_key": 1} for name in ("a", "b", "c")}
    results, errors, unrun = logicbench.run_cases({"osc_file": "none.osdi"}, chosen, "none.so",
                                                  tmp_path, passes=lambda name, result: True)
    assert unrun == [] and set(errors) == {"a", "b", "c"}


def test_time_points_read_from_the_model_log(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("No. of Data Rows : 12\nNo. of Data Rows : 455145\n")
    assert logicbench.time_points(log) == 455145


def test_time_points_missing_or_unprinted_fail(tmp_path):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.time_points(tmp_path / "absent.log")
    (tmp_path / "ngspice.log").write_text("reached = 1e-6\n")
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.time_points(tmp_path / "ngspice.log")
