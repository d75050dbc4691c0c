# =============================================================================
# test_wirereport.py: doubled wire-load report
# =============================================================================
import csv
import shutil
from pathlib import Path

import pytest

from tildar import wirereport

CASES = Path(__file__).parent / "cases" / "wirereport"
PRINTED = {name: (bench, printed) for name, bench, printed, *_ in wirereport.ROWS}


def run_tree(folder, table):
    """A signoff sim run folder whose logs print the figures of a case table."""
    with (CASES / table).open(newline="") as handle:
        for entry in csv.DictReader(handle):
            corner, load = entry["where"].split()
            bench, printed = PRINTED[entry["row"]]
            point = folder / "spec" / bench / f"{corner}_cwire_{load.split('=')[1]}"
            point.mkdir(parents=True, exist_ok=True)
            log = point / ("post.log" if bench == "ring" else "command.log")
            with log.open("a") as stream:
                stream.write(f"{printed} = {entry['value']}\n")
    return folder


@pytest.fixture
def values(tmp_path):
    def read(table="values.csv"):
        return wirereport.read_runs([run_tree(tmp_path / table, table)])
    return read


def test_reads_both_loads(values):
    read = values()
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(6.00)
    assert wirereport.pick(read, "range_high", "ss", 3e-16) == pytest.approx(5.60)


def test_later_folder_replaces_figure(tmp_path):
    first = run_tree(tmp_path / "first", "values.csv")
    second = run_tree(tmp_path / "second", "values_swapped.csv")
    read = wirereport.read_runs([first, second])
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(8.00)
    read = wirereport.read_runs([second, first])
    assert wirereport.pick(read, "range_high", "ss", 1.5e-16) == pytest.approx(6.00)


def test_doubled_status_against_limit(values):
    lines = wirereport.row_table(values())
    status = {(line[0], line[2]): line[5] for line in lines}
    # low end 2.55 GHz at ff with doubled loads is above the 2.5 GHz bound
    assert status[("Output range, low end", "ff")] == "fails"
    assert status[("Output range, low end", "ss")] == "met"
    assert status[("Output range, high end", "ss")] == "met"


def test_extracted_range_scales_every_corner(values):
    lines = {(line[0], line[1]): line for line in wirereport.extracted_table(values())}
    assert lines[("ss", "0.8")][2:] == ("1.44", "4.80", "not covered")
    assert lines[("ff", "0.8")][2:] == ("1.92", "6.40", "covered")
    assert lines[("ss", "0.6")][3] == "3.60"


def test_needed_speed_takes_slowest_corner_in_both_orders(values):
    # slowest top band 6.0 GHz, at 0.6 of it 3.6 GHz, so 5.0 / 3.6
    assert wirereport.needed_speed(values(), 0.6) == pytest.approx(5.0 / 3.6)
    assert wirereport.needed_speed(values("values_swapped.csv"), 0.6) == pytest.approx(5.0 / 3.6)
    assert wirereport.have_span(values()) == pytest.approx(6.0 / 2.4)
    assert wirereport.have_span(values("values_swapped.csv")) == pytest.approx(6.0 / 2.4)


def test_needed_span():
    # 5.0 / 0.6 over 2.5 / 0.8
    assert wirereport.needed_span(0.8, 0.6) == pytest.approx(8.3333 / 3.125, rel=1e-4)


def test_report_names_run_and_failing_rows(values):
    text = wirereport.report(values(), "abc1234", "signoff sim ...")
    assert "commit abc1234" in text
    assert "these rows fail: Output range, low end." in text


@pytest.mark.parametrize("table", ["values_missing.csv", "values_nan.csv"])
def test_missing_or_nan_figure_fails(values, table):
    with pytest.raises(wirereport.ReportError):
        wirereport.report(values(table), "abc1234", "signoff sim ...")


def test_garbled_figure_fails(tmp_path):
    folder = run_tree(tmp_path / "run", "values.csv")
    log = folder / "spec" / "ring" / "ss_cwire_3e-16" / "post.log"
    log.write_text(log.read_text().replace("5.6", "5.6.1"))
    with pytest.raises(wirereport.ReportError):
        wirereport.read_runs([folder])


def test_point_without_load_fails(tmp_path):
    folder = run_tree(tmp_path / "run", "values.csv")
    shutil.copytree(folder / "spec" / "loop" / "tt_cwire_3e-16", folder / "spec" / "loop" / "tt_cwire_x")
    with pytest.raises(wirereport.ReportError):
        wirereport.read_runs([folder])


def test_absent_folder_fails(tmp_path):
    with pytest.raises(wirereport.ReportError):
        wirereport.read_runs([tmp_path / "absent"])


def test_speed_text_both_sides_of_one():
    assert "must run 1.39 times faster" in wirereport.speed_text(5.0 / 3.6, 0.6)
    assert "with 20% to spare" in wirereport.speed_text(1 / 1.2, 0.8)
