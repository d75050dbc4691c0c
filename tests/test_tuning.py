# =============================================================================
# test_tuning.py: tuning-path pole from synthesised vctrl steps
# =============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tildar import tuningpost
from tildar.waves import read_wrdata

CASES = Path(__file__).parent / "cases"

F0     = 5.15e9
CHANGE = 36e6
VCTRL  = 0.31
VSTEP  = 5e-3
T_STEP = 1.92e-9
EDGE   = 15e-12
TSTOP  = 12e-9
DT     = 1e-12
TAU    = 190e-12
KICK   = 0.42e-9


# =============================================================================
# Synthesised runs
# =============================================================================

def run(tau=TAU, change=CHANGE, direct=0.0, delay=0.0, f0=F0, step=VSTEP, ripple=0.0):
    """outp and vctrl of a ring whose frequency follows a vctrl step.

    The head's settling from enable and the enable edge's kick on vctrl are
    the same in every run, so they must cancel against the reference.
    """
    t = np.arange(0.0, TSTOP, DT)
    settling = 0.03 * F0 * np.exp(-t / 0.7e-9)
    x = np.maximum(t - T_STEP, 0.0)
    slow = np.where(x > delay, -np.expm1(-np.maximum(x - delay, 0.0) / tau), 0.0)
    response = np.where(t > T_STEP, direct + (1 - direct) * slow, 0.0)
    frequency = f0 + settling + change * response
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * DT)])
    outp = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    control = VCTRL + step * np.clip((t - T_STEP + EDGE / 2) / EDGE, 0.0, 1.0)
    control += 2e-3 * np.where(t > KICK, np.exp(-(t - KICK) / 50e-12), 0.0)
    control += ripple * np.sin(2 * np.pi * 4 * phase)
    control[t < 10e-12] = 0.0
    return {"time": t, tuningpost.OUTPUT: outp, tuningpost.CONTROL: control}


def reference(f0=F0, ripple=0.0):
    return run(change=0.0, f0=f0, step=0.0, ripple=ripple)


def respond(step_run, reference_run=None):
    return tuningpost.step_response(step_run, reference_run or reference(), 0.35)


def write(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


# =============================================================================
# Known responses
# =============================================================================

def test_known_pole():
    result = respond(run())
    pole = 1 / (2 * math.pi * TAU)
    assert result["pole"] == pytest.approx(pole, rel=0.02)
    assert result["fit_pole"] == pytest.approx(pole, rel=0.02)
    assert result["direct"] == pytest.approx(0.0, abs=0.02)
    assert result["delay"] == pytest.approx(0.0, abs=3e-12)
    assert result["volts"] == pytest.approx(VSTEP, rel=1e-3)
    assert result["gain"] == pytest.approx(CHANGE / VSTEP / F0, rel=0.02)


@pytest.mark.parametrize("tau", [95e-12, 190e-12, 380e-12])
def test_doubled_pole_reads_double(tau):
    slow = respond(run(tau=tau))
    fast = respond(run(tau=tau / 2))
    assert fast["pole"] / slow["pole"] == pytest.approx(2.0, rel=0.02)
    assert fast["fit_pole"] / slow["fit_pole"] == pytest.approx(2.0, rel=0.02)


def test_instant_part_removed():
    result = respond(run(direct=0.3))
    assert result["direct"] == pytest.approx(0.3, abs=0.02)
    assert result["fit_pole"] == pytest.approx(1 / (2 * math.pi * TAU), rel=0.02)
    assert result["lag"] == pytest.approx(0.7 * TAU, rel=0.03)


def test_dead_time_read_apart():
    result = respond(run(delay=40e-12))
    assert result["delay"] == pytest.approx(40e-12, abs=3e-12)
    assert result["fit_pole"] == pytest.approx(1 / (2 * math.pi * TAU), rel=0.02)
    assert result["lag"] == pytest.approx(TAU + 40e-12, rel=0.02)
    assert result["residual"] < 0.01


def test_ring_ripple_on_vctrl_ignored():
    # 0.3 mV peak to peak, three times the held-level limit for a 5 mV step
    result = respond(run(ripple=0.15e-3), reference(ripple=0.15e-3))
    assert result["pole"] == pytest.approx(1 / (2 * math.pi * TAU), rel=0.02)
    assert result["volts"] == pytest.approx(VSTEP, rel=0.01)


def test_period_means():
    t = np.arange(0.0, 1e-9, 1e-13)
    edges = np.array([0.1e-9, 0.3e-9, 0.5e-9, 0.9e-9])
    sine = 0.3 + 0.01 * np.sin(2 * np.pi * 5e9 * t)
    assert tuningpost.period_means(t, sine, edges) == pytest.approx([0.3] * 3, abs=1e-6)
    ramp = 2e9 * t
    assert tuningpost.period_means(t, ramp, edges) == pytest.approx([0.4, 0.8, 1.4], rel=1e-6)
    with pytest.raises(tuningpost.TuningError):
        tuningpost.period_means(t, ramp, edges[:1])


def test_phase_cost():
    assert tuningpost.phase_cost(300e6, 45e6) == pytest.approx(8.53, abs=0.01)
    assert tuningpost.phase_cost(600e6, 45e6) < tuningpost.phase_cost(300e6, 45e6)


# =============================================================================
# Runs that must fail
# =============================================================================

def test_swapped_runs_fail():
    with pytest.raises(tuningpost.TuningError):
        tuningpost.step_response(reference(), run(), 0.35)


def test_frequency_against_step_fails():
    with pytest.raises(tuningpost.TuningError):
        respond(run(change=-CHANGE))


def test_other_ring_as_reference_fails():
    with pytest.raises(tuningpost.TuningError):
        respond(run(), reference(f0=1.01 * F0))


def test_reference_moving_after_step_fails():
    moving = reference()
    moving[tuningpost.CONTROL] = moving[tuningpost.CONTROL] + np.where(
        moving["time"] > 5e-9, 1e-3, 0.0)
    with pytest.raises(tuningpost.TuningError):
        respond(run(), moving)


def test_reference_small_move_under_ripple_fails():
    moving = reference(ripple=0.15e-3)
    moving[tuningpost.CONTROL] = moving[tuningpost.CONTROL] + np.where(
        moving["time"] > 5e-9, 0.2e-3, 0.0)
    with pytest.raises(tuningpost.TuningError):
        respond(run(ripple=0.15e-3), moving)


def test_short_run_fails():
    waves = run()
    kept = waves["time"] < T_STEP + 2e-9
    with pytest.raises(tuningpost.TuningError):
        respond({name: values[kept] for name, values in waves.items()})


def test_files_through_main(tmp_path, monkeypatch, capsys):
    write(tmp_path / tuningpost.STEP_FILE, run())
    write(tmp_path / tuningpost.REFERENCE_FILE, reference())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuningpost.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tuning_pole_mhz"]) == pytest.approx(1e-6 / (2 * math.pi * TAU), rel=0.02)
    assert read_wrdata(tmp_path / tuningpost.STEP_FILE)["time"].size == int(TSTOP / DT)


@pytest.mark.parametrize("case", ["wrdata_empty.txt", "wrdata_garbled.txt",
                                  "wrdata_header_only.txt", "wrdata_truncated.txt"])
def test_broken_file_fails(tmp_path, monkeypatch, case):
    write(tmp_path / tuningpost.REFERENCE_FILE, reference())
    shutil.copy(CASES / case, tmp_path / tuningpost.STEP_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        tuningpost.main()
    assert exit_info.value.code


def test_missing_file_fails(tmp_path, monkeypatch):
    write(tmp_path / tuningpost.STEP_FILE, run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        tuningpost.main()
    assert exit_info.value.code
