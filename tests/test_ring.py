# =============================================================================
# test_ring.py: ring range, overlap and local gain from bench files
# =============================================================================

from pathlib import Path

import pytest

from tildar import ringplot, ringpost

CASES = Path(__file__).parent / "cases"


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    ringpost.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_range_and_overlap_of_known_bands(tmp_path, monkeypatch, capsys):
    (tmp_path / "ring.csv").write_text((CASES / "ring_bands.csv").read_text())
    figures = run_post(monkeypatch, capsys, tmp_path)
    assert figures["fmin_ghz"] == pytest.approx(6 * 0.9 ** 15, abs=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(7.8, abs=1e-3)
    # slower band's top against the faster band's bottom: 0.9 * 1.3 - 1
    assert figures["overlap_pct"] == pytest.approx(17.0, abs=0.01)


@pytest.mark.parametrize("name", ["ring_short.csv", "ring_garbled.csv"])
def test_short_or_garbled_file_fails(tmp_path, monkeypatch, name):
    (tmp_path / "ring.csv").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        ringpost.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        ringpost.main()


def test_local_gain_of_a_straight_and_a_bent_curve():
    curves = ringplot.read_curves(CASES / "ring_curves.csv")
    table = {row[0]: row for row in ringplot.gain_table(curves)}

    # band 0 is straight at 8 GHz/V, band 1 bends upwards by 20 GHz/V^2
    _, count, low, high, ratio, _ = table[0]
    assert count == 4
    assert low == pytest.approx(8.0, rel=1e-4) and ratio == pytest.approx(1.0, rel=1e-4)
    _, _, low, high, ratio, _ = table[1]
    assert low == pytest.approx(8 + 20 * 0.1, rel=1e-4)
    assert high == pytest.approx(8 + 20 * 0.45, rel=1e-4)
    assert ratio == pytest.approx(17.0 / 10.0, rel=1e-4)


def test_local_gain_sorts_points_first():
    points = [(0.4, 5.6), (0.2, 4.0), (0.3, 4.8)]
    gains = ringplot.local_gain(sorted(points))
    assert [middle for middle, _ in gains] == pytest.approx([0.25, 0.35])
    assert [gain for _, gain in gains] == pytest.approx([8.0, 8.0])
    assert ringplot.read_curves(CASES / "ring_curves.csv")[0][0][0] == 0.2


def test_falling_curve_has_no_ratio():
    _, _, low, high, ratio, relative = ringplot.gain_table({3: [(0.2, 5.0), (0.3, 4.0), (0.4, 3.0)]})[0]
    assert ratio is None and low is None


@pytest.mark.parametrize("name", ["ring_gains_rising.csv", "ring_gains_falling.csv"])
def test_relative_gain_extremes_in_either_order(tmp_path, monkeypatch, capsys, name):
    (tmp_path / "ring.csv").write_text((CASES / name).read_text())
    figures = run_post(monkeypatch, capsys, tmp_path)
    # top over bottom of 1.20 and 1.35 across a 0.25 V window
    assert figures["kvco_min_per_v"] == pytest.approx(0.2 / 0.25 / 1.1, rel=1e-4)
    assert figures["kvco_max_per_v"] == pytest.approx(0.35 / 0.25 / 1.175, rel=1e-4)


def test_relative_gain_of_one_band():
    assert ringpost.relative_gain((0.2, 4.0), (0.45, 5.0)) == pytest.approx(1.0 / 0.25 / 4.5)
    assert ringpost.relative_gain((0.2, 5.0), (0.45, 4.0)) < 0


@pytest.mark.parametrize("name", ["ring_stale.csv", "ring_extra.csv"])
def test_failed_or_repeated_run_fails(tmp_path, monkeypatch, name):
    # ring_stale.csv repeats band 5's bottom in place of its failed top run
    (tmp_path / "ring.csv").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        ringpost.main()
