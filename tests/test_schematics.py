import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"
sys.path.insert(0, str(XSCHEM))
import draw  # noqa: E402

CELLS = sorted(path.stem for path in (XSCHEM / "cells").glob("*.py"))


def inverter():
    return {
        "ports": [("in", "in"), ("out", "out"), ("vdd", "supply"), ("vss", "supply")],
        "wires": ["out"],
        "devices": [
            ("N1 out in vss vss nmos_lvt l=21n nfin=2", "pull-down"),
            ("N2 out in vdd vdd pmos_lvt l=21n nfin=2", "pull-up"),
        ],
    }


@pytest.mark.parametrize("cell", CELLS)
def test_drawing_matches_committed_schematic(cell, tmp_path):
    drawn = draw.draw(cell, tmp_path)
    assert drawn.read_text() == (XSCHEM / f"{cell}.sch").read_text()


def test_every_leaf_has_a_description():
    assert CELLS == sorted(path.stem for path in XSCHEM.glob("*.sch"))


def test_inverter_draws():
    text = draw.schematic("inverter", inverter())
    assert "{name=N2 model=pmos_lvt l=21n nfin=2}" in text
    assert "Cw_out out vss" in text


@pytest.mark.parametrize("reason", [None, "", "  "])
def test_device_without_reason_raises(reason):
    description = inverter()
    description["devices"][1] = ("N2 out in vdd vdd pmos_lvt l=21n nfin=2", reason)
    with pytest.raises(ValueError, match="no reason"):
        draw.schematic("inverter", description)


def test_device_without_reason_field_raises():
    description = inverter()
    description["devices"][0] = ("N1 out in vss vss nmos_lvt l=21n nfin=2",)
    with pytest.raises(ValueError, match="no reason"):
        draw.schematic("inverter", description)


def test_unknown_net_kind_raises():
    description = inverter()
    description["ports"][0] = ("in", "input")
    with pytest.raises(ValueError, match="unknown kind"):
        draw.schematic("inverter", description)


def test_undeclared_net_raises():
    description = inverter()
    description["devices"][0] = ("N1 out in tail vss nmos_lvt l=21n nfin=2", "pull-down")
    with pytest.raises(ValueError, match="neither ports nor wire-loaded"):
        draw.schematic("inverter", description)
