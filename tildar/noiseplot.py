# =============================================================================
# noiseplot.py: output phase noise by source (estimate)
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tildar import budget

LABELS = {
    "ring_flicker":   "ring, flicker",
    "ring_thermal":   "ring, thermal",
    "pump":           "pump",
    "resistor":       "filter resistor",
    "reference_path": "doubler, PFD and divider",
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m tildar.noiseplot BENCH_DIR OUT.png")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        loop, sources = budget.read_table(folder / "budget.txt")
        sigma, shares = budget.jitter(loop, sources)
    except budget.BudgetError as error:
        sys.exit(f"noiseplot: {error}")
    f, parts = budget.curves(loop, sources)
    band = (f >= budget.F_LOW) & (f <= budget.F_HIGH)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for group, level in parts.items():
        if np.any(level[band] > 0):
            axes.semilogx(f[band], 10 * np.log10(level[band]),
                          label=f"{LABELS[group]} ({shares[group]:.1f}%)")
    total = sum(parts.values())
    axes.semilogx(f[band], 10 * np.log10(total[band]), "k", linewidth=2,
                  label=f"total, {sigma * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise at ss, estimate from ISF and .noise", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
