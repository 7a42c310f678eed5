import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_offset  # noqa: E402

VDD = 0.7
PERIOD = 1e-9
STEP = 1e-12


def pulse(t, start, width, edge=20e-12):
    return VDD * np.clip(np.minimum((t - start) / edge, (start + width - t) / edge), 0, 1)


def record(offsets_ps, charges_fc, signs, first=0.8e-9):
    """Clocks with one comparison a period, the running charge of a 40 ps current pulse a comparison, and early."""
    count = len(offsets_ps)
    t = np.arange(0, first + (count + 1) * PERIOD, STEP)
    ref, fb, early, current = (np.zeros_like(t) for _ in range(4))
    level = 0.0
    for k in range(-1, count):
        edge = first + k * PERIOD
        offset = offsets_ps[k] * 1e-12 if k >= 0 else 0.0
        ref += pulse(t, edge, PERIOD / 2)
        fb += pulse(t, edge + offset, PERIOD / 2)
        if k >= 0:
            kick = (t >= edge + 10e-12) & (t < edge + 50e-12)
            current[kick] += charges_fc[k] * 1e-15 / 40e-12
            level = VDD * signs[k]
        early[t >= edge + 100e-12] = level
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    return t, ref, fb, early, charge


def test_known_comparisons_are_read():
    offsets, charges, signs = [-3.0, 5.0, 0.5], [-0.4, 1.1, 0.05], [0, 1, 1]
    rows = pump_offset.comparisons(*record(offsets, charges, signs), VDD, PERIOD)
    assert [row[0] for row in rows] == pytest.approx(offsets, abs=0.01)
    assert [row[1] for row in rows] == pytest.approx(charges, rel=0.03)
    assert [row[2] for row in rows] == signs


def test_late_feedback_reads_positive():
    rows = pump_offset.comparisons(*record([8.0, -8.0], [0.1, -0.1], [1, 0]), VDD, PERIOD)
    assert rows[0][0] == pytest.approx(8.0, abs=0.01)
    assert rows[1][0] == pytest.approx(-8.0, abs=0.01)


def test_undecided_early_fails():
    t, ref, fb, early, charge = record([1.0, 2.0], [0.1, 0.2], [1, 1])
    early[t > 1.2e-9] = VDD / 2
    with pytest.raises(ValueError, match="undecided"):
        pump_offset.comparisons(t, ref, fb, early, charge, VDD, PERIOD)


def test_early_that_is_not_held_fails():
    t, ref, fb, early, charge = record([1.0, 2.0], [0.1, 0.2], [1, 1])
    early[(t > 1.5e-9) & (t < 1.8e-9)] = 0.0
    with pytest.raises(ValueError, match="not held"):
        pump_offset.comparisons(t, ref, fb, early, charge, VDD, PERIOD)


def test_missing_feedback_edge_fails():
    t, ref, fb, early, charge = record([1.0, 2.0], [0.1, 0.2], [1, 1])
    fb[(t > 1.7e-9) & (t < 2.5e-9)] = 0.0
    with pytest.raises(ValueError, match="feedback edges"):
        pump_offset.comparisons(t, ref, fb, early, charge, VDD, PERIOD)


def test_garbled_record_fails():
    t, ref, fb, early, charge = record([1.0], [0.1], [1])
    charge[100] = np.nan
    with pytest.raises(ValueError):
        pump_offset.comparisons(t, ref, fb, early, charge, VDD, PERIOD)
    with pytest.raises(ValueError):
        pump_offset.comparisons(t[:10], ref[:10], fb[:10], early[:10], charge[:10], VDD, PERIOD)


def test_zero_crossing_of_a_line():
    offsets = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    zero, slope = pump_offset.zero_crossing(offsets, 0.12 * (offsets - 0.3))
    assert zero == pytest.approx(0.3)
    assert slope == pytest.approx(0.12)
    zero, _ = pump_offset.zero_crossing(offsets[::-1], (0.12 * (offsets + 0.6))[::-1])
    assert zero == pytest.approx(-0.6)


@pytest.mark.parametrize("offsets, charges", [
    ([1.0], [0.2]),
    ([1.0, 1.0], [0.2, 0.3]),
    ([-1.0, 1.0], [0.2, -0.2]),
    ([-1.0, 1.0], [5.0, 5.1]),
])
def test_unusable_charges_fail(offsets, charges):
    with pytest.raises(ValueError):
        pump_offset.zero_crossing(offsets, charges)


def test_decision_point_in_either_order():
    assert pump_offset.decision_point([-2, -1, 0, 1], [0, 0, 1, 1]) == pytest.approx((-0.5, 1.0))
    assert pump_offset.decision_point([1, 0.25, -1, -2], [1, 1, 0, 0]) == pytest.approx((-0.375, 1.25))


@pytest.mark.parametrize("signs", [[1, 1, 0, 0], [0, 1, 0, 1], [0, 0, 0, 0], [1, 1, 1, 1], [0, 2, 1, 1]])
def test_decisions_against_the_sign_table_fail(signs):
    with pytest.raises(ValueError):
        pump_offset.decision_point([-2, -1, 0, 1], signs)


def test_ports_follow_the_subckt_line():
    netlist = ".subckt pfd ref fb rst up dn vdd vss\n.ends\n.subckt PFD_old ref fb up dn vdd vss\n.ends\n"
    assert pump_offset.ports(netlist, "pfd") == "ref fb rst up dn vdd 0"
    assert pump_offset.ports(".subckt pfd ref fb up dn vdd vss\n", "pfd") == "ref fb up dn vdd 0"


def test_the_pump_probe_is_held_low():
    netlist = ".subckt charge_pump up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd vss\n.ends\n"
    assert pump_offset.ports(netlist, "charge_pump") == "up dn vdd icp0 icp1 icp2 icp3 icp4 0 out vdd 0"


def test_unknown_port_or_cell_fails():
    with pytest.raises(pump_offset.BenchError, match="do not know|does not know"):
        pump_offset.ports(".subckt pfd ref fb enable up dn vdd vss\n", "pfd")
    with pytest.raises(pump_offset.BenchError, match="no subcircuit"):
        pump_offset.ports(".subckt bb_flop up dn early vdd vss\n", "pfd")


HEADER = " time v(ref) v(fb) v(early) charge\n"


def test_record_drops_repeated_times(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(HEADER + "0 0 0 0 0\n1e-12 0.1 0 0 1e-18\n1e-12 0.2 0 0 2e-18\n2e-12 0.3 0 0 3e-18\n")
    t, ref, _, _, charge = pump_offset.read_record(path)
    assert list(t) == [0, 1e-12, 2e-12]
    assert list(ref) == [0, 0.1, 0.3]


@pytest.mark.parametrize("text", [
    "",
    " time v(ref) v(fb) charge\n0 0 0 0\n1 0 0 0\n",
    HEADER + "0 0 0 0 0\n1e-12 0.1 x 0 0\n",
    HEADER + "0 0 0 0 0\n1e-12 0.1 0 0\n",
    HEADER + "0 0 0 0 nan\n1e-12 0.1 0 0 0\n",
    HEADER + "0 0 0 0 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pump_offset.read_record(path)
    with pytest.raises(ValueError):
        pump_offset.read_record(tmp_path / "missing.txt")
