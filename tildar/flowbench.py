# =============================================================================
# flowbench.py: tildar_ctrl through the stock OpenROAD flow
# =============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from tildar import loopbench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_slack.tcl"

PLATFORM = "asap7"
DESIGN = "tildar_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# other benches share the machine
MOST_CORES = 4

# the flow's metrics are in the library's time unit, ps on ASAP7
METRIC_NS = 1e-3

EARLY_DERATE = 0.95
LATE_DERATE = 1.05

VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^slack (\S+) (\S+) ({NUMBER}) ns \S+$")
DERATE_LINE = re.compile(rf"^set_timing_derate -(early|late) ({NUMBER})$", re.M)


class FlowBenchError(Exception):
    pass


def note(text):
    print(f"flowbench: {text}", file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowBenchError(f"no {what}: {error}") from None


def route_violations(drc_report, route_log, route_metrics):
    """Detailed-route violations, counted in the DRC report and checked
    against the router's last count in its log and its metrics."""
    listed = len(VIOLATION.findall(read_text(drc_report, "detailed-route DRC report")))

    counts = ROUTE_COUNT.findall(read_text(route_log, "detailed-route log"))
    if not counts:
        raise FlowBenchError(f"{route_log}: no violation count of the router")
    logged = int(counts[-1])

    metrics = read_metrics(route_metrics)
    recorded = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise FlowBenchError(f"{route_metrics}: no detailedroute__route__drc_errors")

    if not listed == logged == recorded:
        raise FlowBenchError(f"violations disagree: {listed} in the DRC report, "
                             f"{logged} in the route log, {recorded} in the metrics")
    return listed


def corner_slack(report, corner):
    """Worst setup and hold slack in ns over the path groups of one corner's
    report."""
    found = {}
    for line in read_text(report, f"slack report of corner {corner}").splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowBenchError(f"{report}: unread slack line '{line}'")
        seen_corner, check, value = match.groups()
        if seen_corner != corner:
            raise FlowBenchError(f"{report}: corner {seen_corner} in the report of {corner}")
        if check not in CHECKS:
            raise FlowBenchError(f"{report}: unknown check '{check}'")
        slack = float(value)
        if not math.isfinite(slack):
            raise FlowBenchError(f"{report}: slack '{value}' is not finite")
        found[check] = min(found.get(check, slack), slack)
    missing = [check for check in CHECKS if check not in found]
    if missing:
        raise FlowBenchError(f"{report}: no {' or '.join(missing)} slack")
    return found


def derates(sdc):
    """Early and late derates of the flow's final SDC, which must both be
    set and be no easier than 0.95 and 1.05."""
    found = {}
    for side, value in DERATE_LINE.findall(read_text(sdc, "final SDC")):
        if side in found:
            raise FlowBenchError(f"{sdc}: {side} derate set twice")
        found[side] = float(value)
    for side in ("early", "late"):
        if side not in found:
            raise FlowBenchError(f"{sdc}: no {side} derate")
    if found["early"] > EARLY_DERATE or found["late"] < LATE_DERATE:
        raise FlowBenchError(f"{sdc}: derates {found['early']} and {found['late']} are easier "
                             f"than {EARLY_DERATE} and {LATE_DERATE}")
    return found["early"], found["late"]


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path, "flow metrics"))
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"{path}: garbled metrics ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowBenchError(f"{path}: metrics are not a table")
    return metrics


def final_figures(path):
    """Size and the flow's own worst slack over both corners, from its final
    metrics."""
    metrics = read_metrics(path)
    keys = {
        "cells":               "finish__design__instance__count",
        "flip_flops":          "finish__design__instance__count__class:sequential_cell",
        "area_um2":            "finish__design__instance__area",
        "core_area_um2":       "finish__design__core__area",
        "utilisation":         "finish__design__instance__utilization",
        "flow_setup_slack_ns": "finish__timing__setup__ws",
        "flow_hold_slack_ns":  "finish__timing__hold__ws",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FlowBenchError(f"{path}: no figure {key}")
        figures[name] = value * METRIC_NS if name.endswith("_ns") else value
    return figures


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {kind: Path(work) / kind / tail for kind in ("logs", "reports", "results")}


def work_folder():
    """An empty $SIGNOFF_DIR/flow under signoff, else a fresh temporary folder.
    The flow's make skips steps whose results exist, so a folder is never
    reused."""
    if not os.environ.get("SIGNOFF_DIR"):
        return Path(tempfile.mkdtemp(prefix="tildar_flow_"))
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    inside = work == ROOT or ROOT in work.parents
    if inside and (ROOT / "build") not in work.parents:
        raise FlowBenchError(f"{work} lies in the source tree")
    shutil.rmtree(work, ignore_errors=True)
    if work.exists():
        raise FlowBenchError(f"{work} cannot be emptied")
    work.mkdir(parents=True)
    return work


def make(work, log, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowBenchError("FLOW_HOME is not set")
    cores = min(MOST_CORES, os.cpu_count() or 1)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowBenchError(f"'{' '.join(arguments) or 'make'}' exited with "
                             f"{result.returncode}, see {log}")


def run(work):
    paths = folders(work)
    make(work, work / "flow.log")

    # a report left by an earlier run must not stand in for this one
    for corner in CORNERS:
        report = paths["reports"] / f"6_corner_{corner}.rpt"
        report.unlink(missing_ok=True)
        make(work, work / f"corner_{corner}.log", f"CORNERS={corner}",
             f"RUN_SCRIPT={CORNER_SCRIPT}", f"RUN_LOG_NAME_STEM=6_corner_{corner}", "run")

    figures = {"violations": route_violations(paths["reports"] / "5_route_drc.rpt",
                                              paths["logs"] / "5_2_route.log",
                                              paths["logs"] / "5_2_route.json")}
    figures["early_derate"], figures["late_derate"] = derates(paths["results"] / "6_final.sdc")
    for corner in CORNERS:
        slack = corner_slack(paths["reports"] / f"6_corner_{corner}.rpt", corner)
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[check]
    figures.update(final_figures(paths["logs"] / "6_report.json"))
    return figures


def main():
    loopbench.yield_to_loop()
    start = time.monotonic()
    try:
        work = work_folder()
        note(f"work folder {work}")
        figures = run(work)
    except FlowBenchError as error:
        figures, failure = {}, error
    else:
        failure = None

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.monotonic() - start
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.1f}" if name in ("cpu_s", "wall_s") else f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    if failure is not None:
        sys.exit(f"flowbench: {failure}")


if __name__ == "__main__":
    main()
