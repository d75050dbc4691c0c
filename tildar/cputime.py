# =============================================================================
# cputime.py: CPU time of each bench run of a signoff run
# =============================================================================
"""A command bench prints its own cpu_s figure in command.log. A deck bench
prints it in run.log by calling this file from the end of its control section:

    shell python3 $ROOT/tildar/cputime.py --ngspice

ngspice's own rusage reports wall time in this OpenMP build, so the figure is
read from /proc for the ngspice process above the shell."""

import os
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)


# -----------------------------------------------------------------------------
# CPU time of the calling ngspice
# -----------------------------------------------------------------------------
def process_stat(pid, proc=Path("/proc")):
    text = (Path(proc) / str(pid) / "stat").read_text()
    head, _, tail = text.rpartition(")")
    if not head or "(" not in head:
        raise ValueError(f"unreadable stat of process {pid}")
    name = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 13:
        raise ValueError(f"short stat of process {pid}")
    # fields[0] is the state, so ppid is field 4 of stat, utime 14, stime 15
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def ngspice_seconds(pid=None, proc=Path("/proc"), ticks=None):
    pid = os.getppid() if pid is None else pid
    ticks = os.sysconf("SC_CLK_TCK") if ticks is None else ticks
    seen = set()
    while pid > 1 and pid not in seen:
        seen.add(pid)
        name, parent, used = process_stat(pid, proc)
        if name == "ngspice":
            return used / ticks
        pid = parent
    raise LookupError("no ngspice process above this one")


# -----------------------------------------------------------------------------
# Table of a signoff run
# -----------------------------------------------------------------------------
def log_seconds(log):
    """The last cpu_s figure of a log, or None when the log or figure is missing
    or garbled."""
    if not log.is_file():
        return None
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        seconds = float(found[-1])
    except ValueError:
        return None
    return seconds if seconds >= 0 else None


def table(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder under {root}")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
            if (corner / "command.log").is_file():
                rows.append((bench.name, corner.name, "command", log_seconds(corner / "command.log")))
            else:
                rows.append((bench.name, corner.name, "deck", log_seconds(corner / "run.log")))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--ngspice"]:
        print(f"cpu_s = {ngspice_seconds():.2f}", flush=True)
        return
    if len(argv) != 1:
        sys.exit("usage: python3 -m tildar.cputime build/signoff/NAME, or --ngspice from a deck")
    rows = table(argv[0])
    if not rows:
        sys.exit(f"no bench runs under {argv[0]}")

    missing = 0
    print(f"{'bench':<10} {'corner':<14} {'kind':<8} {'cpu_s':>9}")
    for bench, corner, kind, seconds in rows:
        if seconds is None:
            missing += 1
            print(f"{bench:<10} {corner:<14} {kind:<8} {'none':>9}")
        else:
            print(f"{bench:<10} {corner:<14} {kind:<8} {seconds:9.1f}")
    total = sum(seconds for *_, seconds in rows if seconds is not None)
    print(f"{'total':<10} {'':<14} {'':<8} {total:9.1f}")
    if missing:
        sys.exit(f"{missing} runs left no CPU time")


if __name__ == "__main__":
    main()
