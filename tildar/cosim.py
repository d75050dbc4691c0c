# =============================================================================
# cosim.py: tildar_ctrl built for ngspice d_cosim
# =============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tildar_ctrl_cosim"
LIBRARY = f"{TOP}.so"
SOURCES = ("tildar_pkg.sv", "tildar_ctrl_sync.sv", "tildar_ctrl_count.sv",
           "tildar_ctrl_trim.sv", "tildar_ctrl_regs.sv", "tildar_ctrl.sv",
           "tildar_ctrl_cosim.sv")
TOOLS = ("ngspice", "verilator", "g++", "make")
LOG_TAIL = 30

# d_cosim lists a vector from its most significant bit: index k of the
# instance's input list is din[28 - k], and index k of its output list is
# dout[35 - k] (checked once on the built library). The installed shim tests
# output bits with a 32-bit shift, so dout[35:32] (prdata[15:12]) reads as
# dout[3:0] (band) through d_cosim.
DIN_BITS = 29
DOUT_BITS = 36


class CosimError(RuntimeError):
    pass


def sources(rtl=RTL):
    """RTL files in compile order, package first."""
    return [Path(rtl) / name for name in SOURCES]


def build(folder, rtl=RTL):
    """Compile the logic with vlnggen inside folder; returns the shared object."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise CosimError(f"not installed: {', '.join(missing)}")
    files = sources(rtl)
    absent = [str(path) for path in files if not path.is_file()]
    if absent:
        raise CosimError(f"no source {', '.join(absent)}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / LIBRARY
    objects = folder / f"{TOP}_obj_dir"
    if library.exists():
        library.unlink()
    if objects.exists():
        shutil.rmtree(objects)

    # vlnggen names its library after the first .v file that it is given, so
    # one such file includes the sources in order
    (folder / f"{TOP}.v").write_text(
        "".join(f'`include "{path.resolve()}"\n' for path in files))

    log = folder / "vlnggen.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "vlnggen", "--", "--top-module", TOP, f"{TOP}.v"],
            cwd=folder, stdout=stream, stderr=subprocess.STDOUT)

    # vlnggen exits 0 when Verilator fails, so only the library counts
    if result.returncode != 0 or not library.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-LOG_TAIL:])
        raise CosimError(f"vlnggen gave no {LIBRARY} (exit {result.returncode});"
                         f" see {log}\n{tail}")
    return library


def instance(name, din, dout, model):
    """A d_cosim instance line from din[0..28] and dout[0..35] node names."""
    if len(din) != DIN_BITS or len(dout) != DOUT_BITS:
        raise CosimError(f"{name}: {len(din)} inputs and {len(dout)} outputs,"
                         f" need {DIN_BITS} and {DOUT_BITS}")
    inputs = " ".join(reversed(din))
    outputs = " ".join(reversed(dout))
    return f"{name} [{inputs}] [{outputs}] {model}"
