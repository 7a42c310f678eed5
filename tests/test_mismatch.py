"""Seed netlists of the detector, flop and pump, the worst of a seed sweep and the figures of one seed."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402
import pump_offset  # noqa: E402
from dco_codes import RunError  # noqa: E402

CELLS = """* leaves
.subckt pfd ref fb rst up dn vdd vss
Nref_clk ref_mid ref vss vss nmos_lvt l=21n nfin=2
Nfb_clk fb_mid fb vss vss nmos_lvt l=21n nfin=2
Cw_up up vss {cwire}
.ends
.subckt bb_flop up dn early vdd vss
Nup_foot up_foot up vss vss nmos_lvt l=21n nfin=2
.ends
.subckt charge_pump up dn en icp0 probe out vdd vss
Nsource source_mid pbias vdd vdd pmos_lvt l=21n nfin=192
Nsink sink_mid nbias vss vss nmos_rvt l=21n nfin=224
Rreplica vdd replica {32k*rscale} m=1
.ends
.subckt ring_bias vbn vdd vss
Ntail vbn vbn vss vss nmos_lvt l=21n nfin=8
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def shifts(text):
    return {line.split()[0]: line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand" in line}


def test_every_device_of_the_three_cells_gets_its_own_offset(cells):
    text, count = mismatch.mismatch_netlist([cells], 5, tops=pump_offset.CELLS)
    assert count == 5
    assert sorted(re.findall(r"(?m)^\.subckt (\S+)", text)) == ["bb_flop", "charge_pump", "pfd"]
    found = shifts(text)
    assert sorted(found) == ["Nfb_clk", "Nref_clk", "Nsink", "Nsource", "Nup_foot"]
    assert len(set(found.values())) == 5
    assert "Ntail" not in text
    assert "Rreplica vdd replica {32k*rscale} m=1" in text and "Cw_up up vss {cwire}" in text


def test_the_fin_count_divides_the_offset(cells):
    found = shifts(mismatch.mismatch_netlist([cells], 5, tops=pump_offset.CELLS)[0])
    assert re.fullmatch(r"\{-?[0-9.e-]+/sqrt\(192\)\}", found["Nsource"])
    assert re.fullmatch(r"\{-?[0-9.e-]+/sqrt\(2\)\}", found["Nref_clk"])


def test_the_seed_fixes_the_draw(cells):
    first = mismatch.mismatch_netlist([cells], 5, tops=pump_offset.CELLS)
    assert first == mismatch.mismatch_netlist([cells], 5, tops=pump_offset.CELLS)
    assert shifts(first[0]) != shifts(mismatch.mismatch_netlist([cells], 6, tops=pump_offset.CELLS)[0])


def test_offsets_have_the_kit_sigma(cells):
    values = []
    for seed in range(300):
        text, _ = mismatch.mismatch_netlist([cells], seed, tops=pump_offset.CELLS)
        values += [float(value.split("/")[0].strip("{")) for value in shifts(text).values()]
    spread = (sum(value * value for value in values) / len(values)) ** 0.5
    assert spread == pytest.approx(0.015, rel=0.1)


def test_a_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace(".subckt bb_flop", ".subckt bb_flip"))
    with pytest.raises(RunError, match="no .subckt bb_flop"):
        mismatch.mismatch_netlist([path], 1, tops=pump_offset.CELLS)


def test_a_cut_off_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(CELLS.split(".subckt bb_flop")[0].replace(".ends\n", ""))
    with pytest.raises(RunError, match="no .ends"):
        mismatch.mismatch_netlist([path], 1, tops=("pfd",))


@pytest.mark.parametrize("values, seed, worst", [
    ({1: 0.5, 2: -2.25, 3: 1.5}, 2, -2.25),
    ({3: 1.5, 2: -2.25, 1: 0.5}, 2, -2.25),
    ({1: -0.5, 2: 3.0}, 2, 3.0),
    ({2: 3.0, 1: -0.5}, 2, 3.0),
])
def test_worst_seed_is_the_largest_magnitude_with_its_sign(values, seed, worst):
    assert mismatch.worst_of(values) == (seed, worst)


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: 0.5, 2: None}, {1: "1.0"}])
def test_no_or_garbled_figures_fail(values):
    with pytest.raises(ValueError):
        mismatch.worst_of(values)


def rows(offsets, zero, slope, decision):
    return [(offset, slope * (offset - zero), int(offset > decision)) for offset in offsets]


def test_seed_figures_of_a_known_line_and_decision():
    zero, slope, decision, gap, _ = pump_offset.seed_figures(rows([-3, -1.5, -0.5, 0.5, 1.5, 3], -1.2, 0.11, 0.2))
    assert zero == pytest.approx(-1.2) and slope == pytest.approx(0.11)
    assert (decision, gap) == pytest.approx((0.0, 1.0))


def test_seed_figures_leave_out_what_the_offsets_miss():
    zero, _, decision, _, estimate = pump_offset.seed_figures(rows([-3, -1, 1, 3], 9.0, 0.1, 5.0))
    assert zero is None and decision is None and estimate == pytest.approx(9.0)
    assert pump_offset.seed_centre(rows([-3, -1, 1, 3], 9.0, 0.1, 5.0),
                                   (zero, 0.1, decision, None, estimate)) == pytest.approx(9.0)
    found = rows([-3, -1, 1, 3], 0.0, 0.1, 5.0)
    figures = pump_offset.seed_figures(found)
    assert figures[0] == pytest.approx(0.0) and figures[2] is None
    assert pump_offset.seed_centre(found, figures) > 3


@pytest.mark.parametrize("found", [
    [(1.0, 0.1, 0)],
    [(1.0, 0.1, 0), (1.0, 0.2, 1)],
    [(-1.0, 0.1, 0), (1.0, -0.1, 1)],
    [(-1.0, -0.1, 1), (0.0, 0.0, 0), (1.0, 0.1, 0)],
])
def test_unusable_seed_rows_fail(found):
    with pytest.raises(ValueError):
        pump_offset.seed_figures(found)
