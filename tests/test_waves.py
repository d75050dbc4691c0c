# =============================================================================
# test_waves.py: wrdata reader on real and broken dumps
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from tildar.measure import crossings
from tildar.waves import WaveError, read_wrdata, require

CASES = Path(__file__).parent / "cases"

# rc_pulse.txt comes from rc_pulse.sp: 0.7 V pulse with 20 ps edges at
# 100 ps into 1 kOhm and 100 fF. rc_multiscale.txt is the same deck run
# for 1 ns with 100 ps steps and without wr_singlescale.
TAU = 1e3 * 100e-15
RISE = 20e-12
DELAY = 100e-12


# =============================================================================
# Good dump
# =============================================================================

def test_names_kept_as_written():
    waves = read_wrdata(CASES / "rc_pulse.txt")
    assert list(waves) == ["time", "v(in)", "v(mid)", "i(vin)"]
    assert all(column.shape == (344,) for column in waves.values())


def test_values_of_ngspice_run():
    waves = read_wrdata(CASES / "rc_pulse.txt")
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert waves["v(in)"].max() == pytest.approx(0.7)
    # source current is negative while the source charges the capacitor
    charging = (waves["time"] > DELAY) & (waves["time"] < DELAY + RISE)
    assert np.all(waves["i(vin)"][charging] < 0)


def test_first_crossing_matches_rc_ramp_response():
    waves = read_wrdata(CASES / "rc_pulse.txt")
    edges = crossings(waves["time"], waves["v(mid)"], 0.35, "rise")
    expected = DELAY + TAU * math.log(2 * TAU / RISE * (math.exp(RISE / TAU) - 1))
    assert edges[0] == pytest.approx(expected, abs=1e-12)
    assert edges.size == 3


def test_require():
    waves = read_wrdata(CASES / "rc_pulse.txt")
    require(waves, ["time", "v(mid)"])
    require(waves, "v(in)")
    with pytest.raises(WaveError, match=r"v\(xcore.vctrl\)"):
        require(waves, ["v(mid)", "v(xcore.vctrl)"])


# =============================================================================
# Broken dumps
# =============================================================================

@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_truncated.txt", "columns"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_unordered.txt", "not strictly increasing"),
    ("rc_multiscale.txt", "repeated"),
])
def test_broken_dump_raises(name, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / name)


def test_wave_error_is_value_error():
    assert issubclass(WaveError, ValueError)


def test_header_without_names_raises(tmp_path):
    dump = tmp_path / "bare.txt"
    dump.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(WaveError, match="vector names"):
        read_wrdata(dump)


def test_nan_entry_raises(tmp_path):
    dump = tmp_path / "nan.txt"
    dump.write_text(" time v(a)\n 0.0 1.0\n 1.0 nan\n")
    with pytest.raises(WaveError, match="NaN"):
        read_wrdata(dump)
