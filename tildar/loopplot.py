# =============================================================================
# loopplot.py: closing, settled error and step of a loop run
# =============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tildar import waves
from tildar.loopbench import PHASE_STEP, VCTRL


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: cannot read ({error})")
    if data.shape[1] != columns or len(data) < 8:
        sys.exit(f"{path}: expected {columns} columns and 8 rows or more")
    return data


def closing_preset(log):
    """Name of the preset whose voltage the bench printed as close_preset_v."""
    values = {}
    for line in log.splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key in ("close_preset_v", "preset_low_v", "preset_middle_v", "preset_high_v"):
            values[key] = float(value)
    if len(values) != 4:
        raise ValueError("the bench log lacks close_preset_v or a preset voltage")
    for name in ("low", "middle", "high"):
        if values[f"preset_{name}_v"] == values["close_preset_v"]:
            return name
    raise ValueError("close_preset_v equals no preset voltage")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m tildar.loopplot RUN_FOLDER OUT.png")
    folder, target = Path(argv[0]), Path(argv[1])
    try:
        times = json.loads((folder / "timeline.json").read_text())
        data = waves.read_wrdata(folder / "closed" / "waves.txt")
        waves.require(data, ["time", VCTRL])
        preset = closing_preset((folder / "command.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"loopplot: {error}")
    closing = table(folder / "phase_error.txt", 2)
    step = table(folder / "step_response.txt", 3)

    figure, axes = plt.subplots(2, 2, figsize=(11, 6.5), dpi=100)
    transient, settled, control, response = axes.ravel()

    # closing transient
    ns = 1e9
    transient.plot((closing[:, 0] - times["close"]) * ns, closing[:, 1] * 1e12, lw=0.6)
    transient.axvspan((times["window_start"] - times["close"]) * ns,
                      (times["step_at"] - times["close"]) * ns, color="g", alpha=0.15)
    transient.set_ylim(-420, 420)
    transient.set_title("PFD phase error from closing")
    transient.set_xlabel("time from closing (ns)")
    transient.set_ylabel("fb - ref2 (ps)")

    # settled error over the error window
    inside = (closing[:, 0] >= times["window_start"]) & (closing[:, 0] < times["step_at"])
    settled.plot((closing[inside, 0] - times["close"]) * ns, closing[inside, 1] * 1e12,
                 ".-", ms=3, lw=0.6)
    for level in (-25, 25):
        settled.axhline(level, color="r", lw=0.6, ls="--")
    settled.set_title("Settled error, last 32 input cycles")
    settled.set_xlabel("time from closing (ns)")
    settled.set_ylabel("fb - ref2 (ps)")

    # control voltage
    control.plot((data["time"] - times["close"]) * ns, data[VCTRL] * 1e3, lw=0.6)
    control.axvline(0, color="k", lw=0.6)
    control.set_title("vctrl")
    control.set_xlabel("time from closing (ns)")
    control.set_ylabel("vctrl (mV)")

    # reference phase step
    response.plot(step[:, 1] * ns, step[:, 2] * 1e12, ".-", ms=3, lw=0.6)
    response.axhline(PHASE_STEP * 1e12, color="r", lw=0.6, ls="--")
    response.axhline(0, color="k", lw=0.6)
    response.set_title("Error after a 30 ps reference advance")
    response.set_xlabel("time from the first stepped ref2 edge (ns)")
    response.set_ylabel("error from offset (ps)")

    for axis in axes.ravel():
        axis.grid(alpha=0.3)
    figure.suptitle(f"Transistor loop, 5.0 GHz from 625 MHz, closed at the {preset} preset")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
