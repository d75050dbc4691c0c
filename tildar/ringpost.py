# =============================================================================
# ringpost.py: ring range, band overlap and gain from ring.csv
# =============================================================================
import csv
import math
import os
import sys
from pathlib import Path

from tildar.measure import band_overlap

COLUMNS = ("band", "vctrl", "f_ghz")
BANDS = 16
RUNS = 2 * BANDS


def fail(message):
    sys.exit(f"ringpost: {message}")


def read_runs(path):
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            fail(f"{path} must have the columns {', '.join(COLUMNS)}, got {reader.fieldnames}")
        runs = []
        for number, row in enumerate(reader, start=2):
            try:
                values = tuple(float(row[name]) for name in COLUMNS)
            except (TypeError, ValueError):
                fail(f"{path} line {number} has a non-numeric entry: {row}")
            if not all(math.isfinite(value) for value in values):
                fail(f"{path} line {number} has a non-finite entry: {row}")
            runs.append(values)
    if len(runs) != RUNS:
        fail(f"{path} has {len(runs)} runs, exactly {RUNS} are needed")
    return runs


def band_ends(runs):
    table = {}
    for band, vctrl, frequency in runs:
        table.setdefault(int(band), []).append((vctrl, frequency))
    if sorted(table) != list(range(BANDS)):
        fail(f"bands {sorted(table)} found, 0 to {BANDS - 1} are needed")
    ends = []
    for band in range(BANDS):
        points = sorted(table[band])
        if len(points) != 2 or points[0][0] == points[1][0]:
            fail(f"band {band} needs one run at each end of the tuning window, got {points}")
        ends.append((points[0], points[1]))
    return ends


def relative_gain(low, high):
    """Kvco/fout in 1/V between the window ends, at the band's mean frequency."""
    (v_low, f_low), (v_high, f_high) = low, high
    return (f_high - f_low) / (v_high - v_low) / ((f_high + f_low) / 2)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    runs = read_runs(Path(folder) / "ring.csv")
    ends = band_ends(runs)
    frequencies = [frequency for _, _, frequency in runs]

    try:
        overlap = band_overlap([(low[1], high[1]) for low, high in ends])
    except ValueError as error:
        fail(f"band overlap: {error}")
    gains = [relative_gain(low, high) for low, high in ends]

    print(f"fmin_ghz = {min(frequencies):.4f}")
    print(f"fmax_ghz = {max(frequencies):.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"kvco_min_per_v = {min(gains):.4f}")
    print(f"kvco_max_per_v = {max(gains):.4f}")


if __name__ == "__main__":
    main()
