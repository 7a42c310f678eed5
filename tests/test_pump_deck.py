"""Pump deck of the model's characterisation, run on a behavioural pump with known currents."""
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import spice  # noqa: E402

# Up and dn differ per code and in the probe leg, so a swapped side, a factor of 2 or a probe left on shows.
PUMP = """* behavioural pump: 20 uA a code up and 18 uA dn, probe leg 7 uA up and 13 uA dn
.subckt charge_pump up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd vss
bcode code vss v = (v(icp0) + 2*v(icp1) + 4*v(icp2) + 8*v(icp3) + 16*v(icp4)) / v(vdd)
bup vdd out i = v(en) / v(vdd) * v(up) / v(vdd) * (20u * v(code) + 7u * v(probe) / v(vdd))
bdn out vss i = v(en) / v(vdd) * v(dn) / v(vdd) * (18u * v(code) + 13u * v(probe) / v(vdd))
cout out vss 3f
.ends
"""


def corner(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(".param vdd=0.7\n")
    (folder / "cells.sp").write_text(cells)
    return SimpleNamespace(folder=folder, header=folder / "header.sp", vdd=0.7,
                           includes=f".include {(folder / 'cells.sp').resolve()}",
                           ports={"charge_pump": characterise.subckt_ports(PUMP, "charge_pump")})


def test_probe_leg_and_codes_known_answer(tmp_path):
    up, dn, probe_up, probe_dn, out_cap, low, high = characterise.pump_run(corner(tmp_path, PUMP), 0.35)
    assert probe_up == pytest.approx(7e-6, rel=1e-3)
    assert probe_dn == pytest.approx(13e-6, rel=1e-3)

    # every code row has the probe low
    assert up[0] == pytest.approx(0.0, abs=1e-9) and dn[0] == pytest.approx(0.0, abs=1e-9)
    assert up[1] == pytest.approx(20e-6, rel=1e-3) and dn[1] == pytest.approx(18e-6, rel=1e-3)
    assert up[31] == pytest.approx(620e-6, rel=1e-3) and dn[31] == pytest.approx(558e-6, rel=1e-3)
    assert out_cap == pytest.approx(3e-15, rel=1e-2)
    assert (low, high) == pytest.approx((0.0, 0.7))


def test_a_netlist_without_the_pump_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        characterise.pump_run(corner(tmp_path, PUMP.replace("charge_pump", "other_pump")), 0.35)
