# =============================================================================
# test_noise.py: phase noise, jitter integration, noise bench reference
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tildar import model, noisebench
from tildar.noise import integrate_jitter, phase_noise

PERIOD = 200e-12
SIGMA = 10e-15
COUNT = 2**18


def random_walk_edges(seed=1):
    rng = np.random.default_rng(seed)
    return np.arange(COUNT) * PERIOD + 1e-12 + np.cumsum(rng.normal(0, SIGMA, COUNT))


def analytic_l(f):
    # random walk of time error, step SIGMA per period: L = SIGMA^2 / (T^3 f^2)
    return 10 * np.log10(SIGMA**2 / (PERIOD**3 * f**2))


def analytic_jitter(f1, f2):
    return math.sqrt(SIGMA**2 / (2 * np.pi**2 * PERIOD) * (1 / f1 - 1 / f2))


@pytest.fixture(scope="module")
def spectrum():
    return phase_noise(random_walk_edges(), PERIOD, segment=4096)


# =============================================================================
# phase_noise
# =============================================================================

def test_random_walk_slope(spectrum):
    f, l_dbc = spectrum
    band = (f >= 10e6) & (f <= 500e6)
    slope = np.polyfit(np.log10(f[band]), l_dbc[band], 1)[0]
    assert slope == pytest.approx(-20.0, abs=2.0)


def test_random_walk_level(spectrum):
    f, l_dbc = spectrum
    band = (f >= 10e6) & (f <= 100e6)
    assert np.mean(l_dbc[band] - analytic_l(f[band])) == pytest.approx(0.0, abs=1.0)


def test_default_segment_and_axis():
    f, l_dbc = phase_noise(random_walk_edges(seed=2)[:2**14], PERIOD)
    assert f[0] > 0
    assert f[-1] == pytest.approx(0.5 / PERIOD)
    assert f[1] - f[0] == pytest.approx(1 / (PERIOD * 2**9))
    assert l_dbc.shape == f.shape


def test_frequency_offset_does_not_leak():
    # 100 ppm fast clock measured against the nominal period
    edges = random_walk_edges() * (1 - 1e-4)
    f, l_dbc = phase_noise(edges, PERIOD, segment=4096)
    band = (f >= 10e6) & (f <= 100e6)
    assert np.mean(l_dbc[band] - analytic_l(f[band])) == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("edges, period", [
    (np.arange(100) * PERIOD, PERIOD),
    (np.arange(1000)[::-1] * PERIOD, PERIOD),
    (np.where(np.arange(1000) == 5, np.nan, np.arange(1000) * PERIOD), PERIOD),
    (np.arange(1000) * PERIOD, 0.0),
])
def test_phase_noise_bad_input_raises(edges, period):
    with pytest.raises(ValueError):
        phase_noise(edges, period)


# =============================================================================
# integrate_jitter
# =============================================================================

@pytest.mark.parametrize("f1, f2", [(10e6, 1e9), (5e6, 100e6)])
def test_random_walk_jitter(spectrum, f1, f2):
    f, l_dbc = spectrum
    jitter = integrate_jitter(f, l_dbc, f1, f2, carrier=1 / PERIOD)
    assert jitter == pytest.approx(analytic_jitter(f1, f2), rel=0.2)


def test_flat_spectrum_exact():
    # -100 dBc/Hz over 1 MHz to 101 MHz at 5 GHz
    f = np.geomspace(1e3, 1e9, 61)
    jitter = integrate_jitter(f, np.full_like(f, -100.0), 1e6, 101e6, carrier=5e9)
    assert jitter == pytest.approx(math.sqrt(2 * 1e-10 * 100e6) / (2 * np.pi * 5e9), rel=1e-9)


def test_power_law_exact_between_points():
    # -20 dB/decade sampled at only three points
    f = np.array([1e4, 1e6, 1e8])
    l_dbc = -60.0 - 20.0 * np.log10(f / 1e4)
    integral = 1e-6 * 1e8 * (1 / 2e4 - 1 / 5e7)
    jitter = integrate_jitter(f, l_dbc, 2e4, 5e7, carrier=2.5e9)
    assert jitter == pytest.approx(math.sqrt(2 * integral) / (2 * np.pi * 2.5e9), rel=1e-9)


def test_jitter_scales_with_carrier():
    f = np.geomspace(1e4, 1e8, 5)
    l_dbc = np.full_like(f, -110.0)
    at_low = integrate_jitter(f, l_dbc, 1e4, 1e8, carrier=2.5e9)
    at_high = integrate_jitter(f, l_dbc, 1e4, 1e8, carrier=5e9)
    assert at_low / at_high == pytest.approx(2.0)


@pytest.mark.parametrize("f1, f2", [(1e3, 1e6), (1e5, 2e8), (1e6, 1e5)])
def test_band_outside_data_raises(f1, f2):
    f = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(ValueError):
        integrate_jitter(f, np.full_like(f, -110.0), f1, f2, carrier=5e9)


def test_jitter_bad_input_raises():
    f = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(ValueError):
        integrate_jitter(f, np.array([-110.0, np.nan, -110, -110, -110]), 1e5, 1e7, carrier=5e9)
    with pytest.raises(ValueError):
        integrate_jitter(f[::-1], np.full_like(f, -110.0), 1e5, 1e7, carrier=5e9)
    with pytest.raises(ValueError):
        integrate_jitter(f, np.full(4, -110.0), 1e5, 1e7, carrier=5e9)
    with pytest.raises(TypeError):
        integrate_jitter(f, np.full_like(f, -110.0), 1e5, 1e7)


# =============================================================================
# Noise bench reference
# =============================================================================

@pytest.mark.parametrize("text", [None, "", "  "])
def test_reference_defaults_to_sign_off(text):
    assert noisebench.reference_frequency(text) == 625e6


@pytest.mark.parametrize("text, hertz", [("312.5", 312.5e6), (" 400 ", 400e6), ("625", 625e6)])
def test_reference_reads_megahertz(text, hertz):
    assert noisebench.reference_frequency(text) == pytest.approx(hertz, rel=1e-15)


@pytest.mark.parametrize("text", ["312,5", "625MHz", "fast", "nan", "inf", "0", "-312.5",
                                  "312.4", "700"])
def test_reference_garbled_or_out_of_range_fails(text):
    with pytest.raises(ValueError):
        noisebench.reference_frequency(text)


def test_path_timing_at_sign_off():
    timing = noisebench.path_timing(625e6)
    assert timing["stop"] == pytest.approx(2.4e-9, rel=1e-12)
    assert timing["doubler_after"] == pytest.approx(1.9e-9, rel=1e-12)
    assert timing["up_after"] == pytest.approx(1.7e-9, rel=1e-12)
    assert timing["dn_after"] == pytest.approx(1.8e-9, rel=1e-12)


def test_path_timing_follows_the_reference():
    timing = noisebench.path_timing(312.5e6)
    assert timing["fb_period"] == pytest.approx(1.6e-9, rel=1e-12)
    assert timing["stop"] == pytest.approx(4.8e-9, rel=1e-12)
    assert timing["doubler_after"] == pytest.approx(3.5e-9, rel=1e-12)

    # every read rise keeps at least the time after it that sign-off leaves
    sign_off = noisebench.path_timing(625e6)
    least = min(sign_off["stop"] - sign_off[key] for key in ("doubler_after", "up_after", "dn_after"))
    for key in ("doubler_after", "up_after", "dn_after"):
        assert timing["stop"] - timing[key] >= least


def test_bench_with_a_garbled_reference_stops():
    environment = dict(os.environ, **{noisebench.F_IN_VARIABLE: "312.5 MHz"})
    result = subprocess.run([sys.executable, "-c", "import tildar.noisebench"], env=environment,
                            cwd=Path(__file__).resolve().parent.parent, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert noisebench.F_IN_VARIABLE in result.stderr


# =============================================================================
# Noise bench logs
# =============================================================================

STEPPED = """done = 1
Warning: singular matrix:  check node n.xcp_off.nup_dummy_cancel#di
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xcp_off.nup_dummy_cancel#di and vsup#branch

Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xcp_off.ndn_dummy_cancel#t

Note: Dynamic gmin stepping completed
"""


def test_cancel_warnings_pass_only_where_allowed():
    assert noisebench.reports_error(STEPPED)
    assert not noisebench.reports_error(STEPPED, cancel_stepping=True)


@pytest.mark.parametrize("log", [
    STEPPED.replace("nup_dummy_cancel#di", "xdut.vhead"),
    STEPPED.replace("Note: Dynamic gmin stepping completed\n", "", 1),
    STEPPED + "Warning: singular matrix:  check node n.xcp_on.nup_dummy_cancel#di\n",
    STEPPED + "Error: no convergence in the operating point\n",
    STEPPED + "doAnalyses: Timestep too small\n",
])
def test_other_singular_or_unfinished_stepping_fails(log):
    assert noisebench.reports_error(log, cancel_stepping=True)


# =============================================================================
# Noise bench decks
# =============================================================================

CASES = Path(__file__).parent / "cases" / "noise"
CORNER = {"vdd", "res_scale", "cap_scale", "cwire"}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)
BRACED = re.compile(r"\{([^}]*)\}")
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")


def deck_runs(state):
    """Each deck with the values, circuit and includes the bench gives it."""
    ring = noisebench.ring_values(state, 0.3581234)
    path = noisebench.path_values(state)
    steps = {"step": 1e-12, "max_step": 1e-12, "stop": 4.45e-9}
    timing = dict(ring, **steps, level=0.35, settle=2.5e-9, timed=6, write_states=1)
    hold = ["vh0 xdut.p1 0 dc 0.700000 ac 0"]
    control = ["noise v(s_xdut_p1) vh0 dec 5 1e3 1e10"]
    return {
        "timing":      (timing, noisebench.RING_CIRCUIT, {}),
        "kicks":       (dict(ring, **steps), noisebench.RING_CIRCUIT,
                        {"kicks.inc": ["ikick_p2 0 xdut.p2 pwl(0 0 1e-9 0)"]}),
        "frozen":      (ring, noisebench.RING_CIRCUIT, {"holds.inc": hold, "noise.inc": control}),
        "frozen_head": (ring, noisebench.RING_CIRCUIT, {"holds.inc": hold}),
        "path":        (dict(path, **steps), noisebench.PATH_CIRCUIT, {}),
        "pump":        (noisebench.pump_values(state, 0.3581234), None, {}),
    }


@pytest.fixture
def corner(tmp_path):
    return {"dir": str(tmp_path), "header": str(CASES / "corner.spice"),
            "netlist": str(CASES / "cells.spice"), "vdd": 0.7, "band": 9, "trim": 30}


def test_every_noise_deck_is_under_benches():
    files = list(noisebench.DECKS.values()) + [noisebench.RING_CIRCUIT, noisebench.PATH_CIRCUIT]
    for path in files:
        assert path.parent.name == "benches" and path.is_file(), path
    for path in noisebench.DECKS.values():
        assert path.read_text().startswith("* Tildar noise bench: "), path


@pytest.mark.parametrize("deck", sorted(noisebench.DECKS))
def test_run_folder_holds_what_the_deck_includes(corner, deck):
    values, circuit, includes = deck_runs(corner)[deck]
    folder, file = noisebench.prepare(corner, f"{deck}_00", deck, values, circuit, includes)
    text = (folder / file).read_text()
    assert (folder / file).resolve() == noisebench.DECKS[deck]
    for name in INCLUDE.findall(text):
        assert (folder / name).is_file(), f"{deck}: no {name} in the run folder"

    # every generated include says so on its first line, and names its writer
    for name in ["params.inc"] + list(includes):
        first = (folder / name).read_text().splitlines()[0]
        assert first.startswith(f"* {name}: generated by ")
        assert "tildar.noisebench" in first and f"benches/{file}" in first


@pytest.mark.parametrize("deck", sorted(noisebench.DECKS))
def test_deck_parameters_are_all_written(corner, deck):
    values, circuit, _ = deck_runs(corner)[deck]
    text = noisebench.DECKS[deck].read_text() + (circuit.read_text() if circuit else "")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    used = {name for braced in BRACED.findall(text) for name in NAME.findall(braced)}
    assert used - CORNER - set(values) == set()


def test_noise_sweeps_match_the_bench():
    for path in noisebench.DECKS.values():
        for line in path.read_text().splitlines():
            if line.startswith("noise "):
                assert line.endswith(" " + noisebench.NOISE_SWEEP), line


def test_ring_and_pump_values():
    state = {"band": 12, "trim": 29}
    ring = noisebench.ring_values(state, 0.35812349)
    assert ring == {"vctrl": 0.358123, "band0": 0, "band1": 0, "band2": 1, "band3": 1}
    pump = noisebench.pump_values(state, 0.3)
    assert [pump[f"trim{bit}"] for bit in (5, 4, 3, 2, 1, 0)] == [0, 1, 1, 1, 0, 1]


def test_path_values_at_sign_off():
    values = noisebench.path_values({"vdd": 0.665})
    assert values["ref_period"] == 1.6e-9
    assert values["ref_width"] == 7.64e-10
    assert values["ref2_start"] == 9e-10
    assert values["fb_start"] == 1e-9
    assert values["fb_period"] == 8e-10
    assert values["fb_width"] == 3.85e-10
    assert values["hold"] == 0.3075


def test_stops_round_up_to_picoseconds():
    assert noisebench.picoseconds(4.4401e-9) == 4.441e-9
    assert noisebench.picoseconds(4.45e-9) == 4.45e-9
    assert noisebench.significant(2.4000000000000003e-9, 5) == 2.4e-9


def test_run_folder_without_the_corner_fails(corner):
    values, circuit, includes = deck_runs(corner)["timing"]
    corner["header"] = str(CASES / "missing.spice")
    with pytest.raises(model.ModelError):
        noisebench.prepare(corner, "ring_0", "timing", values, circuit, includes)


def test_non_finite_parameter_fails(corner):
    values, circuit, includes = deck_runs(corner)["timing"]
    values["vctrl"] = math.nan
    with pytest.raises(model.ModelError):
        noisebench.prepare(corner, "ring_0", "timing", values, circuit, includes)


def test_kick_waves_read_by_node():
    time, waves = noisebench.read_kicks(CASES / "kicks_good.txt", 3e-12)
    assert time[-1] == 3e-12
    assert waves["p1"][0] == 0.1 and waves["n1"][0] == 0.2 and waves["n4"][-1] == 0.803


@pytest.mark.parametrize("name", ["kicks_swapped.txt", "kicks_short.txt", "kicks_missing.txt"])
def test_kick_waves_garbled_or_short_fail(name):
    with pytest.raises(noisebench.BenchError):
        noisebench.read_kicks(CASES / name, 3e-12)
