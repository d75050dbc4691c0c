# =============================================================================
# test_flowbench.py: reports of the flow bench
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tildar import flowbench
from tildar.flowbench import FlowBenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parent.parent


# =============================================================================
# Route violations
# =============================================================================

def test_clean_route_has_no_violations():
    assert flowbench.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log",
                                      CASES / "route_clean.json") == 0


def test_every_listed_violation_counts():
    assert flowbench.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log",
                                      CASES / "route_three.json") == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowBenchError, match="disagree"):
        flowbench.route_violations(CASES / "drc_three.rpt", CASES / "route_clean.log",
                                   CASES / "route_three.json")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowBenchError, match="DRC report"):
        flowbench.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log",
                                   CASES / "route_clean.json")


def test_route_log_without_count_fails():
    with pytest.raises(FlowBenchError, match="no violation count"):
        flowbench.route_violations(CASES / "drc_clean.rpt", CASES / "route_uncounted.log",
                                   CASES / "route_clean.json")


# =============================================================================
# Slack of each corner
# =============================================================================

def test_slow_corner_figures():
    slack = flowbench.corner_slack(CASES / "corner_slow.rpt", "slow")
    assert slack["setup"] == pytest.approx(0.4866, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.0561, abs=1e-6)


def test_worst_is_picked_wherever_it_stands():
    # the fast report lists each worst path last, the slow one first or between
    slack = flowbench.corner_slack(CASES / "corner_fast.rpt", "fast")
    assert slack["setup"] == pytest.approx(0.6186, abs=1e-6)
    assert slack["hold"] == pytest.approx(-0.0125, abs=1e-6)


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowBenchError, match="corner fast"):
        flowbench.corner_slack(CASES / "corner_fast.rpt", "slow")


def test_garbled_slack_line_fails():
    with pytest.raises(FlowBenchError, match="unread slack line"):
        flowbench.corner_slack(CASES / "corner_garbled.rpt", "slow")


def test_report_without_hold_fails():
    with pytest.raises(FlowBenchError, match="no hold slack"):
        flowbench.corner_slack(CASES / "corner_no_hold.rpt", "slow")


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowBenchError, match="corner slow"):
        flowbench.corner_slack(tmp_path / "6_corner_slow.rpt", "slow")


# =============================================================================
# Final metrics
# =============================================================================

def test_final_figures():
    figures = flowbench.final_figures(CASES / "final_report.json")
    assert figures["cells"] == 4556
    assert figures["flip_flops"] == 542
    assert figures["area_um2"] == pytest.approx(548.077)
    assert figures["flow_setup_slack_ns"] == pytest.approx(0.486576)
    assert figures["flow_hold_slack_ns"] == pytest.approx(0.0193106)


@pytest.mark.parametrize("name", ["final_truncated.json", "final_no_hold.json"])
def test_broken_final_metrics_fail(name):
    with pytest.raises(FlowBenchError):
        flowbench.final_figures(CASES / name)


# =============================================================================
# Whole bench on a stand-in flow
# =============================================================================

def stand_in_flow(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text(f"all run:\n\t{recipe}\n")
    return folder


def bench(flow_home, work):
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "-m", "tildar.flowbench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figure_names(output):
    return {line.split(" = ")[0] for line in output.splitlines() if " = " in line}


def test_failing_flow_fails_the_bench(tmp_path):
    result = bench(stand_in_flow(tmp_path / "orfs", "exit 3"), tmp_path / "run")
    assert result.returncode != 0
    assert "exited with" in result.stderr
    assert figure_names(result.stdout) == {"cpu_s", "wall_s"}


def test_flow_without_reports_fails_the_bench(tmp_path):
    result = bench(stand_in_flow(tmp_path / "orfs", "true"), tmp_path / "run")
    assert result.returncode != 0
    assert "no detailed-route DRC report" in result.stderr
    assert figure_names(result.stdout) == {"cpu_s", "wall_s"}


def test_earlier_results_are_cleared(tmp_path):
    stale = tmp_path / "run" / "flow" / "reports" / "asap7" / "tildar_ctrl" / "base"
    stale.mkdir(parents=True)
    (stale / "5_route_drc.rpt").write_text("")
    result = bench(stand_in_flow(tmp_path / "orfs", "true"), tmp_path / "run")
    assert result.returncode != 0
    assert not (stale / "5_route_drc.rpt").exists()


# =============================================================================
# Derates of the final SDC
# =============================================================================

def test_final_sdc_derates():
    assert flowbench.derates(CASES / "final_derated.sdc") == (0.95, 1.05)


@pytest.mark.parametrize("name, says", [("final_weak_derate.sdc", "easier"),
                                        ("final_no_early_derate.sdc", "no early derate")])
def test_missing_or_weak_derate_fails(name, says):
    with pytest.raises(FlowBenchError, match=says):
        flowbench.derates(CASES / name)
