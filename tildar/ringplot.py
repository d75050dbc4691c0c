# =============================================================================
# ringplot.py: ring tuning curves and local gain from ring_curves.csv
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


def local_gain(points):
    """Gain in GHz/V between neighbouring points, placed at their midpoints."""
    gains = []
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v1 > v0:
            gains.append(((v0 + v1) / 2, (f1 - f0) / (v1 - v0)))
    return gains


def gain_table(curves):
    table = []
    for band, points in curves.items():
        gains = [gain for _, gain in local_gain(points)]
        if len(gains) < 2 or min(gains) <= 0:
            table.append((band, len(points), None, None, None, None))
            continue
        (v_low, f_low), (v_high, f_high) = points[0], points[-1]
        relative = (f_high - f_low) / (v_high - v_low) / ((f_high + f_low) / 2)
        table.append((band, len(points), min(gains), max(gains), max(gains) / min(gains), relative))
    return table


def print_table(table):
    print(f"{'band':>4} {'points':>6} {'kmin_ghz_v':>10} {'kmax_ghz_v':>10} {'ratio':>6} {'kvco_f_v':>8}")
    for band, count, low, high, ratio, relative in table:
        if ratio is None:
            print(f"{band:>4} {count:>6} {'-':>10} {'-':>10} {'-':>6} {'-':>8}")
        else:
            print(f"{band:>4} {count:>6} {low:>10.3f} {high:>10.3f} {ratio:>6.3f} {relative:>8.3f}")


def plot(curves, target, vdd, title):
    figure, (axes, gain_axes) = plt.subplots(1, 2, figsize=(11, 5), dpi=100)
    colours = plt.get_cmap("viridis")
    count = len(curves)
    for index, (band, points) in enumerate(curves.items()):
        colour = colours(index / max(count - 1, 1))
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, marker=".", linewidth=1.2, color=colour, label=f"band {band}")
        gains = local_gain(points)
        if gains:
            middle, gain = zip(*gains)
            gain_axes.plot(middle, gain, marker=".", linewidth=1.0, color=colour)

    # window ends and the output range
    for edge in (0.20, vdd - 0.25):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        gain_axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    for frequency in (2.5, 5.0):
        axes.axhline(frequency, color="firebrick", linestyle=":", linewidth=0.8)

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    gain_axes.set_xlabel("vctrl (V)")
    gain_axes.set_ylabel("local gain (GHz/V)")
    gain_axes.set_title("local gain between neighbouring points")
    gain_axes.set_ylim(bottom=0)
    gain_axes.grid(True, linewidth=0.3)
    gain_axes.legend(*axes.get_legend_handles_labels(), ncol=2, fontsize=7,
                     loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the ring tuning curves and print the local gain.")
    parser.add_argument("csv", help="ring_curves.csv from benches/ring_curves.sp")
    parser.add_argument("png", nargs="?", help="image to write; without it only the table is printed")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--title", default="tildar_vco tuning curves, tt, 0.70 V, 25 C")
    args = parser.parse_args(argv)
    curves = read_curves(args.csv)
    print_table(gain_table(curves))
    if args.png:
        plot(curves, args.png, args.vdd, args.title)


if __name__ == "__main__":
    main()
