# =============================================================================
# wireload.py: add estimated wire capacitance to leaf-cell netlists
# =============================================================================
"""Every net inside a leaf cell gets one capacitor of {cwire} to the cell's vss.

Ports are left bare because tildar_core loads each net between blocks with
4*{cwire}. The pass runs on xschem's netlist and writes the simulated netlist.
"""

import re
import sys
from pathlib import Path

SUPPLIES = {"0", "vdd", "vss", "gnd"}

# nodes per element letter, counted from the instance name
NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "b": 2}


class NetlistError(ValueError):
    pass


def element_nodes(line):
    fields = line.split()
    letter = fields[0][0].lower()
    if letter == "x":
        # subcircuit call: every field up to the subckt name is a node
        nodes = [f for f in fields[1:] if "=" not in f]
        return nodes[:-1]
    count = NODE_COUNT.get(letter)
    if count is None:
        raise NetlistError(f"unknown element: {line.strip()}")
    if len(fields) < count + 1:
        raise NetlistError(f"too few nodes: {line.strip()}")
    return fields[1:count + 1]


def annotate(text):
    out = []
    ports = None
    nets = []
    cells = 0
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            ports = set(line.split()[2:])
            nets = []
            cells += 1
        elif low.startswith(".ends"):
            if ports is None:
                raise NetlistError(".ends without .subckt")
            ground = "vss" if "vss" in ports else "0"
            for net in nets:
                out.append(f"Cwire_{net} {net} {ground} {{cwire}}")
            ports = None
        elif ports is not None and line and line[0] not in "*.+":
            for net in element_nodes(line):
                if net.lower() not in SUPPLIES and net not in ports and net not in nets:
                    nets.append(net)
        out.append(raw)
    if cells == 0 or ports is not None:
        raise NetlistError("no complete .subckt in netlist")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m tildar.wireload IN.spice OUT.spice")
    source, target = map(Path, argv)
    Path(target).write_text(annotate(source.read_text()))


if __name__ == "__main__":
    main()
