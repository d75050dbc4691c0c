# =============================================================================
# waves.py: reader for ngspice wrdata wave dumps
# =============================================================================
"""Reads files written by ngspice wrdata with wr_singlescale and wr_vecnames.

The first line holds the vector names, the first of them the scale (time
for a transient). Names are kept exactly as ngspice wrote them, for example
v(xcore.vctrl) or i(vdd).
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Return {name: array} for every column of a wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector name in header")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise WaveError(f"{path}: first line holds numbers, not vector names "
                        "(was wr_vecnames set?)")
    if len(lines) < 2:
        raise WaveError(f"{path}: header but no data")

    # Every row must be complete, because a run that aborts mid-write
    # leaves a short last row.
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} columns, "
                            f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric entry") from None

    data = np.array(rows)
    if not np.isfinite(data).all():
        raise WaveError(f"{path}: NaN or infinite entry")
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        number = int(np.argmax(step <= 0)) + 3
        raise WaveError(f"{path}:{number}: scale {names[0]} is not strictly "
                        "increasing (was wr_singlescale set?)")

    return {name: data[:, column] for column, name in enumerate(names)}


def require(waves, names):
    """Raise WaveError naming every vector of names absent from waves."""
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveError("missing vector(s): " + ", ".join(missing))
