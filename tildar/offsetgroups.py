# =============================================================================
# offsetgroups.py: static phase error with mismatch on one device group
# =============================================================================

import re
import sys
from pathlib import Path

from tildar import model, offsetbench as bench, waves
from tildar.loopbench import PACKAGE, T_IN, BenchError, environment, read_package

# -----------------------------------------------------------------------------
# Device groups, as (cell, device name pattern)
# -----------------------------------------------------------------------------
GROUPS = {
    "all":          [(cell, r".") for cell in bench.MISMATCH_CELLS],
    "doubler":      [("tildar_doubler", r".")],
    "pfd_up":       [("tildar_pfd", r"_up_(?!mrst)|_upb_")],
    "pfd_dn":       [("tildar_pfd", r"_dn_(?!mrst)|_dnb_")],
    "pfd_reset":    [("tildar_pfd", r"nand|_mrst$")],
    "pump_mirrors": [("tildar_cp", r"^N(pdac|copy|ndac|up_(upper|lower)|sink|aux)")],
    "pump_switches": [("tildar_cp", r"^N(up|dn)_(out|dummy|cancel|dummy_cancel)$")],
    "pump_amp":     [("tildar_cp", r"^N(amp|abias|hold)")],
    "pump_dac":     [("tildar_cp", r"^N(ref|trim|leg|enable|pull)")],
    "pump_tracking": [("tildar_cp", r"^Ntrack")],
    "filter":       [("tildar_lpf", r".")],
    "bias":         [("tildar_bias", r".")],
}


def members(listed, group):
    """Indices of the listed devices that fall in group."""
    patterns = GROUPS[group]
    return {index for index, (cell, name, _, _) in enumerate(listed)
            if any(cell == kind and re.search(pattern, name) for kind, pattern in patterns)}


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m tildar.offsetgroups GROUP[,GROUP] SEED [SEED ...]")
    groups = argv[0].split(",")
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        sys.exit(f"offsetgroups: no group {', '.join(unknown)}")
    seeds = tuple(int(seed) for seed in argv[1:])

    state = environment()
    state["period"] = T_IN
    folder = Path(state["dir"])
    try:
        state["logic"] = read_package(PACKAGE)
        lines = bench.expand(state["netlist"])
        listed = bench.devices(lines)
        bench.clock_input(lines)
        state["caps"] = bench.filter_caps(lines, state["cap_scale"])
        state["point"] = bench.ring_gain(state, folder / "gain")
        state["netlist_cells"] = bench.write_netlist(folder / "runs", lines, state["point"])
        state["first"], _ = bench.align(state, folder / "align", state["netlist_cells"])

        for group in groups:
            keep = members(listed, group)
            if not keep:
                raise BenchError(f"group {group} holds no device")
            results, cost = bench.run_seeds(state, folder / group, listed, seeds, keep)
            for result in results[1:]:
                print(f"{group} {result['seed']} {result['error'] * 1e12:+.3f}"
                      f" {result['gain'] * 1e6:.1f} {len(keep)} {cost:.0f}", flush=True)
    except (BenchError, model.ModelError, waves.WaveError, ValueError) as error:
        sys.exit(f"offsetgroups: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
