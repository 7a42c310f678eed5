"""Pushing figures of the DCO supply bench with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_codes  # noqa: E402
import dco_push  # noqa: E402
from dco_codes import RunError  # noqa: E402
from test_dco_codes import ring_kinds, steady_stages  # noqa: E402


def test_pushing_known_answer_and_sign():
    below, above = dco_push.pushing([4.8e9 * (1 - 0.003), 4.8e9, 4.8e9 * (1 + 0.004)])
    assert below == pytest.approx(0.3) and above == pytest.approx(0.4)
    below, above = dco_push.pushing([4.8e9 * (1 + 0.002), 4.8e9, 4.8e9 * (1 - 0.002)])
    assert below == pytest.approx(-0.2) and above == pytest.approx(-0.2)


def test_pushing_with_a_missing_frequency_fails():
    with pytest.raises(RunError):
        dco_push.pushing([0.0, 4.8e9, 4.81e9])
    with pytest.raises(ValueError):
        dco_push.pushing([4.8e9, 4.81e9])


@pytest.mark.parametrize("values, expected", [([0.2, -0.45], -0.45), ([-0.45, 0.2], -0.45), ([0.3, 0.1], 0.3)])
def test_worst_in_either_order(values, expected):
    assert dco_push.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RunError):
        dco_push.worst([])


def test_settled_period_of_a_steady_ring():
    kinds = ring_kinds([(0.0, 300e-12)], 2.5e-9)
    assert dco_push.settled_period(kinds, 1.0e-9, 2.2e-9) == pytest.approx(300e-12, rel=1e-5)


def test_drifting_ring_is_not_settled():
    kinds = ring_kinds([(0.0, 300e-12), (1.6e-9, 300.3e-12)], 2.5e-9)
    with pytest.raises(RunError):
        dco_push.settled_period(kinds, 1.0e-9, 2.2e-9)
    assert np.all(np.diff(kinds[0]) > 0)


def supply_ring(frequency, calls, pushing_pct=0.2, largest_step=None):
    """A stand-in for run_stepped whose ring moves pushing_pct % for 1 % of supply, read by the bench.

    largest_step maps a supply to the longest time step that its run goes through at, as run_attempts
    would find it.
    """
    def run_stepped(folder, name, header, netlists, dwells, step, supply, **options):
        calls.append((name, dwells[0].window))
        own = frequency * (1 + pushing_pct * (supply - 1))
        t, signals = steady_stages(own, dco_codes.dwell_times(dwells)[-1][2] + 20e-12)
        found = dco_codes.Stepped((t, signals, dco_codes.dwell_periods(t, signals, dwells, half=True)))
        found.drifts = dco_codes.dwell_drifts(t, signals, dwells, half=True)
        found.step = min(step, (largest_step or {}).get(supply, step))
        calls[-1] += (found.step,)
        return found
    return run_stepped


def test_code_under_1_ghz_runs_again_at_every_supply_with_longer_windows(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", supply_ring(0.82e9, calls))
    found = dco_push.measure_end(Path("/nonexistent"), None, [], "low", (0, 0, 0), 5e-12, 4.5e-9,
                                 dco_codes.Drifts())
    assert calls == [("low_990", 1.2e-9, 5e-12), ("low_990", 2.4e-9, 5e-12), ("low_1000", 2.4e-9, 5e-12),
                     ("low_1010", 2.4e-9, 5e-12)]
    assert found == pytest.approx([0.82e9 * 0.998, 0.82e9, 0.82e9 * 1.002], rel=2e-5)
    assert dco_push.pushing(found) == pytest.approx((0.2, 0.2), rel=0.02)
    assert "runs again with windows of 2.4 ns" in capsys.readouterr().out


def test_code_over_1_ghz_keeps_its_windows(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", supply_ring(1.3e9, calls))
    dco_push.measure_end(Path("/nonexistent"), None, [], "low", (0, 0, 0), 5e-12, 4.5e-9, dco_codes.Drifts())
    assert calls == [("low_990", 1.2e-9, 5e-12), ("low_1000", 1.2e-9, 5e-12), ("low_1010", 1.2e-9, 5e-12)]


def test_code_too_slow_for_the_longer_windows_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", supply_ring(0.4e9, calls))
    with pytest.raises(dco_codes.ShortWindow):
        dco_push.measure_end(Path("/nonexistent"), None, [], "low", (0, 0, 0), 5e-12, 4.5e-9, dco_codes.Drifts())
    assert len(calls) == 2


def test_supplies_of_one_code_share_the_shortest_step(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", supply_ring(1.3e9, calls, largest_step={1.0: 2.5e-12}))
    found = dco_push.measure_end(Path("/nonexistent"), None, [], "low", (0, 0, 0), 5e-12, 4.5e-9,
                                 dco_codes.Drifts())
    assert calls == [("low_990", 1.2e-9, 5e-12), ("low_1000", 1.2e-9, 2.5e-12), ("low_990", 1.2e-9, 2.5e-12),
                     ("low_1010", 1.2e-9, 2.5e-12)]
    assert found == pytest.approx([1.3e9 * 0.998, 1.3e9, 1.3e9 * 1.002], rel=2e-5)
    assert "other supplies run again at that step" in capsys.readouterr().out


def test_longer_windows_share_the_shorter_step(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", supply_ring(0.82e9, calls, largest_step={0.99: 2.5e-12}))
    dco_push.measure_end(Path("/nonexistent"), None, [], "low", (0, 0, 0), 5e-12, 4.5e-9, dco_codes.Drifts())
    assert calls == [("low_990", 1.2e-9, 2.5e-12), ("low_990", 2.4e-9, 2.5e-12), ("low_1000", 2.4e-9, 2.5e-12),
                     ("low_1010", 2.4e-9, 2.5e-12)]
