# =============================================================================
# test_wirereport.py: doubled wire-load report
# =============================================================================
from pathlib import Path

import pytest

from tildar import wirereport

CASES = Path(__file__).parent / "cases" / "wirereport"


def values(name="values.csv"):
    return wirereport.read_values([CASES / name])


def test_reads_both_loads():
    read = values()
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(6.00)
    assert wirereport.pick(read, "range_high", "ss", 3e-16) == pytest.approx(5.60)


def test_later_file_replaces_figure():
    read = wirereport.read_values([CASES / "values.csv", CASES / "values_swapped.csv"])
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(8.00)
    read = wirereport.read_values([CASES / "values_swapped.csv", CASES / "values.csv"])
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(6.00)


def test_doubled_status_against_limit():
    lines = wirereport.row_table(values())
    status = {(line[0], line[2]): line[5] for line in lines}
    # low end 2.55 GHz at ff with doubled loads is above the 2.5 GHz bound
    assert status[("Output range, low end", "ff")] == "fails"
    assert status[("Output range, low end", "ss")] == "met"
    assert status[("Output range, high end", "ss")] == "met"


def test_extracted_range_scales_every_corner():
    lines = {(line[0], line[1]): line for line in wirereport.extracted_table(values())}
    assert lines[("ss", "0.8")][2:] == ("1.44", "4.80", "not covered")
    assert lines[("ff", "0.8")][2:] == ("1.92", "6.40", "covered")
    assert lines[("ss", "0.6")][3] == "3.60"


def test_needed_speed_takes_slowest_corner_in_both_orders():
    # slowest top band 6.0 GHz, at 0.6 of it 3.6 GHz, so 5.0 / 3.6
    assert wirereport.needed_speed(values(), 0.6) == pytest.approx(5.0 / 3.6)
    assert wirereport.needed_speed(values("values_swapped.csv"), 0.6) == pytest.approx(5.0 / 3.6)
    assert wirereport.have_span(values()) == pytest.approx(6.0 / 2.4)
    assert wirereport.have_span(values("values_swapped.csv")) == pytest.approx(6.0 / 2.4)


def test_needed_span():
    # 5.0 / 0.6 over 2.5 / 0.8
    assert wirereport.needed_span(0.8, 0.6) == pytest.approx(8.3333 / 3.125, rel=1e-4)


def test_report_names_run_and_failing_rows():
    text = wirereport.report(values(), "abc1234", "signoff sim ...")
    assert "commit abc1234" in text
    assert "these rows fail: Output range, low end." in text


@pytest.mark.parametrize("name", ["values_missing.csv", "values_garbled.csv", "values_nan.csv",
                                  "absent.csv"])
def test_bad_input_fails(name):
    with pytest.raises(wirereport.ReportError):
        wirereport.report(values(name), "abc1234", "signoff sim ...")
