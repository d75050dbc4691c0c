# =============================================================================
# cputime.py: time of each bench run of a signoff run
# =============================================================================
"""Deck benches are timed from their run folder: run.sp is written before
ngspice starts and run.log last, so the span is the wall time of one
single-thread ngspice run. Command benches print their own cpu_s figure."""

import re
import sys
from pathlib import Path


def deck_seconds(folder):
    deck, log = folder / "run.sp", folder / "run.log"
    if not (deck.is_file() and log.is_file()):
        return None
    return max(0.0, log.stat().st_mtime - deck.stat().st_mtime)


def command_seconds(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)", log.read_text(errors="replace"), re.M)
    return float(found[-1]) if found else None


def table(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder under {root}")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
            cpu = command_seconds(corner)
            if cpu is not None:
                rows.append((bench.name, corner.name, "cpu", cpu))
                continue
            wall = deck_seconds(corner)
            rows.append((bench.name, corner.name, "wall", wall))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m tildar.cputime build/signoff/NAME")
    rows = table(argv[0])
    if not rows:
        sys.exit(f"no bench runs under {argv[0]}")
    missing = 0
    print(f"{'bench':<10} {'corner':<14} {'kind':<5} {'seconds':>9}")
    for bench, corner, kind, seconds in rows:
        if seconds is None:
            missing += 1
            print(f"{bench:<10} {corner:<14} {kind:<5} {'no time':>9}")
        else:
            print(f"{bench:<10} {corner:<14} {kind:<5} {seconds:9.1f}")
    if missing:
        sys.exit(f"{missing} runs left no time")


if __name__ == "__main__":
    main()
