# =============================================================================
# wirereport.py: rows at single and doubled wire loads
# =============================================================================
"""Writes doc/wireload.rst from the run folders of signoff sim runs that
swept cwire over the ring, model and loop benches at every corner."""

import argparse
import math
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# Rows of the report
# -----------------------------------------------------------------------------
NOMINAL = 1.5e-16
DOUBLED = 3e-16
CORNERS = ("tt", "ss", "ff")

# name, bench, printed figure, label, unit, min, max
ROWS = (
    ("range_low",         "ring",  "fmin_ghz",               "Output range, low end",   "GHz", None,  2.5),
    ("range_high",        "ring",  "fmax_ghz",               "Output range, high end",  "GHz", 5.0,   None),
    ("band_overlap",      "ring",  "overlap_pct",            "Band overlap",            "%",   5.0,   None),
    ("bandwidth_low",     "model", "bandwidth_low_ratio",    "fc/fref2 at 2.5 GHz",     "",    0.025, 0.05),
    ("bandwidth_high",    "model", "bandwidth_high_ratio",   "fc/fref2 at 5.0 GHz",     "",    0.025, 0.05),
    ("phase_margin_low",  "model", "phase_margin_low_deg",   "Phase margin at 2.5 GHz", "deg", 55.0,  None),
    ("phase_margin_high", "model", "phase_margin_high_deg",  "Phase margin at 5.0 GHz", "deg", 55.0,  None),
    ("spur_input",        "loop",  "spur_input_dbc",         "Input spur",              "dBc", None,  -35.0),
    ("spur_reference",    "loop",  "spur_reference_dbc",     "Reference spur",          "dBc", None,  -35.0),
    ("power",             "loop",  "power_mw",               "Power at 5 GHz",          "mW",  None,  12.0),
)

# fractions of the schematic ring frequency that an extracted ring may keep
EXTRACTED = (0.8, 0.6)
RANGE = (2.5, 5.0)


class ReportError(RuntimeError):
    pass


# =============================================================================
# Reading
# =============================================================================

def read_runs(folders):
    """{(row, corner, cwire): value} from the run folders of signoff sim
    (each holding spec/BENCH/CORNER_cwire_VALUE/*.log); a later folder's
    figure replaces an earlier folder's."""
    values = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise ReportError(f"{spec} is missing")
        for name, bench, printed, *_ in ROWS:
            for point in sorted((spec / bench).glob("*_cwire_*")):
                corner, _, load = point.name.partition("_cwire_")
                try:
                    cwire = float(load)
                except ValueError:
                    raise ReportError(f"{point} does not name its wire load") from None
                value = printed_figure(point, printed)
                if value is not None:
                    values[(name, corner, cwire)] = value
    return values


def printed_figure(point, printed):
    """The last 'printed = number' of the run's logs, or None when no log has it."""
    found = None
    for log in sorted(point.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            words = line.split("=")
            if len(words) == 2 and words[0].strip() == printed:
                try:
                    found = float(words[1])
                except ValueError:
                    raise ReportError(f"{log}: {line.strip()!r} is not a number") from None
                if not math.isfinite(found):
                    raise ReportError(f"{log}: {printed} is not finite")
    return found


def pick(values, row, corner, cwire):
    for (name, where, load), value in values.items():
        if name == row and where == corner and math.isclose(load, cwire, rel_tol=1e-6):
            return value
    raise ReportError(f"no figure of {row} at {corner} with cwire {cwire:.3g} F")


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"{low:g}{unit} or more" if low is not None else f"{high:g}{unit} or less"


# =============================================================================
# Tables
# =============================================================================

def row_table(values):
    """Lines of (label, limit, corner, nominal, doubled, status) for every row and corner."""
    lines = []
    for name, _, _, label, unit, low, high in ROWS:
        for corner in CORNERS:
            nominal = pick(values, name, corner, NOMINAL)
            doubled = pick(values, name, corner, DOUBLED)
            status = "met" if meets(doubled, low, high) else "fails"
            lines.append((label, limit_text(low, high, unit), corner,
                          f"{nominal:.4g}", f"{doubled:.4g}", status))
    return lines


def extracted_table(values):
    """Range kept at each corner when the ring runs at a fraction of its schematic speed."""
    lines = []
    for corner in CORNERS:
        low = pick(values, "range_low", corner, NOMINAL)
        high = pick(values, "range_high", corner, NOMINAL)
        for fraction in EXTRACTED:
            covered = low * fraction <= RANGE[0] and high * fraction >= RANGE[1]
            lines.append((corner, f"{fraction:g}", f"{low * fraction:.2f}", f"{high * fraction:.2f}",
                          "covered" if covered else "not covered"))
    return lines


def needed_speed(values, fraction):
    """Speed-up of the whole ring that the slowest corner needs to reach 5.0 GHz at fraction."""
    slowest = min(pick(values, "range_high", corner, NOMINAL) for corner in CORNERS)
    return RANGE[1] / (fraction * slowest)


def needed_span(fast, slow):
    """fmax of the slowest corner over fmin of the fastest that covers the range for any
    extracted fraction between slow and fast."""
    return (RANGE[1] / slow) / (RANGE[0] / fast)


def speed_text(speed, fraction):
    if speed <= 1:
        return (f"At {fraction:g} of its schematic speed the slowest corner's top band still"
                f" reaches 5.0 GHz with {(1 / speed - 1) * 100:.0f}% to spare.")
    return (f"At {fraction:g} of its schematic speed the slowest corner's top band must run"
            f" {speed:.2f} times faster to reach 5.0 GHz.")


def have_span(values):
    highest = min(pick(values, "range_high", corner, NOMINAL) for corner in CORNERS)
    lowest = max(pick(values, "range_low", corner, NOMINAL) for corner in CORNERS)
    return highest / lowest


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


# =============================================================================
# Report
# =============================================================================

def report(values, commit, command):
    rows = row_table(values)
    failing = [line for line in rows if line[5] == "fails"]
    speed_08 = needed_speed(values, EXTRACTED[0])
    speed_06 = needed_speed(values, EXTRACTED[1])
    span_need = needed_span(EXTRACTED[0], EXTRACTED[1])
    span_have = have_span(values)

    text = [
        "..  Generated by tildar/wirereport.py from the run named below; do not edit.",
        "",
        "===========================",
        "Tildar doubled wire loads",
        "===========================",
        "",
        "1. Rows with every wire load doubled",
        "====================================",
        "",
        "No analog block of Tildar is drawn, so the layout step is a wire-load study. Every",
        "net inside a cell carries cwire and every net between blocks 4·cwire. The rows",
        f"below were run at cwire = {NOMINAL * 1e15:.2f} fF (the specification's load) and at",
        f"{DOUBLED * 1e15:.2f} fF, by the ring, model and loop benches at every corner in one run",
        f"(``{command}`` at commit {commit}, schematic for range, overlap, spurs and power,",
        "model for bandwidth and phase margin). The status is that of the doubled load",
        "against the specification's limit. CI keeps 0.15 fF, and this report gates nothing.",
        "",
    ]
    text += list_table(("Row", "Limit", "Corner", "0.15 fF", "0.30 fF", "0.30 fF status"), rows,
                       (22, 16, 8, 12, 12, 12))
    text.append("")
    if failing:
        names = sorted({line[0] for line in failing})
        text += [f"With doubled loads these rows fail: {', '.join(names)}.", ""]
    else:
        text += ["Every row is met with doubled loads at every corner.", ""]

    text += [
        "2. Range of an extracted ring",
        "=============================",
        "",
        "An extracted ring runs at 0.45 to 0.8 of its schematic frequency. The table below",
        "scales the range measured at 0.15 fF (same run) by 0.8 and by 0.6. Scaling every",
        "band alike leaves the band overlap unchanged.",
        "",
    ]
    text += list_table(("Corner", "Fraction", "Low end (GHz)", "High end (GHz)", "2.5 to 5.0 GHz"),
                       extracted_table(values), (10, 10, 16, 16, 16))
    text += [
        "",
        speed_text(speed_08, EXTRACTED[0]) + " " + speed_text(speed_06, EXTRACTED[1]),
        "Covering the range for",
        f"any fraction from 0.6 to 0.8 needs a span (top of the slowest corner over bottom of the",
        f"fastest) of {span_need:.2f}, and the bands give {span_have:.2f} now. "
        + ("The span suffices, so a faster ring core with the same ratio of band capacitance to"
           " stage capacitance serves, for example three stages in place of four (about 4/3 of"
           " the speed) with the bank scaled to the smaller stage load."
           if span_have >= span_need else
           "The span falls short, so a faster core alone does not serve and the bank needs a"
           " fifth bit, or wider steps, as well."),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="doubled wire-load report")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    args = parser.parse_args(argv)
    try:
        text = report(read_runs(args.runs), args.commit, args.command)
    except ReportError as error:
        sys.exit(f"wirereport: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
