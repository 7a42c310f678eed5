import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_ratio  # noqa: E402

VDD = 0.7
PERIOD = 100e-12
STEP = 2.5e-12
DELAY = 30e-12
RETIME = 40e-12


def step_wave(time, toggles, start_high):
    """A rail-to-rail wave that toggles at the given times with 10 ps edges."""
    level, high = np.full(time.size, 1.0 if start_high else 0.0), start_high
    for when in sorted(toggles):
        ramp = np.clip((time - when) / 10e-12, 0.0, 1.0)
        level = np.where(time >= when, ramp if not high else 1.0 - ramp, level)
        high = not high
    return level * VDD


def released(ratio, release=1.03e-9, first_rise_edge=None, extra=(), retimed_fall=True, periods=60, missed=0):
    """Waves of one segment: the divider leaves reset with fb high and counts from the retimed edge."""
    time = np.arange(0, periods * PERIOD, STEP)
    clock = np.where((time / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    edges = np.arange(periods) * PERIOD
    sample = edges[edges > release][missed]
    first_rise_edge = ratio if first_rise_edge is None else first_rise_edge
    fb_toggles = [sample + PERIOD + DELAY, sample + first_rise_edge * PERIOD + DELAY,
                  sample + (first_rise_edge + 1) * PERIOD + DELAY, *extra]
    waves = {"v(clk)": clock, "v(fb)": step_wave(time, fb_toggles, True),
             "v(rst)": step_wave(time, [release], True),
             "v(xdut.rst_retimed)": step_wave(time, [sample + RETIME] if retimed_fall else [], True),
             "v(xdut.div1)": np.zeros(time.size)}
    return time, waves, release, release + (ratio + 6) * PERIOD


@pytest.mark.parametrize("ratio", [8, 13, 16])
def test_clean_release_counts_n(ratio):
    counts = divider_ratio.segment(*released(ratio)[:2], VDD, *released(ratio)[2:])
    assert counts.pop("delay") == pytest.approx(DELAY + 5e-12, abs=3e-12)
    assert counts == {"first": ratio + 1, "latency": 1, "after": ratio, "ratio": ratio,
                      "early": 0, "rises": 1, "runts": 0}
    assert divider_ratio.judge(ratio, counts) == (True, True)


def test_release_caught_one_edge_late_still_passes():
    time, waves, release, end = released(9, release=1.095e-9, missed=1)
    counts = divider_ratio.segment(time, waves, VDD, release, end)
    assert counts["latency"] == 2 and counts["after"] == 9
    assert divider_ratio.judge(9, counts) == (True, True)


def test_one_cycle_long_fails_both():
    time, waves, release, end = released(12, first_rise_edge=13)
    counts = divider_ratio.segment(time, waves, VDD, release, end)
    assert counts["ratio"] == 13 and counts["after"] == 13
    assert divider_ratio.judge(12, counts) == (False, False)


def test_extra_feedback_pulse_fails():
    time, waves, release, end = released(10)
    sample = np.ceil(release / PERIOD) * PERIOD
    waves["v(fb)"] = np.minimum(waves["v(fb)"], step_wave(time, [sample + 0.2 * PERIOD, sample + 0.6 * PERIOD], True))
    counts = divider_ratio.segment(time, waves, VDD, release, end)
    assert counts["ratio"] != 10
    assert divider_ratio.judge(10, counts) == (False, False)


def test_feedback_low_at_release_fails():
    time, waves, release, end = released(10)
    sample = np.ceil(release / PERIOD) * PERIOD
    toggles = [sample + edge * PERIOD + DELAY for edge in (10, 11, 20, 21)]
    waves["v(fb)"] = step_wave(time, toggles, False)
    counts = divider_ratio.segment(time, waves, VDD, release, end + 10 * PERIOD)
    assert counts["early"] == 1
    assert divider_ratio.judge(10, counts) == (False, False)


def test_runt_on_a_cell_output_fails():
    time, waves, release, end = released(8)
    bump = np.exp(-(((time - release - 300e-12) / 15e-12) ** 2)) * 0.5 * VDD
    waves["v(xdut.div1)"] = bump
    counts = divider_ratio.segment(time, waves, VDD, release, end)
    assert counts["runts"] == 1
    assert divider_ratio.judge(8, counts) == (False, False)


def test_missing_edges_raise():
    time, waves, release, end = released(8, retimed_fall=False)
    with pytest.raises(ValueError, match="retimed"):
        divider_ratio.segment(time, waves, VDD, release, end)
    time, waves, release, end = released(8)
    waves["v(fb)"] = np.full(time.size, VDD)
    with pytest.raises(ValueError, match="feedback"):
        divider_ratio.segment(time, waves, VDD, release, end)


def test_garbled_wave_raises():
    time, waves, release, end = released(8)
    waves["v(clk)"][40] = np.nan
    with pytest.raises(ValueError):
        divider_ratio.segment(time, waves, VDD, release, end)


def test_runts_known_answers():
    time = np.arange(0, 1e-9, 1e-12)
    square = np.where((time / 200e-12) % 1.0 < 0.5, VDD, 0.0)
    assert divider_ratio.runts(square, VDD) == 0
    low_bump = np.exp(-(((time - 5e-10) / 20e-12) ** 2)) * 0.5 * VDD
    assert divider_ratio.runts(low_bump, VDD) == 1
    assert divider_ratio.runts(VDD - low_bump, VDD) == 1
    assert divider_ratio.runts(np.full(time.size, VDD / 2), VDD) == 0


def test_highest_visited_takes_first_range_past_the_edge():
    assert divider_ratio.highest_visited({0: 4.6e9, 1: 5.3e9}) == 5.3e9
    assert divider_ratio.highest_visited({0: 5.1e9, 1: 6.0e9}) == 5.1e9
    assert divider_ratio.highest_visited({1: 6.0e9, 0: 5.1e9}) == 5.1e9
    assert divider_ratio.highest_visited({0: 4.0e9, 1: 4.5e9, 2: 4.9e9, 3: 4.7e9}) == 4.9e9
    with pytest.raises(divider_ratio.BenchError):
        divider_ratio.highest_visited({})


def test_schedule_and_sources():
    f_in = 6.3e9
    phases = [k / 9 for k in range(9)]
    segments = divider_ratio.schedule(f_in, phases)
    assert [ratio for ratio, _, _ in segments] == list(range(8, 17))
    period = 1 / f_in
    for (ratio, release, end), (_, next_release, _) in zip(segments, segments[1:]):
        assert end == pytest.approx(release + (ratio + divider_ratio.AFTER) * period)
        assert next_release - end > divider_ratio.HOLD * period * 0.99
    for (_, release, _), phase in zip(segments, phases):
        assert release / period % 1.0 == pytest.approx(phase, abs=1e-6)
    text = divider_ratio.sources(segments, f_in)
    assert text.count("PWL(") == 6 and "INVx2_ASAP7_75t_R" in text
    with pytest.raises(ValueError):
        divider_ratio.schedule(f_in, phases[:4])
    fast = divider_ratio.schedule(8e9, [0.1] * 5, divider_ratio.FAST_RATIOS)
    assert [ratio for ratio, _, _ in fast] == [8, 9, 11, 15, 16]
    assert "PWL(0.000000e+00 0 " in divider_ratio.sources(fast, 8e9)
