# =============================================================================
# test_netlists.py: built leaf netlists against the port table
# =============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"

PORTS = {
    "tildar_doubler": "ref_in ref2 vdd vss",
    "tildar_pfd":     "ref2 fb up upb dn dnb vdd vss",
    "tildar_cp":      "up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vref vctrl vdd vss",
    "tildar_lpf":     "vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd vss",
    "tildar_vco":     "vctrl band3 band2 band1 band0 vco_en outp outn vdd vss",
    "tildar_div4":    "clk keep_en q0 q1 vdd vss",
    "tildar_outbuf":  "in out vdd vss",
    "tildar_bias":    "bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd vss",
}


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is not built"
    return path.read_text()


def body(text):
    return [line for line in text.splitlines()
            if line.strip() and line[0] not in "*." and not line.startswith("Cwire_")]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order(cell):
    head = next(line for line in netlist(cell).splitlines() if line.lower().startswith(".subckt"))
    assert head.split()[1:] == [cell] + PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_devices_are_kit_fets_with_junctions(cell):
    for line in body(netlist(cell)):
        letter = line[0].upper()
        assert letter in "NRC", f"{cell}: unexpected element {line}"
        assert not re.search(r"\bm\s*=", line), f"{cell}: multiplier in {line}"
        if letter == "N":
            assert re.search(r"\b[np]mos_(rvt|lvt|slvt)\b", line), line
            for key in ("l=20n", "asej=", "adej=", "psej=", "pdej="):
                assert key in line, f"{cell}: {key} missing in {line}"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_passives_follow_the_corner(cell):
    for line in body(netlist(cell)):
        if line[0] in "Rr":
            assert "res_scale" in line, line
        if line[0] in "Cc":
            assert "cap_scale" in line, line


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_internal_net_has_a_wire_load(cell):
    text = netlist(cell)
    ports = set(PORTS[cell].split())
    nets = set()
    for line in body(text):
        fields = line.split()
        count = 4 if line[0] in "Nn" else 2
        nets.update(fields[1:count + 1])
    internal = nets - ports - {"0"}
    loaded = {line.split()[1] for line in text.splitlines() if line.startswith("Cwire_")}
    assert internal == loaded
