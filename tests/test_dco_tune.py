"""Band table figures of the DCO tuning bench on made-up tables with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_codes  # noqa: E402
import dco_tune  # noqa: E402
from dco_codes import RunError  # noqa: E402
from test_dco_codes import steady_stages  # noqa: E402

# A range steps the frequency by 1.3, a coarse unit by 2.6 % of the range's base, and the fine span is
# 6.5 %, so two neighbouring bands overlap by (6.5 - 2.6) / 6.5 = 60 % of their span.
BASES = (2.0e9, 2.6e9, 3.38e9, 4.394e9)


def table(bases=BASES):
    return {(range_code, coarse, fine): base * (1 + 0.026 * coarse + 0.065 * fine / 127)
            for range_code, base in enumerate(bases) for coarse in range(32) for fine in (0, 127)}


def test_pair_overlap_known_answers():
    assert dco_tune.pair_overlap_pct((1.0, 2.0), (1.5, 2.5)) == pytest.approx(50.0)
    assert dco_tune.pair_overlap_pct((1.0, 2.0), (2.5, 3.0)) == pytest.approx(-50.0)


def test_pair_overlap_takes_the_larger_span_in_either_order():
    assert dco_tune.pair_overlap_pct((1.0, 2.0), (1.8, 3.8)) == pytest.approx(10.0)
    assert dco_tune.pair_overlap_pct((1.8, 3.8), (1.0, 2.0)) == pytest.approx(10.0)


def test_pair_overlap_without_span_fails():
    with pytest.raises(RunError):
        dco_tune.pair_overlap_pct((1.0, 1.0), (0.5, 2.0))


def test_overlap_of_an_even_table():
    found = dco_tune.overlaps(table())
    within = [value for value, what in found if "and range" not in what]
    assert len(found) == 4 * 31 + 3
    assert min(within) == pytest.approx(60.0, abs=0.1) and max(within) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("coarse", [3, 27])
def test_overlap_finds_the_worst_pair(coarse):
    bands = table()
    base = BASES[1]
    bands[(1, coarse, 127)] = base * (1 + 0.026 * coarse + 0.036)
    least = min(dco_tune.overlaps(bands))
    assert least[1] == f"range 1 coarse {coarse} and {coarse + 1}"
    assert least[0] == pytest.approx(100 * 0.010 / 0.065, abs=0.1)


def test_range_change_uses_the_best_band_of_the_next_range():
    found = dict((what, value) for value, what in dco_tune.overlaps(table()))
    key = [what for what in found if what.startswith("range 0 coarse 31 and range 1")]
    assert len(key) == 1
    top = (2.0e9 * 1.806, 2.0e9 * (1.806 + 0.065))
    best = max(dco_tune.pair_overlap_pct(top, (2.6e9 * (1 + 0.026 * c), 2.6e9 * (1 + 0.026 * c + 0.065)))
               for c in range(32))
    assert found[key[0]] == pytest.approx(best)


def test_range_gap_is_negative():
    bases = (2.0e9, 2.0e9 * 1.9, 2.0e9 * 1.9 ** 2, 2.0e9 * 1.9 ** 3)
    assert min(dco_tune.overlaps(table(bases)))[0] < 0


def test_monotonic_table_has_no_violation():
    assert dco_tune.raise_violations(table()) == []


def test_each_kind_of_violation_is_counted():
    bands = table()
    bands[(2, 10, 0)] = bands[(2, 9, 0)] * 0.999
    assert dco_tune.raise_violations(bands) == ["coarse unit 9 at range 2, fine 0"]
    bands = table()
    bands[(3, 0, 127)] = bands[(3, 0, 0)]
    assert dco_tune.raise_violations(bands) == ["fine 0 to 127 at range 3, coarse 0"]
    bands = table((2.0e9, 2.6e9, 3.38e9, 3.3e9))
    assert len(dco_tune.raise_violations(bands)) == 64
    checks = [("up", 1.0, 2.0), ("down", 2.0, 1.0), ("flat", 1.0, 1.0)]
    assert dco_tune.raise_violations(table(), checks) == ["down", "flat"]


def test_target_code_in_the_lowest_range_that_holds_it():
    bands = table()
    range_code, coarse, fine = dco_tune.target_code(bands, 4.8e9)
    assert range_code == 1
    low, high = bands[(1, coarse, 0)], bands[(1, coarse, 127)]
    assert low + (high - low) / 8 <= 4.8e9 <= high - (high - low) / 8
    slope = (1 / low - 1 / high) / 127
    assert abs(1 / low - fine * slope - 1 / 4.8e9) <= slope / 2


def test_target_outside_every_band_fails():
    with pytest.raises(RunError):
        dco_tune.target_code(table(), 20e9)


def test_kvp_and_its_sign_checks():
    frequencies = [4.80e9, 4.78e9, 4.82e9, 4.60e9] + [4.60e9 + 2e6 * 2 ** bit for bit in range(7)] + [4.602e9]
    kvp, checks = dco_tune.kvp_checks(frequencies)
    assert kvp == pytest.approx(1.0e9)
    assert dco_tune.raise_violations(table(), checks) == []
    frequencies[1], frequencies[2] = frequencies[2], frequencies[1]
    kvp, checks = dco_tune.kvp_checks(frequencies)
    assert kvp == pytest.approx(-1.0e9)
    assert dco_tune.raise_violations(table(), checks) == ["vctrl below vrest", "vctrl above vrest"]
    with pytest.raises(RunError):
        dco_tune.kvp_checks(frequencies[:-1])


def test_halves_cover_every_code_of_a_range():
    slow, fast = 540e-12, 216e-12
    plans = dco_tune.range_plans(0, slow, fast)
    codes = [(dwell.coarse, dwell.fine) for plan, _ in plans for dwell in plan]
    assert len(codes) == 64 and set(codes) == {(coarse, fine) for coarse in range(32) for fine in (0, 127)}
    for plan, step in plans:
        for dwell in plan:
            # linear in units, with the real fine span of 2.5 units
            true = slow - (slow - fast) * (dwell.coarse + 2.5 * dwell.fine / 127) / 33.5
            assert dwell.window >= 0.6 * true
            assert true / step >= 40


def test_halves_start_at_the_probed_ends_and_step_one_unit():
    (lower, low_step), (upper, high_step) = dco_tune.range_plans(2, 360e-12, 144e-12)
    assert (lower[0].coarse, lower[0].fine) == (0, 0) and (upper[0].coarse, upper[0].fine) == (31, 127)
    for plan in (lower, upper):
        steps = [(abs(a.coarse - b.coarse), a.fine != b.fine) for a, b in zip(plan, plan[1:])]
        assert steps[15] == (0, True) and steps[:15] + steps[16:] == [(1, False)] * 30
        assert plan[16].settle > plan[17].settle
    assert low_step > high_step == pytest.approx(144e-12 / 40)


def test_time_step_is_a_fortieth_of_the_period_up_to_5_ps():
    assert dco_tune.time_step(160e-12) == pytest.approx(4e-12)
    assert dco_tune.time_step(1e-9) == pytest.approx(5e-12)


def test_too_few_steps_in_a_period_fail():
    assert dco_tune.check_steps([400e-12, 200e-12], 5e-12, "run") == pytest.approx(40)
    assert dco_tune.check_steps([200e-12, 400e-12], 5e-12, "run") == pytest.approx(40)
    with pytest.raises(RunError):
        dco_tune.check_steps([400e-12, 170e-12], 5e-12, "run")


def test_crossing_header_swaps_one_line_each():
    text = "* ss\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n"
    cold = dco_tune.crossing_header(text, temp=-40)
    assert ".temp -40\n" in cold and ".temp 125" not in cold and ".param rscale=1.2" in cold
    fast = dco_tune.crossing_header(text, passives=0.8)
    assert ".param rscale=0.8" in fast and ".param cscale=0.8" in fast and ".temp 125" in fast
    with pytest.raises(RunError):
        dco_tune.crossing_header(text.replace(".temp 125\n", ""), temp=-40)


def test_fine_step_of_the_target_band():
    table = {(2, 5, 0): 4.7e9, (2, 5, dco_tune.FINE_TOP): 4.9e9}
    assert dco_tune.fine_step_ppm(table, (2, 5, 60)) == pytest.approx(0.2e9 / 127 / 4.8e9 * 1e6)
    with pytest.raises(RunError):
        dco_tune.fine_step_ppm({(2, 5, 0): 4.9e9, (2, 5, dco_tune.FINE_TOP): 4.7e9}, (2, 5, 60))


def test_every_crossing_range_starts_from_its_own_operating_point():
    plans = dco_tune.extreme_plans(dco_tune.FINE_TOP, dco_tune.COARSE_TOP)
    assert [plan[0].range_code for plan in plans] == [0, 1, 2, 3] and all(len(plan) == 1 for plan in plans)
    assert [plan[0].settle for plan in plans] == [dco_codes.SLOW_START] + 3 * [dco_codes.START]


def test_probe_stops_at_the_first_range_that_is_enough(monkeypatch):
    ranges = []

    def run_stepped(folder, name, header, netlists, dwells, step, **options):
        ranges.append(dwells[0].range_code)
        assert options["bias_fast"] is True
        found = dco_codes.Stepped(([0.0], [], [400e-12 / (dwells[0].range_code + 1), 200e-12]))
        found.drifts = [(1.0, 0.5), (-2.0, 0.5)]
        return found
    monkeypatch.setattr(dco_codes, "run_stepped", run_stepped)
    ends = dco_tune.probe(Path("/nonexistent"), None, [], "", dco_codes.Drifts(), lambda ends: len(ends) == 2)
    assert ranges == [0, 1] and ends == {0: [400e-12, 200e-12], 1: [200e-12, 200e-12]}


def stepped_ring(frequency, calls):
    """A stand-in for run_stepped whose ring runs at one frequency, measured by the bench's own readers."""
    def run_stepped(folder, name, header, netlists, dwells, step, **options):
        calls.append([dwell.window for dwell in dwells])
        t, signals = steady_stages(frequency, dco_codes.dwell_times(dwells)[-1][2] + 20e-12)
        found = dco_codes.Stepped((t, signals, dco_codes.dwell_periods(t, signals, dwells, half=True)))
        found.drifts = dco_codes.dwell_drifts(t, signals, dwells, half=True)
        return found
    return run_stepped


def test_probe_of_a_ring_under_1_ghz_runs_again_with_longer_windows(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", stepped_ring(0.82e9, calls))
    ends = dco_tune.probe(Path("/nonexistent"), None, [], "", dco_codes.Drifts(), lambda ends: True)
    assert calls == [[600e-12, 600e-12], [1e-9, 1e-9]]
    assert ends[0] == pytest.approx([1 / 0.82e9] * 2, rel=1e-4)
    assert "probe0: no whole period between" in capsys.readouterr().out


def test_probe_of_a_ring_over_1_ghz_runs_once(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", stepped_ring(1.3e9, calls))
    ends = dco_tune.probe(Path("/nonexistent"), None, [], "", dco_codes.Drifts(), lambda ends: True)
    assert calls == [[600e-12, 600e-12]] and ends[0] == pytest.approx([1 / 1.3e9] * 2, rel=1e-4)


def test_probe_of_a_ring_too_slow_for_the_longer_windows_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_codes, "run_stepped", stepped_ring(0.45e9, calls))
    with pytest.raises(dco_codes.ShortWindow):
        dco_tune.probe(Path("/nonexistent"), None, [], "", dco_codes.Drifts(), lambda ends: True)
    assert len(calls) == 2


def test_kvp_dwells_settle_longer_after_large_fine_steps():
    period = 200e-12
    plan = dco_tune.kvp_plan((2, 31, 95), period)
    assert [dwell.fine for dwell in plan] == [95, 95, 95, 0, 1, 2, 4, 8, 16, 32, 64, 0]
    periods = [dwell.settle / period for dwell in plan[1:]]
    assert periods == pytest.approx([1.2, 1.2, 8, 1.2, 1.2, 1.2, 1.2, 2.5, 2.5, 8, 8])
    assert plan[0].settle == dco_codes.START
    near = dco_tune.kvp_plan((2, 31, 20), period)
    assert near[3].settle == pytest.approx(2.5 * period)


def ringing_readings(plan, period, fine_ppm, ring_ppm):
    """Window readings (Hz) of the Kvp plan on a ring whose period rings after every fine step.

    A step of n codes sets off a swing of n * ring_ppm with a half cycle of 1.05 periods and a time constant
    of one period, about as the ring did at SS -40 C after the step from fine 95 to 0. vctrl moves the
    frequency by 1 GHz/V and the dither bit by half a fine step.
    """
    t = np.arange(0, dco_codes.dwell_times(plan)[-1][2] + 20e-12, 0.5e-12)
    frequency = np.full_like(t, np.nan)
    previous = plan[0].fine
    for dwell, (start, _, stop) in zip(plan, dco_codes.dwell_times(plan)):
        inside = (t >= start) & (t < stop)
        age = (t[inside] - start) / period
        swing = (dwell.fine - previous) * ring_ppm * np.exp(-age) * np.cos(np.pi * age / 1.05)
        steady = (dwell.fine + dwell.dither / 2) * fine_ppm + dwell.offset * 1e9 / 4.8e9 * 1e6
        frequency[inside] = 4.8e9 * (1 + (steady + swing) * 1e-6)
        previous = dwell.fine
    frequency[np.isnan(frequency)] = frequency[~np.isnan(frequency)][-1]
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(t))))
    signals = [0.2 * np.sin(2 * np.pi * (phase - index / 10)) for index in range(5)]
    return [1 / value for value in dco_codes.dwell_periods(t, signals, plan, half=True)]


def test_fine_bit_0_is_read_on_a_settled_ring():
    period = 1 / 4.8e9
    plan = dco_tune.kvp_plan((2, 31, 95), period)
    _, checks = dco_tune.kvp_checks(ringing_readings(plan, period, 500, 150))
    assert dco_tune.raise_violations(table(), checks) == []


def test_fine_bit_0_after_a_short_settle_is_a_violation():
    period = 1 / 4.8e9
    plan = dco_tune.kvp_plan((2, 31, 95), period)
    plan[3].settle = dco_tune.JUMP_SETTLE * period
    _, checks = dco_tune.kvp_checks(ringing_readings(plan, period, 500, 150))
    assert "fine bit 0 alone" in dco_tune.raise_violations(table(), checks)
