import re
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"
sys.path.insert(0, str(XSCHEM))
import netlist  # noqa: E402

# Ports as the levels above the leaves connect them
PORTS = {
    "ring_stage": "inp inn outp outn vbn vbp vdd vss",
    "tune_cap": "outp outn plate vdd vss",
    "plate_drv": "in out vdd vss",
    "ring_bias": "vbn vbp vrest range0 range1 bias_fast vdd vss",
    "cml2cmos": "inp inn outp outn vdd vss",
    "clk_buf": "in out vdd vss",
    "div23": "clk p modin modout out rst vdd vss",
    "pfd": "ref fb rst up dn vdd vss",
    "bb_flop": "up dn early vdd vss",
    "charge_pump": "up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd vss",
}
LEAVES = sorted(path.stem for path in XSCHEM.glob("*.sch"))


def devices(text):
    return [line for line in text.splitlines() if re.match(r"N\S*\s", line)]


def test_every_leaf_is_listed():
    assert set(PORTS) <= set(LEAVES)


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_netlists_with_its_ports(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    netlist.netlist(XSCHEM / f"{cell}.sch", out)
    text = out.read_text()
    subckt = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert subckt[1] == cell
    if cell in PORTS:
        ports = [word for word in subckt[2].split() if "=" not in word]
        assert " ".join(ports) == PORTS[cell]
    for line in devices(text):
        assert re.search(r"\b[np]mos_\w+ l=\S+ nfin=\S+", line), line


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_is_drawn_with_reasons(cell):
    text = (XSCHEM / f"{cell}.sch").read_text()
    assert "draw.py" not in text
    placed = re.findall(r"(?m)^C \{[np]fet\.sym\}", text)
    wires = re.findall(r"(?m)^N ", text)
    reasons = re.findall(r"(?m)^T \{", text)
    assert placed and wires, "devices joined by wires"
    assert len(reasons) >= 2, "reasons beside the devices"


def instance_lines(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines()
            if re.match(r"(?i)x\S*\s", line) and line.split()[-1].lower() == cell]


@pytest.mark.parametrize("deck", ["benches/pfd.sp", "benches/loop_filter.sp", "benches/charge_pump.sp", "spice/txpll.sp"])
def test_decks_give_every_pump_port_a_net(deck):
    found = instance_lines((XSCHEM.parent / deck).read_text(), "charge_pump")
    assert found, f"{deck} has no charge_pump"
    for words in found:
        assert len(words) - 2 == len(PORTS["charge_pump"].split()), " ".join(words)


@pytest.mark.parametrize("deck", ["model/decks/pump.sp", "model/decks/detector.sp", "benches/charge_pump.sp"])
def test_decks_that_name_the_pump_ports_hold_the_probe_low(deck):
    assert re.search(r"(?m)^v\w* probe 0 0$", (XSCHEM.parent / deck).read_text())

