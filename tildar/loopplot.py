# =============================================================================
# loopplot.py: lock transient plot of a loop bench run
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tildar import waves
from tildar.loopbench import VCTRL


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m tildar.loopplot RUN_FOLDER OUT.png")
    folder, target = Path(argv[0]), Path(argv[1])
    data = waves.read_wrdata(folder / "locked" / "waves.txt")
    waves.require(data, ["time", VCTRL])
    trace = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    if trace.shape[1] != 2 or len(trace) < 8:
        sys.exit(f"{folder}/phase_error.txt holds no error trace")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(data["time"] * 1e9, data[VCTRL] * 1e3, lw=0.6)
    top.set_ylabel("vctrl (mV)")
    top.grid(alpha=0.3)
    bottom.plot(trace[:, 0] * 1e9, trace[:, 1] * 1e12, ".-", ms=2, lw=0.6)
    bottom.axhline(25, color="r", lw=0.6, ls="--")
    bottom.axhline(-25, color="r", lw=0.6, ls="--")
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Transistor loop at tt, 5.0 GHz from 625 MHz, 30 ps start error")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
