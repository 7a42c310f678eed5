"""Mismatch copies, step reconstruction and figures of the DCO fine-bank bench."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_codes  # noqa: E402
import dco_fine  # noqa: E402
from dco_codes import RunError  # noqa: E402

NETLIST = """* leaves
.subckt tune_cap outp outn plate vdd vss fins=1
N1 plate outp plate plate nmos_lvt l=42n nfin={fins}
N2 plate outn plate plate nmos_lvt l=42n nfin={fins}
.ends
.subckt stage inp inn outp outn vdd vss
N1 tail vbn vss vss nmos_lvt l=42n nfin=16
N2 outp inp tail vss nmos_lvt l=21n
R1 outp vdd {1k*rscale}
.ends
.subckt dco a b outp outn vdd vss
xstage1 a b outp outn vdd vss stage
xcap1 outp outn plate1 vdd vss tune_cap fins=3
xcap2 outp outn plate2 vdd vss tune_cap fins=192
.ends dco
"""

LSB = 1e-12
PERIOD_0 = 250e-12


def periods(weights):
    """Periods of the measured codes for a bank whose bit b shortens the period by weights[b]."""
    return {code: PERIOD_0 - sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in dco_fine.SEQUENCE}


def test_every_device_gets_its_own_offset(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    text, count = dco_fine.mismatch_netlist([path], 7)
    assert count == 6
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert sorted(names) == ["dco", "stage__dco_xstage1", "tune_cap__dco_xcap1", "tune_cap__dco_xcap2"]
    assert "xcap2 outp outn plate2 vdd vss tune_cap__dco_xcap2 fins=192" in text
    shifts = re.findall(r"delvtrand=(\S+)", text)
    assert len(shifts) == 6 and len(set(shifts)) == 6
    assert re.search(r"nfin=\{fins\} delvtrand=\{-?[0-9.e-]+/sqrt\(fins\)\}", text)
    assert re.search(r"nfin=16 delvtrand=\{-?[0-9.e-]+/sqrt\(16\)\}", text)
    assert re.search(r"l=21n delvtrand=-?[0-9.e-]+$", text, re.M)
    assert "R1 outp vdd {1k*rscale}" in text


def test_offsets_follow_the_seed(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    assert dco_fine.mismatch_netlist([path], 3) == dco_fine.mismatch_netlist([path], 3)
    assert dco_fine.mismatch_netlist([path], 3) != dco_fine.mismatch_netlist([path], 4)


def test_offsets_have_the_stated_sigma(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace("nfin={fins}", "nfin=1"))
    values = []
    for seed in range(200):
        text, _ = dco_fine.mismatch_netlist([path], seed)
        values += [float(value) for value in re.findall(r"delvtrand=\{(-?[0-9.e-]+)/sqrt\(1\)\}", text)]
    assert len(values) == 800
    spread = (sum(value * value for value in values) / len(values)) ** 0.5
    assert spread == pytest.approx(0.015, rel=0.1)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace("tune_cap fins=3", "tune_kap fins=3"))
    with pytest.raises(RunError):
        dco_fine.mismatch_netlist([path], 1)
    with pytest.raises(RunError):
        dco_fine.mismatch_netlist([path], 1, top="nothing")


def test_binary_bank_has_no_reversal():
    steps = dco_fine.fine_steps(periods([LSB * 2 ** bit for bit in range(7)]))
    assert len(steps) == 127 and dco_fine.reversals(steps) == 0
    assert min(steps) == pytest.approx(LSB, rel=1e-6)


def test_short_bit_reverses_every_step_of_its_kind():
    weights = [LSB * 2 ** bit for bit in range(7)]
    weights[3] = 6.5 * LSB
    steps = dco_fine.fine_steps(periods(weights))
    assert dco_fine.reversals(steps) == 8
    assert steps[7] == pytest.approx(-0.5 * LSB) and steps[15 + 8] == pytest.approx(-0.5 * LSB)


def test_carries_come_from_the_measured_pairs():
    measured = periods([LSB * 2 ** bit for bit in range(7)])
    measured[64] = measured[63] + 0.1 * LSB
    steps = dco_fine.fine_steps(measured)
    assert dco_fine.reversals(steps) == 1 and steps[63] == pytest.approx(-0.1 * LSB)
    measured = periods([LSB * 2 ** bit for bit in range(7)])
    measured[96] = measured[95]
    assert dco_fine.reversals(dco_fine.fine_steps(measured)) == 1


def test_missing_code_fails():
    measured = periods([LSB * 2 ** bit for bit in range(7)])
    del measured[8]
    with pytest.raises(KeyError):
        dco_fine.fine_steps(measured)


@pytest.mark.parametrize("kicks, expected", [([0.3e-12, -1.1e-12], -1.1e-12), ([-1.1e-12, 0.3e-12], -1.1e-12),
                                              ([0.2e-12, 0.9e-12], 0.9e-12)])
def test_worst_kick_in_either_order(kicks, expected):
    assert dco_fine.worst_kick(kicks) == expected


def test_no_kick_fails():
    with pytest.raises(RunError):
        dco_fine.worst_kick([])


def test_band_near_the_target():
    ends = {0: (540e-12, 216e-12), 1: (475e-12, 190e-12), 2: (410e-12, 165e-12), 3: (374e-12, 152e-12)}
    range_code, coarse = dco_fine.fine_band(ends, 4.8e9)
    assert range_code == 1
    slow, fast = ends[1]
    estimate = slow - (slow - fast) * (coarse + 1.25) / 33.5
    assert abs(1 / estimate - 4.8e9) < 0.03 * 4.8e9
    assert dco_fine.fine_band(ends, 4.3e9)[0] == 0
    with pytest.raises(RunError):
        dco_fine.fine_band(ends, 7e9)


def test_drift_is_taken_out():
    true = periods([LSB * 2 ** bit for bit in range(7)])
    readings, rate = [], -3e-4
    for index, code in enumerate(dco_fine.SEQUENCE):
        time = index * 0.6e-9
        readings.append((code, time, true[code] + rate * (time - 7 * 0.6e-9)))
    raw = {code: value for code, _, value in reversed(readings)}
    assert dco_fine.reversals(dco_fine.fine_steps(raw)) > 0
    corrected = dco_fine.drift_corrected(readings)
    for code in dco_fine.SEQUENCE:
        assert corrected[code] - corrected[0] == pytest.approx(true[code] - true[0], abs=1e-18)
    assert dco_fine.reversals(dco_fine.fine_steps(corrected)) == 0
    with pytest.raises(RunError):
        dco_fine.drift_corrected([(code, 0.0, 1e-10) for code in (0, 1, 2)])


def test_long_settle_after_every_large_step():
    plan = dco_fine.seed_plan(1, 20, 200e-12, start=1e-9)
    assert [dwell.fine for dwell in plan] == list(dco_fine.SEQUENCE) and plan[0].settle == 1e-9
    long = [dwell.fine for dwell in plan[1:] if dwell.settle == pytest.approx(3.0 * 200e-12)]
    assert long == [95, 63, 31, 0, 16]
    assert all(dwell.settle == pytest.approx(1.5 * 200e-12) for dwell in plan[1:] if dwell.fine not in long)


def fake_runs(monkeypatch, periods_by_step, carry=lambda step, grid: 250.0):
    """run_stepped stand-in that returns the given periods for each time step and records the steps and
    grids; carry gives the steps a period over the carry."""
    steps, grids = [], []

    def run_stepped(folder, name, header, netlists, dwells, step, **options):
        steps.append(step)
        grids.append(options["grid"])
        found = dco_codes.Stepped(([0.0], [], periods_by_step(step)))
        found.step = step
        return found
    monkeypatch.setattr(dco_codes, "run_stepped", run_stepped)
    monkeypatch.setattr(dco_fine, "carry_steps", lambda stepped, plan, grid: carry(stepped.step, grid))
    return steps, grids


PLAN = dco_fine.seed_plan(1, 20, 200e-12)


def test_fast_seed_runs_again_at_its_own_step(tmp_path, monkeypatch):
    steps, _ = fake_runs(monkeypatch, lambda step: [200e-12, 140e-12])
    found, _ = dco_fine.run_seed(tmp_path / "seed13", None, [], PLAN, 4.92e-12, 1.6e-12, 200e-12, None, "")
    assert steps == pytest.approx([4.92e-12, 3.5e-12]) and found.step == pytest.approx(3.5e-12)
    steps, _ = fake_runs(monkeypatch, lambda step: [200e-12, 190e-12])
    dco_fine.run_seed(tmp_path / "seed1", None, [], PLAN, 4.92e-12, 1.6e-12, 200e-12, None, "")
    assert steps == pytest.approx([4.92e-12])


def test_seed_still_too_fast_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, lambda step: [200e-12, 100e-12 if step < 4e-12 else 140e-12])
    with pytest.raises(RunError):
        dco_fine.run_seed(tmp_path / "seed13", None, [], PLAN, 4.92e-12, 1.6e-12, 200e-12, None, "")


def test_coarse_carry_runs_again_on_a_finer_grid(tmp_path, monkeypatch):
    steps, grids = fake_runs(monkeypatch, lambda step: [200e-12, 190e-12],
                             lambda step, grid: 150.0 if grid[2] > 1.5e-12 else 230.0)
    _, grid = dco_fine.run_seed(tmp_path / "seed4", None, [], PLAN, 4.92e-12, 1.6e-12, 200e-12, None, "")
    assert len(grids) == 2 and grid == grids[1]
    assert grid[2] == pytest.approx(1.6e-12 * 150 / 200 / 1.1)
    fake_runs(monkeypatch, lambda step: [200e-12, 190e-12], lambda step, grid: 150.0)
    with pytest.raises(RunError):
        dco_fine.run_seed(tmp_path / "seed4", None, [], PLAN, 4.92e-12, 1.6e-12, 200e-12, None, "")


def test_carry_grid_covers_both_windows_of_the_carry():
    times = dco_codes.dwell_times(PLAN)
    before, after = times[dco_fine.SEQUENCE.index(63)], times[dco_fine.SEQUENCE.index(64)]
    start, stop, spacing = dco_fine.carry_grid(PLAN, 200e-12, 1.7e-12)
    assert start == pytest.approx(before[1] - 50e-12) and stop == after[2] and spacing == 1.7e-12
    assert before[0] < start < before[1] and after[0] > before[2] - 1e-18


def test_grid_spacing_gives_200_steps_to_a_faster_ring():
    spacing = dco_fine.grid_spacing(200e-12)
    assert 0.53 * spacing == pytest.approx(200e-12 / 1.1 / 200)
    assert dco_fine.grid_spacing(100e-12) == pytest.approx(spacing / 2)
