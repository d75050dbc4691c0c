# =============================================================================
# test_drift.py: band hold margin and band choice of the drift bench
# =============================================================================

import math

import pytest

from tildar import driftbench

COLD = (-40.0, 0.735)
HOT = (125.0, 0.665)


def test_margin_of_a_known_span():
    assert driftbench.margin((4.5, 5.5), 5.0) == pytest.approx(10.0)
    assert driftbench.margin((4.8, 5.6), 5.0) == pytest.approx(4.0)
    assert driftbench.margin((4.4, 5.1), 5.0) == pytest.approx(2.0)
    # a target outside the span gives a negative margin
    assert driftbench.margin((2.6, 3.2), 2.5) == pytest.approx(-4.0)


@pytest.mark.parametrize("swap", [False, True])
def test_least_pair_in_either_order(swap):
    wide, narrow = (4.6, 5.3), (4.9, 5.8)
    if swap:
        wide, narrow = narrow, wide
    chosen = {(5.0, COLD): 1, (5.0, HOT): 2}
    spans = {(HOT, 1): wide, (COLD, 2): narrow}
    value, pair = driftbench.hold_margin(chosen, spans)
    if swap:
        assert value == pytest.approx(2.0) and pair == (5.0, COLD, HOT)
    else:
        assert value == pytest.approx(2.0) and pair == (5.0, HOT, COLD)


def test_both_targets_count():
    chosen = {(2.5, COLD): 7, (2.5, HOT): 6, (5.0, COLD): 1, (5.0, HOT): 1}
    spans = {(HOT, 7): (2.2, 2.7), (COLD, 6): (2.3, 2.9), (HOT, 1): (4.7, 5.6), (COLD, 1): (4.6, 5.9)}
    value, pair = driftbench.hold_margin(chosen, spans)
    assert value == pytest.approx(6.0) and pair == (5.0, COLD, HOT)


@pytest.mark.parametrize("span", [(5.5, 4.5), (0.0, 5.0), (math.nan, 5.0), ("x", 5.0)])
def test_garbled_span_fails(span):
    with pytest.raises(ValueError):
        driftbench.hold_margin({(5.0, COLD): 1, (5.0, HOT): 1}, {(HOT, 1): span, (COLD, 1): (4.5, 5.5)})


def test_missing_span_fails():
    with pytest.raises(ValueError):
        driftbench.hold_margin({(5.0, COLD): 1, (5.0, HOT): 2}, {(HOT, 1): (4.5, 5.5)})
    with pytest.raises(ValueError):
        driftbench.hold_margin({}, {})


def bank(target):
    visited = []

    def search(band):
        visited.append(band)
        return 7.0 * 0.9 ** band

    return driftbench.pick_band(search, target), visited


def test_search_keeps_the_nearer_neighbour():
    # 5.103 GHz in band 3 is nearer 5.0 than 4.593 GHz in band 4
    band, visited = bank(5.0)
    assert band == 3 and set(visited) == {8, 4, 2, 3}
    # for 4.8 GHz band 4 is nearer, though the search ends on band 3
    band, _ = bank(4.8)
    assert band == 4


def test_search_at_the_ends_of_the_bank():
    assert bank(8.0)[0] == 0
    assert bank(1.0)[0] == 15


def guessed(target, guess):
    visited = []

    def search(band):
        visited.append(band)
        return 7.0 * 0.9 ** band

    return driftbench.pick_band(search, target, guess), visited


@pytest.mark.parametrize("target", [8.0, 5.0, 4.8, 3.1, 2.5, 1.4, 1.0])
@pytest.mark.parametrize("guess", [0, 3, 7, 8, 14, 15])
def test_a_guess_keeps_the_band_of_the_full_search(target, guess):
    assert guessed(target, guess)[0] == bank(target)[0]


def test_a_right_guess_runs_two_bands():
    # 2.441 GHz in band 10 is nearer 2.5 than 2.712 GHz in band 9
    band, visited = guessed(2.5, 9)
    assert band == 10 and sorted(visited) == [9, 10]
    band, visited = guessed(2.5, 10)
    assert band == 10 and sorted(visited) == [9, 10]


def test_bank_that_slows_with_the_band_passes():
    driftbench.check_bank({0: 7.0, 3: 5.1, 4: 4.6, 9: 2.7})


@pytest.mark.parametrize("bank_ghz", [{2: 5.0, 3: 5.2}, {3: 5.2, 2: 5.0}, {4: 4.6, 5: 4.6}])
def test_bank_that_does_not_slow_fails(bank_ghz):
    with pytest.raises(driftbench.BenchError):
        driftbench.check_bank(bank_ghz)


# The bias current is the witness that a run saw its temperature.
BIAS_UA = {(-40.0, 0.665): 9.71, (125.0, 0.665): 16.64, (-40.0, 0.735): 10.80, (125.0, 0.735): 18.26}


def test_temperature_that_took_passes():
    driftbench.check_temperature(BIAS_UA)


@pytest.mark.parametrize("supply", [0.665, 0.735])
def test_temperature_that_did_not_take_fails(supply):
    # the hot run at one supply carries the cold run's current
    currents = dict(BIAS_UA)
    currents[(125.0, supply)] = currents[(-40.0, supply)]
    with pytest.raises(driftbench.BenchError):
        driftbench.check_temperature(currents)


def test_temperature_swapped_fails():
    # hot and cold swapped: the hot run carries less current
    currents = {(-40.0, 0.7): 16.64, (125.0, 0.7): 9.71}
    with pytest.raises(driftbench.BenchError):
        driftbench.check_temperature(currents)


def test_temperature_without_a_pair_fails():
    with pytest.raises(driftbench.BenchError):
        driftbench.check_temperature({(-40.0, 0.665): 9.71, (125.0, 0.735): 18.26})


@pytest.mark.parametrize("period, step", [(60e-12, 1e-12), (100e-12, 2e-12), (160e-12, 3e-12),
                                          (190e-12, 3e-12), (200e-12, 4e-12), (700e-12, 4e-12)])
def test_step_follows_the_period(period, step):
    assert driftbench.time_step(period) == pytest.approx(step)
