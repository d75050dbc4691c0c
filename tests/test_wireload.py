# =============================================================================
# test_wireload.py: wire-load pass on leaf netlists
# =============================================================================

from pathlib import Path

import pytest

from tildar.wireload import NetlistError, annotate

CASES = Path(__file__).parent / "cases"


def wire_caps(text):
    return {line.split()[1]: line.split()[2] for line in text.splitlines()
            if line.startswith("Cwire_")}


def test_internal_nets_get_one_cap_each():
    caps = wire_caps(annotate((CASES / "wireload_inverter.spice").read_text()))
    assert caps == {"mid": "vss", "tap": "vss"}


def test_ports_and_supplies_stay_bare():
    text = annotate((CASES / "wireload_inverter.spice").read_text())
    for port in ("a", "y", "vdd", "vss"):
        assert f"Cwire_{port} " not in text


def test_caps_sit_inside_the_subckt():
    lines = annotate((CASES / "wireload_inverter.spice").read_text()).splitlines()
    last_cap = max(i for i, line in enumerate(lines) if line.startswith("Cwire_"))
    assert lines[last_cap + 1].lower().startswith(".ends")


@pytest.mark.parametrize("name", ["wireload_unterminated.spice", "wireload_unknown.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(NetlistError):
        annotate((CASES / name).read_text())


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        annotate("")
