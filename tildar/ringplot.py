# =============================================================================
# ringplot.py: ring tuning curves plotted from ring_curves.csv
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    curves = {}
    with Path(path).open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                band = int(float(row["band"]))
                point = (float(row["vctrl"]), float(row["f_ghz"]))
            except (KeyError, TypeError, ValueError):
                sys.exit(f"ringplot: bad row in {path}: {row}")
            curves.setdefault(band, []).append(point)
    if not curves:
        sys.exit(f"ringplot: no rows in {path}")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def plot(curves, target, vdd, title):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.get_cmap("viridis")
    count = len(curves)
    for index, (band, points) in enumerate(curves.items()):
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, marker=".", linewidth=1.2,
                  color=colours(index / max(count - 1, 1)), label=f"band {band}")

    # window ends and the output range
    for edge in (0.20, vdd - 0.25):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    for frequency in (2.5, 5.0):
        axes.axhline(frequency, color="firebrick", linestyle=":", linewidth=0.8)

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the ring tuning curves.")
    parser.add_argument("csv", help="ring_curves.csv from benches/ring_curves.sp")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--title", default="tildar_vco tuning curves, tt, 0.70 V, 25 C")
    args = parser.parse_args(argv)
    plot(read_curves(args.csv), args.png, args.vdd, args.title)


if __name__ == "__main__":
    main()
