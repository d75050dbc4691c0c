# =============================================================================
# coldplot.py: cold start plot from a model bench run
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUTPUTS = {"low": "2.5 GHz from 312.5 MHz", "high": "5.0 GHz from 625 MHz"}


def steps(events, stop):
    """Step-plot arrays of a (time, value) change list, held to stop."""
    if not events:
        raise ValueError("no events to plot")
    times = [when for when, _ in events] + [stop]
    values = [np.nan if value is None else value for _, value in events]
    return np.array(times), np.array(values + values[-1:], dtype=float)


def load(folder, case):
    path = Path(folder) / f"cold_{case}" / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    for key in ("events", "vctrl", "stop", "reset_release", "lock_time"):
        if key not in result:
            raise ValueError(f"{path}: no {key}")
    return result


def plot(folder, output, case="high", corner="tt"):
    result = load(folder, case)
    stop = result["stop"]
    trace = np.asarray(result["vctrl"], dtype=float)
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 5.6), sharex=True, dpi=90,
                                gridspec_kw={"height_ratios": [1, 1, 2, 0.6]})
    for axis, name, label in ((axes[0], "band", "band"), (axes[1], "trim", "trim")):
        t, v = steps(result["events"][name], stop)
        axis.step(t * 1e6, v, where="post", color="C0")
        axis.set_ylabel(label)
    axes[2].plot(trace[:, 0] * 1e6, trace[:, 1], color="C1", linewidth=0.8)
    axes[2].set_ylabel("vctrl (V)")
    t, v = steps(result["events"]["lock"], stop)
    axes[3].step(t * 1e6, v, where="post", color="C2")
    axes[3].set_ylabel("lock")
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time (us)")
    if result["lock_time"] is not None:
        moment = (result["reset_release"] + result["lock_time"]) * 1e6
        for axis in axes:
            axis.axvline(moment, color="grey", linestyle=":", linewidth=0.8)
    run = "/".join(Path(folder).resolve().parts[-4:])
    figure.suptitle(f"Behavioural model cold start, {OUTPUTS[case]}, {corner}\n"
                    f"from the model bench run in {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start plot of a model bench run")
    parser.add_argument("folder", help="the model bench's run folder at one corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--case", choices=sorted(OUTPUTS), default="high")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        plot(options.folder, options.output, options.case, options.corner)
    except (ValueError, KeyError) as error:
        sys.exit(f"coldplot: {error}")


if __name__ == "__main__":
    main()
