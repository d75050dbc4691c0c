# =============================================================================
# test_model.py: readings of the behavioural model
# =============================================================================

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tildar import loopcalc, model, waves

CASES = Path(__file__).resolve().parent / "cases" / "model"


# =============================================================================
# Lock time
# =============================================================================

def errors(times, values):
    return np.column_stack([times, values])


TIMES = np.arange(1, 2001) * 1e-9


def test_lock_time_known():
    values = np.where(TIMES < 800e-9, 40e-12, 5e-12)
    lock = [(0.0, 0), (600e-9, 1)]
    found = model.lock_time(20e-9, lock, errors(TIMES, values), TIMES[-1])
    assert found == pytest.approx(799e-9 - 20e-9)


def test_lock_time_later_of_the_two_in_both_orders():
    values = np.where(TIMES < 500e-9, 40e-12, 5e-12)
    early_lock = [(0.0, 0), (300e-9, 1)]
    late_lock = [(0.0, 0), (900e-9, 1)]
    assert model.lock_time(0.0, early_lock, errors(TIMES, values), 2e-6) == pytest.approx(499e-9)
    assert model.lock_time(0.0, late_lock, errors(TIMES, values), 2e-6) == pytest.approx(900e-9)


def test_lock_time_sign_of_error_does_not_matter():
    values = np.where(TIMES < 700e-9, -30e-12, 24e-12)
    found = model.lock_time(0.0, [(0.0, 0), (100e-9, 1)], errors(TIMES, values), 2e-6)
    assert found == pytest.approx(699e-9)


def test_lock_time_none_without_lock_or_tail():
    values = np.full(TIMES.size, 1e-12)
    assert model.lock_time(0.0, [(0.0, 0)], errors(TIMES, values), 2e-6) is None
    assert model.lock_time(0.0, [(0.0, 0), (1e-6, 1), (1.5e-6, 0)],
                           errors(TIMES, values), 2e-6) is None
    assert model.lock_time(0.0, [(0.0, 0), (1.995e-6, 1)], errors(TIMES, values), 2e-6) is None
    assert model.lock_time(0.0, [(0.0, 0), (1e-6, 1)], errors([], []), 2e-6) is None


# =============================================================================
# Open-loop margin
# =============================================================================

LOOP = dict(icp=40e-6, kvco_hz_per_v=6.9e9, r=5e3, c1=7.2e-12, c2=115e-15)
FREQ = np.geomspace(1e5, 5e9, 1401)


def sweep(delay):
    gain = loopcalc.open_loop(FREQ, **LOOP, fref2=1.25e9, delay=delay)
    return np.abs(gain), np.degrees(np.unwrap(np.angle(gain)))


@pytest.mark.parametrize("delay", [0.0, 50e-12])
def test_margin_known(delay):
    magnitude, phase = sweep(delay)
    crossing, margin = model.margin_from_ac(FREQ, magnitude, phase)
    assert crossing == pytest.approx(loopcalc.crossover(**LOOP), rel=1e-3)
    assert margin == pytest.approx(loopcalc.phase_margin(**LOOP, fref2=1.25e9, delay=delay),
                                   abs=0.05)


def test_margin_phase_turns_do_not_matter():
    magnitude, phase = sweep(0.0)
    plain = model.margin_from_ac(FREQ, magnitude, phase)
    for turns in (-1, 1, 2):
        assert model.margin_from_ac(FREQ, magnitude, phase + 360 * turns) == pytest.approx(plain)


def test_margin_sees_more_delay():
    short = model.margin_from_ac(FREQ, *sweep(0.0))[1]
    long = model.margin_from_ac(FREQ, *sweep(200e-12))[1]
    assert short - long == pytest.approx(360 * 200e-12 * loopcalc.crossover(**LOOP), rel=0.01)


def test_margin_garbled_fails():
    magnitude, phase = sweep(0.0)
    with pytest.raises(model.ModelError):
        model.margin_from_ac(FREQ, magnitude * 1e-6, phase)
    with pytest.raises(model.ModelError):
        model.margin_from_ac(FREQ[:2], magnitude[:2], phase[:2])
    bad = magnitude.copy()
    bad[5] = np.nan
    with pytest.raises(model.ModelError):
        model.margin_from_ac(FREQ, bad, phase)
    with pytest.raises(model.ModelError):
        model.margin_from_ac(FREQ[::-1], magnitude, phase)


@pytest.mark.parametrize("pole, tune_delay", [(None, 0.0), (415e6, 69e-12)])
def test_open_loop_deck_matches_loopcalc(tmp_path, pole, tune_delay):
    assert shutil.which("ngspice"), "ngspice is not installed"
    tau = 1 / (2 * math.pi * pole) if pole else 0.0
    point = {"icp": LOOP["icp"], "kvco": LOOP["kvco_hz_per_v"], "r": LOOP["r"],
             "c1": LOOP["c1"], "c2": LOOP["c2"], "sampling": 0.4e-9, "delay": 50e-12,
             "tune_tau": tau, "tune_delay": tune_delay}
    model.simulate([model.job("openloop", "open_loop.sp", point)], tmp_path)
    data = waves.read_wrdata(tmp_path / "openloop" / "openloop.txt")
    crossing, margin = model.margin_from_ac(data["frequency"], data["magnitude"], data["phase"])
    assert crossing == pytest.approx(loopcalc.crossover(**LOOP, tune_tau=tau), rel=2e-3)
    assert margin == pytest.approx(loopcalc.phase_margin(**LOOP, fref2=1.25e9,
                                                         delay=50e-12 + tune_delay,
                                                         tune_tau=tau), abs=0.1)


# =============================================================================
# Events
# =============================================================================

def test_vcd_and_bus():
    events = model.read_vcd(CASES / "events.vcd")
    assert events["lock"] == [(0.0, 0), (pytest.approx(9e-9), 1)]
    band = model.bus(events, "band", 2)
    assert band == [(0.0, 0), (pytest.approx(2e-9), 3), (pytest.approx(5e-9), 2)]
    assert model.value_at(band, 4e-9) == 3
    assert model.changes([(0, 0), (1, 0), (2, 1), (3, 1)]) == [(0, 0), (2, 1)]


def test_vcd_garbled_or_missing_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_vcd(CASES / "garbled.vcd")
    with pytest.raises(model.ModelError):
        model.read_vcd(tmp_path / "absent.vcd")
    (tmp_path / "empty.vcd").write_text("")
    with pytest.raises(model.ModelError):
        model.read_vcd(tmp_path / "empty.vcd")
    with pytest.raises(model.ModelError):
        model.bus({}, "band", 4)


# =============================================================================
# Fits
# =============================================================================

def test_quadratic_known():
    x = np.array([-0.06, 0.0, 0.06])
    coefficients = model.quadratic(x, 1e-10 - 2e-10 * x + 3e-10 * x ** 2)
    assert coefficients == pytest.approx([1e-10, -2e-10, 3e-10], rel=1e-6)
    with pytest.raises(model.ModelError):
        model.quadratic(x[:2], x[:2])


def params_for(gain_per_v):
    """Bands 0 and 15 at 7 and 2 GHz, slope gain_per_v about 0.3 V."""
    period_a = [1 / 7e9, -gain_per_v / 7e9, 0.0]
    per_code = (1 / 2e9 - 1 / 7e9) / 15
    period_b = [per_code, -gain_per_v * per_code, 0.0]
    ring = {"v_middle": 0.3, "v_low": 0.15, "v_high": 0.5,
            "period_a": period_a, "period_b": period_b}
    pump = {"v_middle": 0.3, "v_low": 0.15, "v_high": 0.5,
            "up_off": [40e-6, 0, 0], "dn_off": [44e-6, 0, 0],
            "up_on": [40e-6, 80e-6, 0], "dn_on": [44e-6, 88e-6, 0],
            "track_v": [0.15, 0.3, 0.5],
            "up_track": [28e-6, 40e-6, 56e-6], "dn_track": [30.8e-6, 44e-6, 61.6e-6]}
    return {"ring": ring, "pump": pump}


def test_ring_and_pump_readings():
    params = params_for(1.2)
    assert model.ring_frequency(params, 0, 0.3) == pytest.approx(7e9)
    assert model.ring_frequency(params, 15, 0.3) == pytest.approx(2e9)
    assert model.kvco(params, 0, 0.3) / 7e9 == pytest.approx(1.2, rel=1e-3)
    assert model.kvco(params, 0, 0.3) > 0
    assert model.pump_current(params, 16, 0.3) == pytest.approx(21e-6)
    assert model.pump_current(params, 32, 0.35) == pytest.approx(42e-6 * 1.1)
    assert model.pump_current(params, 32, 0.35, track=False) == pytest.approx(42e-6)


def test_tracked_pump_is_the_swept_points_joined():
    params = params_for(1.2)
    # halfway between the points at 0.3 and 0.5 V, and clamped below 0.15 V
    up, dn = model.pump_branches(params, 32, 0.4)
    assert up == pytest.approx(48e-6)
    assert dn == pytest.approx(52.8e-6)
    assert model.pump_branches(params, 16, 0.05) == pytest.approx((14e-6, 15.4e-6))
    assert model.pump_branches(params, 32, 0.3, track=False) == pytest.approx((40e-6, 44e-6))


def test_band_table_scales_the_measured_bands():
    params = params_for(1.2)
    f3 = model.ring_frequency(params, 3, 0.3)
    f2 = model.ring_frequency(params, 2, 0.3)
    f3_low = model.ring_frequency(params, 3, 0.25)
    # band 3 runs 1% slow at the middle preset and 2% slow 50 mV below it,
    # band 2 0.5% fast
    measured = [(3, 0.3, f3 / 1.01), (3, 0.25, f3_low / 1.02), (2, 0.3, f2 / 0.995)]
    params["ring"].update(model.band_table(params, measured))
    ring = params["ring"]
    assert ring["scale"][3] == pytest.approx(1.01)
    assert ring["scale"][2] == pytest.approx(0.995)
    assert ring["slope"][3] == pytest.approx((1.02 - 1.01) / -0.05)
    assert ring["scale"][0] == ring["scale"][15] == 1.0
    assert ring["scale"][9] == pytest.approx(1.01 + (1 - 1.01) * 6 / 12)
    assert model.ring_frequency(params, 3, 0.3) == pytest.approx(f3 / 1.01)
    assert model.ring_frequency(params, 3, 0.25) == pytest.approx(f3_low / 1.02)
    assert model.ring_frequency(params, 2, 0.3) == pytest.approx(f2 / 0.995)


def test_band_table_point_off_middle_alone_fails():
    params = params_for(1.2)
    with pytest.raises(model.ModelError):
        model.band_table(params, [(3, 0.25, 5e9)])
    with pytest.raises(model.ModelError):
        model.band_table(params, [(3, 0.3, 0.0)])


def test_ring_run_reading(tmp_path):
    vdd = 0.7
    t = np.arange(0, 4e-9, 0.5e-12)
    frequency = 5e9
    start = model.RING_ENABLE + 0.3e-9
    phase = np.clip(t - start, 0, None) * frequency
    outp = np.where(t > start, 0.35 - 0.35 * np.cos(2 * np.pi * phase), 0.0)
    # fb toggles 24 ps after every second rising crossing of outp
    rises = start + (np.arange(0, 20) + 0.25) / frequency
    fb_level = np.zeros_like(t)
    for k, when in enumerate(rises):
        fb_level[t > when + 24e-12] = 0.7 * ((k + 1) % 2)
    rows = np.column_stack([t, outp, fb_level])
    path = tmp_path / "ring.txt"
    np.savetxt(path, rows, header="time v(outp) v(q0)", comments="")
    found, = model.read_ring(path, vdd)
    assert found["frequency"] == pytest.approx(frequency, rel=1e-4)
    assert found["divider_delay"] == pytest.approx(24e-12, abs=1e-12)
    assert found["start"] == pytest.approx(start + 0.25 / frequency - 0.41e-9, abs=2e-12)


def test_ring_run_missing_or_short_fails(tmp_path):
    with pytest.raises(Exception):
        model.read_ring(tmp_path / "absent.txt", 0.7)
    t = np.arange(0, 1e-9, 1e-12)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([t, 0 * t, 0 * t]),
               header="time v(outp) v(q0)", comments="")
    with pytest.raises(model.ModelError):
        model.read_ring(tmp_path / "flat.txt", 0.7)


def test_ring_segments_are_read_apart(tmp_path):
    vdd = 0.7
    t = np.arange(0, 8e-9, 0.5e-12)
    # 5 GHz until 4 ns, then 4 GHz
    segments, stop = model.ring_segments([(2, 0.3, 200e-12), (3, 0.3, 250e-12)])
    change = segments[1][0]
    assert 4e-9 > change > model.RING_ENABLE + model.RING_SETTLE
    phase = np.where(t < change, t * 5e9, change * 5e9 + (t - change) * 4e9)
    outp = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    fb = 0.35 - 0.35 * np.cos(2 * np.pi * (phase - 0.1) / 4)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack([t, outp, fb]), header="time v(outp) v(q0)", comments="")
    first, second = model.read_ring(path, vdd, segments)
    assert first["frequency"] == pytest.approx(5e9, rel=1e-4)
    assert second["frequency"] == pytest.approx(4e9, rel=1e-4)


def test_steps_hold_each_segment_level():
    points = [(5, 0.30, 200e-12), (4, 0.35, 200e-12)]
    segments, _ = model.ring_segments(points)
    text = model.steps_text(points, segments, 0.7, "a test")
    assert text.startswith("* steps.inc: generated by tildar.model")
    # band 5 is 0101 and band 4 0100: bit 0 falls and vctrl rises at the change
    assert "vb0 band0 vss pwl(" in text and "vb2 band2 vss pwl(" in text
    assert f"{segments[1][0]:.12e} 0.7" in text
    assert f"{segments[1][0] + model.RING_EDGE:.12e} 0.35" in text


def test_coldplot_missing_run_fails(tmp_path):
    from tildar import coldplot
    with pytest.raises(ValueError):
        coldplot.load(tmp_path, "high")
    (tmp_path / "cold_high").mkdir()
    (tmp_path / "cold_high" / "result.json").write_text('{"events": {}}')
    with pytest.raises(ValueError):
        coldplot.load(tmp_path, "high")


# =============================================================================
# Pump charge against the age of a pulse
# =============================================================================

ERRORS = (-35e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 35e-12)


def charges(up_slopes, dn_slopes, current=40e-6, offset=-0.3e-15):
    """Cycle charge of a pump whose current is slope x current per 10 ps band."""
    def grown(error, slopes):
        edges = (0, 10e-12, 20e-12, 35e-12)
        total = 0.0
        for k, slope in enumerate(slopes):
            span = min(max(abs(error) - edges[k], 0), edges[k + 1] - edges[k])
            total += slope * current * span
        return total
    return [offset + (grown(e, up_slopes) if e > 0 else -grown(e, dn_slopes)) for e in ERRORS]


def test_charge_shape_known():
    ages, up, dn, _ = model.charge_shape(ERRORS, charges((0.96, 0.8, 0.5), (0.9, 0.7, 0.6)),
                                      40e-6, 35e-12)
    assert ages == pytest.approx([40e-12, 50e-12, 62.5e-12])
    assert up == pytest.approx([0.96, 0.8, 0.5])
    assert dn == pytest.approx([0.9, 0.7, 0.6])


def test_charge_shape_sides_not_swapped():
    # a pump that loses charge only on its up pulses
    ages, up, dn, _ = model.charge_shape(ERRORS, charges((1.0, 0.5, 0.5), (1.0, 1.0, 1.0)),
                                      40e-6, 35e-12)
    assert up[-1] == pytest.approx(0.5) and dn[-1] == pytest.approx(1.0)
    ages, up, dn, _ = model.charge_shape(ERRORS, charges((1.0, 1.0, 1.0), (1.0, 0.5, 0.5)),
                                      40e-6, 35e-12)
    assert up[-1] == pytest.approx(1.0) and dn[-1] == pytest.approx(0.5)


def test_charge_shape_scales_with_current():
    # twice the DC current for the same charges halves the shape
    _, up, _, _ = model.charge_shape(ERRORS, charges((1.0, 1.0, 1.0), (1.0, 1.0, 1.0)),
                                  80e-6, 35e-12)
    assert up == pytest.approx([0.5, 0.5, 0.5])


def test_charge_shape_keeps_a_dip_as_measured():
    # at ss and ff the up slope dips between 10 and 20 ps and rises again
    ages, up, dn, _ = model.charge_shape(ERRORS, charges((0.96, 0.4, 0.8), (0.9, 0.9, 0.9)),
                                      40e-6, 35e-12)
    assert up == pytest.approx([0.96, 0.4, 0.8])


def test_charge_shape_interpolates_zero_between_measured_errors():
    # measured errors 0.4 ps off the plan, with no case at zero: the charge
    # at zero is interpolated, and the slopes away from it are unchanged
    shifted = [e + 0.4e-12 for e in ERRORS[:3] + ERRORS[4:]]
    values = charges((1.0, 0.8, 0.5), (1.0, 0.8, 0.5))
    slope = 40e-6
    moved = [q + 0.4e-12 * slope for q in values[:3] + values[4:]]
    ages, up, dn, _ = model.charge_shape(shifted, moved, 40e-6, 35e-12)
    assert up[-1] == pytest.approx(0.5) and dn[-1] == pytest.approx(0.5)
    assert up[0] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("errors, values", [
    ((1e-12, 10e-12, 20e-12, 30e-12, 35e-12),
     [0.1e-15, 0.4e-15, 0.8e-15, 1.2e-15, 1.4e-15]),                  # errors on one side only
    (tuple(reversed(ERRORS)), charges((1, 1, 1), (1, 1, 1))),          # unordered errors
    (ERRORS, [0.0] * len(ERRORS)),                                     # no charge at all
    (ERRORS, charges((1, 1, 1), (1, 1, 1))[:-1] + [float("nan")]),     # garbled reading
])
def test_charge_shape_garbled_fails(errors, values):
    with pytest.raises(model.ModelError):
        model.charge_shape(errors, values, 40e-6, 35e-12)


# -----------------------------------------------------------------------------
# Each bench's own fit
# -----------------------------------------------------------------------------
def test_fit_runs_in_the_bench_folder_alone(tmp_path, monkeypatch):
    folders = []

    def recorded(jobs, folder, cost=None, parallel=model.PARALLEL):
        folders.append(Path(folder))
        raise model.ModelError("network: the fit deck did not finish")

    monkeypatch.setattr(model, "simulate", recorded)
    state = {"dir": str(tmp_path / "bench"), "header": "h", "netlist": "n",
             "vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0}
    with pytest.raises(model.ModelError):
        model.fit(state)
    assert folders == [tmp_path / "bench" / "fit"]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bench"]


# =============================================================================
# Model deck cases
# =============================================================================

DECK_PARAMS = {
    "vdd": 0.7,
    "ring": {"v_middle": 0.31, "v_low": 0.15, "v_high": 0.50, "start": 0.6e-9,
             "period_a": [1 / 8e9, -0.35 / 8e9, 0.0], "period_b": [0.03 / 8e9, 0.0, 0.0]},
    "pump": {"v_middle": 0.31, "v_low": 0.15, "v_high": 0.5,
             "up_on": [50e-6, 0, 0], "dn_on": [50e-6, 0, 0],
             "up_off": [50e-6, 0, 0], "dn_off": [50e-6, 0, 0],
             "track_v": [0.15 + k * 0.35 / 11 for k in range(12)],
             "up_track": [50e-6] * 12, "dn_track": [50e-6] * 12,
             "shape_up": [1.0, 0.9], "shape_dn": [1.0, 0.9], "shape_reset": 35e-12,
             "shape_zero_up": 1.0, "shape_zero_dn": 1.0,
             "shape_ages": [40e-12, 60e-12]},
    "filter": {"r": 5e3, "c1": 7.2e-12, "c2": 115e-15, "r_drive": 530.0, "r_park": 14e3,
               "park": 0.3},
    "presets": {"low": 0.25, "middle": 0.31, "high": 0.37},
    "timing": {"doubler_delay": 44e-12, "doubler_width": 56e-12, "pfd_up_delay": 23e-12,
               "pfd_dn_delay": 22e-12, "pfd_up_width": 34e-12, "pfd_dn_width": 36e-12,
               "divider_delay": 24e-12},
    "stage": {"fb16_rise": 26e-12, "fb16_fall": 25e-12, "fbq1_rise": 27e-12,
              "fbq1_fall": 26e-12},
    "stage_delay": 26e-12,
}


TUNE_5G = {"target": 5.0e9, "tau": 1 / (2 * math.pi * 415e6), "delay": 69e-12}
TUNE_2G5 = {"target": 2.5e9, "tau": 1 / (2 * math.pi * 300e6), "delay": 0.0}
DECK_PARAMS["tuning"] = [TUNE_5G, TUNE_2G5]

KNOTS = model.SHAPE_KNOTS
DECK_PARAMS["pump"].update(knots_up_ages=[(40 + 5 * k) * 1e-12 for k in range(KNOTS)],
                           knots_up=[1.0 - 0.02 * k for k in range(KNOTS)],
                           knots_dn_ages=[(38 + 5 * k) * 1e-12 for k in range(KNOTS - 1)],
                           knots_dn=[0.9 - 0.01 * k for k in range(KNOTS - 1)])


def values(**case):
    return model.loop_values(DECK_PARAMS, dict({"f_ref": 625e6}, **case), 8e-6)


def deck_names(name):
    """Every parameter that a deck under model/ names in braces."""
    text = (model.MODEL_DIR / name).read_text()
    text = "\n".join(row for row in text.splitlines() if not row.startswith("*"))
    words = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        words |= set(re.findall(r"(?<![0-9.])[A-Za-z_][A-Za-z_0-9]*", expression))
    own = set(re.findall(r"^\.param\s+(\w+)", text, re.M))
    return words - own


def test_loop_decks_get_every_parameter_they_name():
    given = set(values()) | set(model.loop_values(DECK_PARAMS, {}, 1e-6, step_mode=True))
    loop = deck_names("loop.sp")
    assert "pump_on" in loop and f"dn_age{KNOTS}" in loop
    assert loop <= given
    assert deck_names("cold_start.sp") <= given
    held = given | {f"band{k}" for k in range(4)} | {f"trim{k}" for k in range(6)}
    assert deck_names("phase_step.sp") <= held


def test_values_switch_the_dead_blocks():
    plain = values()
    assert (plain["pfd_on"], plain["pump_on"], plain["ring_dead"], plain["track_on"]) == (1, 1, 0, 1)
    assert values(dead_pfd=True)["pfd_on"] == 0
    assert values(dead_pump=True)["pump_on"] == 0
    assert values(ring_dead=True)["ring_dead"] == 1
    assert values(track=False)["track_on"] == 0


def test_values_pump_in_microamps_and_shape_in_ps():
    found = values()
    assert found["up_on0"] == pytest.approx(50.0)
    assert found["up_age1"] == pytest.approx(40.0)
    assert found["dn_age1"] == pytest.approx(38.0)
    assert found[f"up_age{KNOTS}"] == pytest.approx(40.0 + 5 * (KNOTS - 1))
    assert (found["up2"], found["dn2"]) == pytest.approx((0.98, 0.89))
    assert found["reset_ps"] == pytest.approx(35.0)


def test_values_pad_the_shorter_side_with_its_last_knot():
    found = values()
    last = KNOTS - 1
    assert found[f"dn_age{KNOTS}"] == pytest.approx(found[f"dn_age{last}"] + 1.0)
    assert found[f"dn{KNOTS}"] == found[f"dn{last}"]
    ages = [found[f"dn_age{k}"] for k in range(1, KNOTS + 1)]
    assert all(b > a for a, b in zip(ages, ages[1:]))


def test_values_with_too_many_knots_fail():
    long = [(40 + k) * 1e-12 for k in range(KNOTS + 1)]
    params = dict(DECK_PARAMS, pump=dict(DECK_PARAMS["pump"], knots_up_ages=long,
                                         knots_up=[1.0] * (KNOTS + 1)))
    with pytest.raises(model.ModelError):
        model.loop_values(params, {}, 8e-6)


def test_charge_shape_keeps_each_side_on_its_own_errors():
    _, _, _, sides = model.charge_shape(ERRORS, charges((1.0, 0.5, 0.5), (1.0, 1.0, 1.0)),
                                        40e-6, 35e-12)
    up_ages, up = sides["up"]
    dn_ages, dn = sides["dn"]
    assert len(up_ages) == np.count_nonzero(np.asarray(ERRORS) > 0)
    assert len(dn_ages) == np.count_nonzero(np.asarray(ERRORS) < 0)
    assert up[-1] == pytest.approx(0.5, rel=0.01)
    assert dn[-1] == pytest.approx(1.0, rel=0.01)


def test_values_reference_gap_stops_and_returns():
    found = values(ref_gap=[1.5e-6, 1e-6])
    assert (found["gap_start"], found["gap_end"]) == pytest.approx((1.5e-6, 2.5e-6))
    stopped = values(ref_stop=2e-6)
    assert stopped["gap_start"] == pytest.approx(2e-6)
    assert stopped["gap_end"] > 8e-6
    assert values()["gap_start"] > 8e-6


@pytest.mark.parametrize("case", [
    {"ref_gap": [1.5e-6, 1e-6], "ref_stop": 2e-6},
    {"ref_gap": [1.5e-6, 0.0]},
    {"ref_gap": [-1e-9, 1e-6]},
])
def test_values_reference_gap_garbled_fails(case):
    with pytest.raises(model.ModelError):
        values(**case)


def test_values_slow_after_lock_caps_the_ring():
    assert values(slow_after_lock=0.99)["f_cap"] == pytest.approx(0.99 * 8 * 625e6)
    assert values()["f_cap"] == 0
    text = (model.MODEL_DIR / "cold_start.sp").read_text()
    assert "alocked   one lock NULL NULL locked locked_b dff_fast" in text
    assert "aslow     [locked reopened_b] slow and_fast" in text


def test_values_relative_gain_holds_each_band():
    found = values(relative_gain=0.8)
    assert found["relative_gain"] == 0.8
    assert found["period_a1"] == found["period_b1"] == 0.0
    assert values()["period_a1"] == pytest.approx(-0.35 / 8e9)


def test_params_text_is_marked_and_exact():
    text = model.params_text({"a": 1.0 / 3.0, "b": 2}, "a test")
    rows = text.splitlines()
    assert rows[0].startswith("* params.inc: generated by tildar.model")
    assert float(rows[1].split("=")[1]) == 1.0 / 3.0
    with pytest.raises(model.ModelError):
        model.params_text({"a": float("nan")}, "a test")


def test_reference_pwl_edges_in_order():
    text = model.reference_pwl([1e-9, 1.4e-9], 0.7)
    assert text.startswith("* reference.inc: generated by tildar.model")
    body = text.split("pwl(")[1].rstrip(" )\n")
    knots = [float(v) for row in body.splitlines() for v in row.lstrip("+ ").split()]
    assert knots == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, 0.7, 1.4e-9, 0.7, 1.42e-9, 0],
                                  abs=1e-18)


def edge_wave(t, rises, falls, vdd=0.7, ramp=4e-12):
    """A wave that crosses vdd/2 at every rise and fall given."""
    level = np.zeros_like(t)
    for when in sorted([(w, 1) for w in rises] + [(w, 0) for w in falls]):
        start = when[0] - ramp / 2
        ramped = np.clip((t - start) / ramp, 0, 1)
        level = np.where(t >= start, level * (1 - ramped) + when[1] * ramped, level)
    return vdd * level


def test_slice_timing_reads_each_delay(tmp_path):
    errors = model.SLICE_GROUPS[0]
    plan, _ = model.slice_plan(errors)
    t = np.arange(0, 0.5e-9 + (len(plan) + 1) * model.SLICE_PERIOD, 1e-12)
    ref_in = 0.5e-9 + np.arange(len(plan)) * model.SLICE_PERIOD
    ref2 = ref_in + 40e-12
    fb = ref2.copy()
    up, dn = ref2 + 20e-12, fb + 22e-12
    # (fb16, fbq1) steps 00 10 11 01 on successive fb rises
    fb16_rise, fbq1_rise = fb[0::4] + 15e-12, fb[1::4] + 17e-12
    fb16_fall, fbq1_fall = fb[2::4] + 16e-12, fb[3::4] + 18e-12
    columns = {
        "v(ref2)": edge_wave(t, ref2, ref2 + 50e-12), "v(fb)": edge_wave(t, fb, fb + 0.4e-9),
        "i(vq)": 0 * t,
        "v(ref_in)": edge_wave(t, ref_in[0::2], ref_in[1::2]),
        "v(up)": edge_wave(t, up, up + 30e-12), "v(dn)": edge_wave(t, dn, dn + 34e-12),
        "v(fb16)": edge_wave(t, fb16_rise, fb16_fall), "v(fbq1)": edge_wave(t, fbq1_rise, fbq1_fall),
    }
    path = tmp_path / "slice.txt"
    np.savetxt(path, np.column_stack([t] + list(columns.values())),
               header="time " + " ".join(columns), comments="")
    found = model.read_slice_timing(path, 0.7, errors)
    assert found["doubler_delay"] == pytest.approx(40e-12, abs=0.5e-12)
    assert found["doubler_width"] == pytest.approx(50e-12, abs=0.5e-12)
    assert found["pfd_up_delay"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["pfd_dn_delay"] == pytest.approx(22e-12, abs=0.5e-12)
    assert found["pfd_up_width"] == pytest.approx(30e-12, abs=0.5e-12)
    assert found["pfd_dn_width"] == pytest.approx(34e-12, abs=0.5e-12)
    assert found["stage"]["fb16_rise"] == pytest.approx(15e-12, abs=0.5e-12)
    assert found["stage"]["fbq1_fall"] == pytest.approx(18e-12, abs=0.5e-12)
    assert found["gray_ok"]

    # the stages swapped step 00 01 11 10, and a run short of its plan fails
    columns["v(fb16)"], columns["v(fbq1)"] = columns["v(fbq1)"], columns["v(fb16)"]
    np.savetxt(path, np.column_stack([t] + list(columns.values())),
               header="time " + " ".join(columns), comments="")
    assert not model.read_slice_timing(path, 0.7, errors)["gray_ok"]
    with pytest.raises(model.ModelError):
        model.read_slice_timing(path, 0.7, model.SLICE_ERRORS)


def test_job_of_a_missing_deck_fails():
    with pytest.raises(model.ModelError):
        model.job("x", "nodeck.sp")


def test_run_check_reads_the_printed_end_time(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("reached = 3.160450000000e-07\n")
    assert model._check_log("run", log, 0, 3.16045e-7)
    log.write_text("reached = 3.160440000000e-07\n")
    with pytest.raises(model.ModelError):
        model._check_log("run", log, 0, 3.16045e-7)
    log.write_text("no end time\n")
    with pytest.raises(model.ModelError):
        model._check_log("run", log, 0, 3.16045e-7)
    with pytest.raises(model.ModelError):
        model._check_log("run", log, 1)


def test_run_case_refuses_the_old_slowing_key(tmp_path):
    with pytest.raises(model.ModelError, match="slow_after_close"):
        model.run_case(DECK_PARAMS, {"slow_after_close": 0.96}, tmp_path)


# -----------------------------------------------------------------------------
# Pump charge on the slice of the loop
# -----------------------------------------------------------------------------

VDD = 0.7


def pulse(time, edge, width=100e-12, ramp=10e-12):
    """A pulse of VDD with linear 10 ps edges, centred on its crossings."""
    rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
    fall = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return VDD * (rise - fall)


def slice_waves(path, fb_offset=0.0, gain=40e-6, fb_jitter=0.0, drop_edge=False, drift=0.0,
                errors=model.SLICE_ERRORS, early_fb=False):
    """A wrdata file of the charge slice: ref2 on the plan, fb fixed, and a
    pump current pulse of gain x error in each ref2 cycle."""
    plan, _ = model.slice_plan(errors)
    period = model.SLICE_PERIOD
    fb = [model.SLICE_START + k * period + fb_offset for k in range(len(plan) + 1)]
    ref2 = [f - e for f, e in zip(fb, plan)]
    if early_fb:
        fb.insert(0, model.SLICE_START - 0.6 * period)
    if drop_edge:
        ref2 = ref2[:-1]
    time = np.arange(0, fb[-1] + period, 0.5e-12)
    v_ref2 = np.zeros_like(time)
    v_fb = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, edge in enumerate(ref2):
        v_ref2 += pulse(time, edge)
        error = plan[k]
        # a 20 ps current pulse carrying gain * error
        carrying = (time >= edge + 10e-12) & (time < edge + 30e-12)
        # a lead that still settles loses drift a cycle less as it goes on
        late = -drift * max(model.SLICE_LEAD - k, 0)
        current[carrying] = (gain * error + late) / 20e-12
    for k, edge in enumerate(fb):
        v_fb += pulse(time, edge + fb_jitter * (k % 2))
    rows = np.column_stack([time, v_ref2, v_fb, current])
    header = "time v(ref2) v(fb) i(vq)"
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_charge_slice_reads_errors_and_charges(tmp_path):
    errors, charges = model.read_charge_slice(slice_waves(tmp_path / "s.txt"), VDD)
    assert errors == pytest.approx(sorted(model.SLICE_ERRORS), abs=0.05e-12)
    # gain * error, positive when fb lags ref2
    assert charges == pytest.approx([40e-6 * e for e in errors], rel=0.03, abs=0.01e-15)
    assert charges[0] < 0 < charges[-1]


def test_charge_slice_groups_read_their_own_errors(tmp_path):
    assert sorted(sum(model.SLICE_GROUPS, ())) == sorted(model.SLICE_ERRORS)
    for k, group in enumerate(model.SLICE_GROUPS):
        path = slice_waves(tmp_path / f"s{k}.txt", errors=group)
        errors, charges = model.read_charge_slice(path, VDD, group)
        assert errors == pytest.approx(sorted(group), abs=0.05e-12)
        assert charges == pytest.approx([40e-6 * e for e in errors], rel=0.03, abs=0.01e-15)
    # a group read against the other group's plan fails
    path = slice_waves(tmp_path / "s.txt", errors=model.SLICE_GROUPS[0])
    with pytest.raises(model.ModelError):
        model.read_charge_slice(path, VDD, model.SLICE_GROUPS[1])


def test_charge_slice_whose_lead_still_settles_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_charge_slice(slice_waves(tmp_path / "s.txt", drift=0.05e-15), VDD)


def test_charge_slice_with_fb_ahead_of_the_first_ref2_edge_fails(tmp_path):
    with pytest.raises(model.ModelError, match="before the first ref2 edge"):
        model.read_charge_slice(slice_waves(tmp_path / "s.txt", early_fb=True), VDD)


def test_charge_slice_with_an_edge_missing_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_charge_slice(slice_waves(tmp_path / "s.txt", drop_edge=True), VDD)


def test_charge_slice_missing_column_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("time v(ref2) v(fb)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(waves.WaveError):
        model.read_charge_slice(path, VDD)


def test_align_reads_fb_less_ref2(tmp_path):
    # even reference edges over the alignment run: fb 123 ps after ref2, and
    # 123 ps before it
    for offset in (123e-12, -123e-12):
        path = tmp_path / "a.txt"
        period = model.SLICE_PERIOD
        count = model.SLICE_ALIGN + 1
        time = np.arange(0, model.SLICE_START + (count - 0.5) * period, 0.5e-12)
        ref2 = [model.SLICE_START + k * period for k in range(count)]
        v_ref2 = np.zeros_like(time)
        v_fb = np.zeros_like(time)
        for edge in ref2:
            v_ref2 += pulse(time, edge)
            v_fb += pulse(time, edge + offset)
        np.savetxt(path, np.column_stack([time, v_ref2, v_fb]), header="time v(ref2) v(fb)",
                   comments="")
        assert model.read_align(path, VDD) == pytest.approx(offset, abs=0.5e-12)


def slice_state():
    return {"header": "header.sp", "netlist": "cells.spice", "vdd": VDD}


def test_slice_deck_starts_from_an_operating_point():
    deck = (model.MODEL_DIR / "fit_slice.sp").read_text()
    lines = deck.splitlines()
    assert "vsup vdd 0 {vdd}" in lines
    assert not [line for line in lines if line.startswith(".tran") and "uic" in line]
    # PFD reset and both dividers set while the operating point is found
    assert ".ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.master_dn)=0" in lines
    assert any(line.startswith(".options rshunt=") for line in lines)
    assert any(line.startswith(".ic v(xdiv.out0)=") and "v(xdiv16.out0)=" in line
               for line in lines)
    # vctrl is loaded by the filter and the pump only
    assert "tildar_vco" not in "\n".join(line for line in lines if not line.startswith("*"))


def test_slice_jobs_place_every_planned_edge():
    plan, _ = model.slice_plan()
    item = model.charge_slice_job(slice_state(), 0.31, 50e-12)
    pwl = item["files"]["reference.inc"].split("pwl(")[1].split(")")[0]
    knots = [float(value) for line in pwl.splitlines() for value in line.lstrip("+ ").split()]
    times = knots[0::2]
    # a flat start, then two knots a reference edge
    assert len(times) == 1 + 2 * len(plan)
    assert times[1] == pytest.approx(model.SLICE_START + 50e-12)
    assert item["stop"] == pytest.approx(times[-2] + model.SLICE_PERIOD)
    assert item["params"]["slice_stop"] == item["stop"]
    assert item["params"]["vhold"] == 0.31
    assert [item["params"][f"trim{k}"] for k in reversed(range(6))] == [0, 1, 1, 1, 1, 0]
    align = model.align_job(slice_state(), 0.31)
    last = model.SLICE_START + model.SLICE_ALIGN * model.SLICE_PERIOD
    assert align["stop"] == pytest.approx(last + 0.5 * model.SLICE_PERIOD)


def test_locked_swing_from_the_duty():
    assert model.locked_swing(625e6, 0.49) == pytest.approx(8e-12)
    assert model.locked_swing(312.5e6, 0.49) == pytest.approx(16e-12)
    assert model.locked_swing(625e6, 0.51) == pytest.approx(8e-12)


def test_charge_gain_is_the_chord_over_the_swing():
    errors = [k * 5e-12 for k in range(-9, 10)]
    # up slope 1.0, down slope 0.6 of a 40 uA current
    charges = [40e-6 * (1.0 if e > 0 else 0.6) * e for e in errors]
    params = {"pump": {"charge_errors": errors, "charges": charges, "charge_current": 40e-6,
                       "shape_up": [1.0], "shape_dn": [0.6]}}
    assert model.charge_gain(params, 10e-12) == pytest.approx(0.8)
    assert model.charge_gain(params) == pytest.approx(0.8)
    with pytest.raises(model.ModelError):
        model.charge_gain(params, 50e-12)


def test_zero_error_shapes_give_the_measured_charge():
    # 40 and 38 uA pulses of 35 and 37 ps, 0.12 fC measured at zero error
    up, down = model.zero_error_shapes(0.12e-15, 40e-6, 38e-6, 35e-12, 37e-12, 0.9)
    assert up * 40e-6 * 35e-12 - down * 38e-6 * 37e-12 == pytest.approx(0.12e-15)
    assert up + down == pytest.approx(1.8)
    # a charge of the other sign moves the shares the other way
    up2, down2 = model.zero_error_shapes(-0.12e-15, 40e-6, 38e-6, 35e-12, 37e-12, 0.9)
    assert up2 < up and down2 > down


def test_zero_error_shapes_out_of_reach_fail():
    with pytest.raises(model.ModelError):
        model.zero_error_shapes(5e-15, 40e-6, 40e-6, 35e-12, 35e-12, 0.9)
    with pytest.raises(model.ModelError):
        model.zero_error_shapes(0.1e-15, 0.0, 40e-6, 35e-12, 35e-12, 0.9)


def test_behavioural_sources_hold_one_name_a_brace():
    # numparam pastes a B-source's braces in name by name, unevaluated
    for path in sorted(model.MODEL_DIR.glob("*.sp")):
        source = False
        for row in path.read_text().splitlines():
            if not row.startswith("+"):
                source = row[:1].lower() == "b"
            if source:
                for inside in re.findall(r"\{([^}]*)\}", row):
                    assert re.fullmatch(r"\s*\w+\s*", inside), f"{path.name}: {row}"


# =============================================================================
# Tuning path
# =============================================================================

T_STEP = 1.92e-9
F_STEP = 50e6


def settled_share(t, tau, delay):
    return np.where(t > T_STEP + delay, -np.expm1(-(t - T_STEP - delay) / tau), 0.0)


def tuning_periods(pole, delay=0.0, final=F_STEP, period=200e-12, first=1.0e-9, count=25):
    """Period-mean frequency change of a first-order step, by direct integration."""
    tau = 1 / (2 * math.pi * pole)
    starts = first + period * np.arange(count)
    ends = starts + period
    change = []
    for start, end in zip(starts, ends):
        t = np.linspace(start, end, 2001)
        change.append(final * np.mean(settled_share(t, tau, delay)))
    return starts, ends, np.array(change)


@pytest.mark.parametrize("pole", [345e6, 690e6])
def test_tuning_pole_known(pole):
    found = model.fit_tuning_pole(*tuning_periods(pole), T_STEP, 5e-3)
    assert found["pole"] == pytest.approx(pole, rel=0.01)
    assert found["delay"] == 0.0
    assert found["gain"] == pytest.approx(F_STEP / 5e-3, rel=0.01)


def test_tuning_pole_with_delay_keeps_it():
    found = model.fit_tuning_pole(*tuning_periods(415e6, 69e-12), T_STEP, 5e-3)
    assert found["pole"] == pytest.approx(415e6, rel=0.02)
    assert found["delay"] == pytest.approx(69e-12, abs=2e-12)
    assert found["residual"] < 0.5 * found["residual_pole"]


def test_tuning_pole_of_a_falling_step():
    starts, ends, change = tuning_periods(500e6)
    found = model.fit_tuning_pole(starts, ends, -change, T_STEP, -5e-3)
    assert found["pole"] == pytest.approx(500e6, rel=0.01)
    assert found["gain"] == pytest.approx(F_STEP / 5e-3, rel=0.01)


def test_tuning_pole_against_the_step_fails():
    starts, ends, change = tuning_periods(500e6)
    with pytest.raises(model.ModelError, match="against"):
        model.fit_tuning_pole(starts, ends, -change, T_STEP, 5e-3)


def test_tuning_pole_garbled_or_short_fails():
    starts, ends, change = tuning_periods(500e6)
    bad = change.copy()
    bad[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_tuning_pole(starts, ends, bad, T_STEP, 5e-3)
    with pytest.raises(model.ModelError):
        model.fit_tuning_pole(starts[:10], ends[:10], change[:10], T_STEP, 5e-3)
    with pytest.raises(model.ModelError):
        model.fit_tuning_pole(starts[::-1], ends[::-1], change[::-1], T_STEP, 5e-3)
    drifting = change + np.where(ends <= T_STEP, 0.1 * F_STEP, 0.0)
    with pytest.raises(model.ModelError, match="differ before the step"):
        model.fit_tuning_pole(starts, ends, drifting, T_STEP, 5e-3)


def ring_edges(pole, f0=5e9, stepped=True, stop=6e-9):
    """Rising edges of a ring whose frequency steps by F_STEP through one pole."""
    tau = 1 / (2 * math.pi * pole)
    t = np.arange(0, stop, 0.1e-12)
    extra = F_STEP * settled_share(t, tau, 0.0) * (1.0 if stepped else 0.0)
    cycles = np.concatenate([[0.0], np.cumsum((f0 + extra)[:-1] * np.diff(t))])
    return np.interp(np.arange(1, math.floor(cycles[-1])), cycles, t)


def vctrl_trace(stepped=True):
    t = np.arange(0, 6e-9, 1e-12)
    return t, 0.3 + 5e-3 * settled_share(t, 20e-12, -10e-12) * (1.0 if stepped else 0.0)


def test_tuning_change_from_ring_edges():
    times, vctrl = vctrl_trace()
    starts, ends, change, t_step, step_v, frequency = model.tuning_change(
        ring_edges(400e6), ring_edges(400e6, stepped=False), times, vctrl)
    assert step_v == pytest.approx(5e-3, rel=1e-3)
    assert t_step == pytest.approx(T_STEP - 10e-12 + 20e-12 * math.log(2), abs=1.5e-12)
    assert frequency == pytest.approx(5e9, rel=1e-4)
    found = model.fit_tuning_pole(starts, ends, change, T_STEP, step_v)
    assert found["pole"] == pytest.approx(400e6, rel=0.02)


def test_tuning_change_with_no_step_or_few_edges_fails():
    times, vctrl = vctrl_trace(stepped=False)
    with pytest.raises(model.ModelError, match="steps by"):
        model.tuning_change(ring_edges(400e6), ring_edges(400e6, stepped=False), times, vctrl)
    times, vctrl = vctrl_trace()
    with pytest.raises(model.ModelError):
        model.tuning_change(ring_edges(400e6, stop=2.2e-9), ring_edges(400e6, stepped=False),
                            times, vctrl)


def test_tuning_run_garbled_fails(tmp_path):
    (tmp_path / "step.txt").write_text("time v(outp) v(vctrl)\n0 0 0.3\n1e-12 oops 0.3\n")
    (tmp_path / "still.txt").write_text("time v(outp) v(vctrl)\n0 0 0.3\n1e-12 0.1 0.3\n")
    with pytest.raises((model.ModelError, waves.WaveError)):
        model.read_tuning(tmp_path / "step.txt", tmp_path / "still.txt", 0.7)
    with pytest.raises((model.ModelError, waves.WaveError)):
        model.read_tuning(tmp_path / "missing.txt", tmp_path / "still.txt", 0.7)


def test_tuning_point_from_the_ring_fit():
    # 8 GHz / (1 + 0.03 band) at the middle preset: band 5 gives 6.96 GHz and
    # band 11 6.02 GHz, and vctrl moves each onto its target
    for target, expected in ((7.0e9, 5), (6.0e9, 11)):
        band, volts = model.tuning_point(DECK_PARAMS, target)
        assert band == expected
        assert model.ring_frequency(DECK_PARAMS, band, volts) == pytest.approx(target, rel=1e-4)


def test_tuning_path_nearest_the_output():
    assert model.tuning_path(DECK_PARAMS, 625e6) == (TUNE_5G["tau"], TUNE_5G["delay"])
    assert model.tuning_path(DECK_PARAMS, 312.5e6) == (TUNE_2G5["tau"], TUNE_2G5["delay"])
    with pytest.raises(model.ModelError):
        model.tuning_path({}, 625e6)


def test_tuning_job_steps_only_the_stepped_run():
    state = slice_state()
    step = model.tuning_job(state, 5, 0.33, 5e3, "a", True)
    still = model.tuning_job(state, 5, 0.33, 5e3, "b", False)
    assert step["params"]["vstep"] == model.TUNE_VOLTS and still["params"]["vstep"] == 0.0
    assert step["params"]["band0"] == 1 and step["params"]["band2"] == 1
    assert step["stop"] == still["stop"] >= model.TUNE_AT + model.TUNE_AFTER
    assert deck_names("fit_tuning.sp") <= set(step["params"]) | {"vdd", "cwire"}


# =============================================================================
# Small-signal charge gain and charge slope
# =============================================================================

CURRENT = 40e-6
CURVE_ERRORS = [k * 5e-12 for k in range(-9, 10)]


def curve(slopes, zero_at=0.0):
    """Charges of a piecewise curve: slopes (share of CURRENT) on each 5 ps
    segment, the charge zero at zero_at."""
    charge = np.concatenate([[0.0], np.cumsum(np.array(slopes) * CURRENT * 5e-12)])
    return list(charge - np.interp(zero_at, CURVE_ERRORS, charge))


def dipped(segment, value):
    slopes = [1.0] * (len(CURVE_ERRORS) - 1)
    slopes[segment] = value
    return slopes


# segment k spans CURVE_ERRORS[k] to CURVE_ERRORS[k + 1]: 11 is +10 to +15 ps
UP_DIP = 11
DOWN_DIP = 7


def test_small_signal_gain_worked_by_hand():
    # settled offset +2.5 ps, swing 10 ps: slopes at +12.5 ps (0.3 in the dip)
    # and at -7.5 ps (1.0), mean 0.65
    charges = curve(dipped(UP_DIP, 0.3), zero_at=2.5e-12)
    gain, offset = model.small_signal_gain(CURVE_ERRORS, charges, CURRENT, 10e-12)
    assert offset == pytest.approx(2.5e-12, abs=1e-15)
    assert gain == pytest.approx(0.65)


def test_small_signal_gain_dip_on_either_side():
    # a 0.5 dip at -7.5 ps instead: (1.0 + 0.5) / 2
    charges = curve(dipped(DOWN_DIP, 0.5), zero_at=2.5e-12)
    gain, _ = model.small_signal_gain(CURVE_ERRORS, charges, CURRENT, 10e-12)
    assert gain == pytest.approx(0.75)
    # both dips, and the chord over the same swing misses them
    slopes = dipped(UP_DIP, 0.3)
    slopes[DOWN_DIP] = 0.5
    charges = curve(slopes, zero_at=2.5e-12)
    gain, _ = model.small_signal_gain(CURVE_ERRORS, charges, CURRENT, 10e-12)
    assert gain == pytest.approx(0.4)


def test_small_signal_gain_follows_the_settled_offset():
    # offset -2.5 ps puts the swing on -12.5 and +7.5 ps, clear of the up dip
    charges = curve(dipped(UP_DIP, 0.3), zero_at=-2.5e-12)
    gain, offset = model.small_signal_gain(CURVE_ERRORS, charges, CURRENT, 10e-12)
    assert offset == pytest.approx(-2.5e-12, abs=1e-15)
    assert gain == pytest.approx(1.0)


def test_small_signal_gain_without_a_zero_crossing_fails():
    charges = [q + 1e-15 for q in curve([1.0] * 18, zero_at=-45e-12)]
    with pytest.raises(model.ModelError, match="cross zero"):
        model.small_signal_gain(CURVE_ERRORS, charges, CURRENT, 10e-12)
    with pytest.raises(model.ModelError, match="beyond"):
        model.small_signal_gain(CURVE_ERRORS, curve([1.0] * 18, 40e-12), CURRENT, 10e-12)


def test_loop_point_takes_the_small_signal_gain():
    params = json.loads(json.dumps(DECK_PARAMS))
    params["pump"].update(charge_errors=CURVE_ERRORS, charge_current=CURRENT,
                          charges=curve(dipped(UP_DIP, 0.3), zero_at=2.5e-12))
    # 625 MHz at duty 0.49 swings by 8 ps: the slope over 8 to 13 ps is
    # (2 x 1.0 + 3 x 0.3) / 5 = 0.58, over -8 to -3 ps 1.0, mean 0.79
    point = model.loop_point(params, 4, 32, 0.31, 625e6)
    assert point["charge_gain"] == pytest.approx(0.79)
    assert point["icp"] == pytest.approx(50e-6 * 0.79)
    assert point["tune_tau"] == TUNE_5G["tau"]


@pytest.mark.parametrize("segment, where", [(3, -27.5e-12), (14, 27.5e-12)])
def test_charge_slope_least_first_and_last(segment, where):
    # the span's 12 segments are 3 to 14; a 0.1 slope outside them is ignored
    slopes = dipped(segment, 0.4)
    slopes[0] = slopes[-1] = 0.1
    ratio, at = model.charge_slope(CURVE_ERRORS, curve(slopes))
    assert ratio == pytest.approx(0.4 / (11.4 / 12))
    assert at == pytest.approx(where)


def test_charge_slope_smooth_curve_is_one():
    ratio, _ = model.charge_slope(CURVE_ERRORS, curve([1.0] * 18))
    assert ratio == pytest.approx(1.0)


def test_charge_slope_missing_point_fails():
    errors = CURVE_ERRORS[:11] + CURVE_ERRORS[12:]
    charges = curve([1.0] * 18)
    charges = charges[:11] + charges[12:]
    with pytest.raises(model.ModelError, match="no error near 10"):
        model.charge_slope(errors, charges)
    with pytest.raises(model.ModelError):
        model.charge_slope(CURVE_ERRORS[4:-4], curve([1.0] * 18)[4:-4])
