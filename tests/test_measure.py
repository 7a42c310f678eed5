"""Known-answer tests of the loop measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 0.7
F_REF = 300e6
T_REF = 1 / F_REF
N = 16


def square(transitions, stop, ramp=10e-12, step=1e-12):
    """Sampled waveform starting low, with a linear ramp centred on each transition."""
    corners_t, corners_v = [0.0], [0.0]
    level = 0.0
    for time in transitions:
        corners_t += [time - ramp / 2, time + ramp / 2]
        corners_v += [level, VDD - level]
        level = VDD - level
    corners_t.append(stop)
    corners_v.append(level)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t, corners_v)


def pulses(rises, width):
    return [time for rise in rises for time in (rise, rise + width)]


def reference_rises(cycles=30):
    return 2e-9 + T_REF * np.arange(cycles)


def oscillator_rises(ratio=N, cycles=30, offset=37e-12):
    return 2e-9 + offset + T_REF / ratio * np.arange(cycles * ratio)


# crossings

def test_crossings_rise_and_fall_are_distinct():
    rises = np.array([100e-12, 700e-12, 1300e-12])
    t, v = square(pulses(rises, 300e-12), 2e-9)
    assert np.allclose(measure.crossings(t, v, VDD / 2, "rise"), rises, atol=1e-16)
    assert np.allclose(measure.crossings(t, v, VDD / 2, "fall"), rises + 300e-12, atol=1e-16)


def test_crossings_interpolates_on_an_uneven_grid():
    t = np.array([0.0, 1e-12, 5e-12, 6e-12, 20e-12])
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.35, "rise"), [3e-12], atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.35, "fall"), [13e-12], atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.175, "rise"), [2e-12], atol=1e-18)


@pytest.mark.parametrize("cubic", [False, True])
@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0], [0], "rise"),
])
def test_crossings_rejects_bad_input(t, v, edge, cubic):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge, cubic)


def lopsided(t, frequency):
    """A wave that crosses zero rising at every whole cycle and falling at every half, with curvature there."""
    phase = 2 * np.pi * frequency * t
    return np.sin(phase) * (1 + 0.6 * np.sin(phase))


def test_cubic_crossings_known_answer_on_a_coarse_grid():
    t = 1.1e-12 + np.arange(0, 2e-9, 5.3e-12)
    v = lopsided(t, 5e9)
    for edge, expected in (("rise", np.arange(1, 10) * 200e-12), ("fall", np.arange(10) * 200e-12 + 100e-12)):
        cubic = measure.crossings(t, v, 0.0, edge, cubic=True)
        linear = measure.crossings(t, v, 0.0, edge)
        assert np.abs(cubic - expected).max() < 5e-15
        assert np.abs(linear - expected).max() > 50e-15


def test_cubic_crossings_on_an_uneven_grid():
    random = np.random.default_rng(5)
    t = np.cumsum(random.uniform(1e-12, 6e-12, 400))
    found = measure.crossings(t, lopsided(t, 5e9), 0.0, "fall", cubic=True)
    expected = (np.arange(found.size) + 0.5) * 200e-12
    expected = expected[expected > t[0]][:found.size]
    assert np.abs(found - expected).max() < 10e-15


def test_cubic_crossing_at_either_end_is_linear():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(t, np.array([-1.0, 1.0, 2.5, 2.0]), 0.0, "rise", cubic=True) == pytest.approx([0.5])
    assert measure.crossings(t, np.array([2.0, 2.5, 1.0, -1.0]), 0.0, "fall", cubic=True) == pytest.approx([2.5])


# lock error

def lock_case(shifts, cycles=30):
    """Reference and feedback with the feedback shifted (s) on the given reference cycles."""
    rises = reference_rises(cycles)
    late = rises.copy()
    for index, shift in shifts.items():
        late[index] += shift
    stop = rises[-1] + 0.7 * T_REF
    t, ref = square(pulses(rises, T_REF / 2), stop)
    _, feedback = square(pulses(late, 1e-9), stop)
    return t, ref, feedback


@pytest.mark.parametrize("late, early", [(12, 25), (25, 12)])
def test_lock_error_takes_the_larger_of_late_and_early(late, early):
    t, ref, feedback = lock_case({late: 3e-12, early: -7e-12})
    worst, offsets = measure.lock_error_ps(t, ref, feedback, VDD)
    assert worst == pytest.approx(7.0, abs=1e-3)
    assert offsets.size == 21
    assert offsets[late - 9] == pytest.approx(3.0, abs=1e-3)
    assert offsets[early - 9] == pytest.approx(-7.0, abs=1e-3)
    assert np.count_nonzero(np.abs(offsets) > 1e-3) == 2


def test_lock_error_sign_follows_which_is_late():
    t, ref, feedback = lock_case({20: 5e-12})
    _, offsets = measure.lock_error_ps(t, feedback, ref, VDD)
    assert offsets[11] == pytest.approx(-5.0, abs=1e-3)


def test_lock_error_uses_only_the_final_cycles():
    t, ref, feedback = lock_case({8: 50e-12, 9: 4e-12})
    worst, _ = measure.lock_error_ps(t, ref, feedback, VDD)
    assert worst == pytest.approx(4.0, abs=1e-3)
    worst, _ = measure.lock_error_ps(t, ref, feedback, VDD, cycles=21)
    assert worst == pytest.approx(50.0, abs=1e-3)


def test_lock_error_ignores_an_edge_at_the_end_of_the_record():
    # The record ends 20 ps after the last reference edge, ahead of its feedback edge.
    rises = reference_rises(31)
    stop = rises[-1] + 20e-12
    t, ref = square(pulses(rises, T_REF / 2), stop)
    _, feedback = square(pulses(rises[:-1], 1e-9), stop)
    worst, offsets = measure.lock_error_ps(t, ref, feedback, VDD)
    assert worst == pytest.approx(0.0, abs=1e-3)
    assert offsets.size == 21


def test_lock_error_needs_21_reference_edges():
    t, ref, feedback = lock_case({}, cycles=21)
    assert measure.lock_error_ps(t, ref, feedback, VDD)[1].size == 21
    t, ref, feedback = lock_case({}, cycles=20)
    with pytest.raises(ValueError):
        measure.lock_error_ps(t, ref, feedback, VDD)


def test_lock_error_needs_a_feedback_edge():
    t, ref, _ = lock_case({})
    with pytest.raises(ValueError):
        measure.lock_error_ps(t, ref, np.zeros_like(t), VDD)


# cycle count

def count_case(ratio=N, extra=(), missing=()):
    rises = reference_rises()
    stop = rises[-1] + 0.7 * T_REF
    ticks = oscillator_rises(ratio)
    width = T_REF / ratio / 2
    transitions = []
    for index, rise in enumerate(ticks):
        if index in missing:
            continue
        transitions += [rise, rise + width]
        if index in extra:
            transitions += [rise + 1.3 * width, rise + 1.6 * width]
    t, ref = square(pulses(rises, T_REF / 2), stop)
    _, oscillator = square(transitions, stop)
    return t, ref, oscillator


def test_count_error_is_zero_in_lock():
    t, ref, oscillator = count_case()
    assert measure.count_error(t, ref, oscillator, VDD, N) == 0


@pytest.mark.parametrize("extra, missing", [((200,), ()), ((), (300,))])
def test_count_error_sees_one_edge_more_or_less(extra, missing):
    t, ref, oscillator = count_case(extra=extra, missing=missing)
    assert measure.count_error(t, ref, oscillator, VDD, N) == 1


def test_count_error_ignores_an_edge_before_the_window():
    t, ref, oscillator = count_case(extra=(100,))
    assert measure.count_error(t, ref, oscillator, VDD, N) == 0


def test_count_error_at_the_wrong_ratio():
    t, ref, oscillator = count_case(ratio=8)
    assert measure.count_error(t, ref, oscillator, VDD, N) == 160


@pytest.mark.parametrize("ratio", [0, 15.5])
def test_count_error_rejects_a_bad_ratio(ratio):
    t, ref, oscillator = count_case()
    with pytest.raises(ValueError):
        measure.count_error(t, ref, oscillator, VDD, ratio)


def test_count_error_needs_21_reference_edges():
    t, ref, oscillator = count_case()
    early = t < 20 * T_REF
    with pytest.raises(ValueError):
        measure.count_error(t[early], ref[early], oscillator[early], VDD, N)


# reference spur

def modulated(peak, frequency=F_REF, cycles=24, settling=0.0):
    """Oscillator at N f_ref, phase modulated by peak (rad), plus settling before the last 20 cycles."""
    period = T_REF / N
    ideal = 0.5e-9 + period * np.arange(cycles * N)
    peak = np.where(np.arange(ideal.size) < (cycles - 20) * N, peak + settling, peak)
    rises = ideal - peak * period / (2 * math.pi) * np.sin(2 * math.pi * frequency * ideal + 0.7)
    return square(pulses(rises, period / 2), ideal[-1] + period, step=2e-12)


def test_spur_of_one_milliradian():
    t, oscillator = modulated(1e-3)
    spur, peak = measure.spur_dbc(t, oscillator, VDD, F_REF)
    assert spur == pytest.approx(-66.02, abs=0.2)
    assert peak == pytest.approx(1e-3, rel=0.02)


def test_spur_moves_6_db_with_twice_the_phase():
    small, _ = measure.spur_dbc(*modulated(1e-3), VDD, F_REF)
    large, _ = measure.spur_dbc(*modulated(2e-3), VDD, F_REF)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_uses_only_the_final_cycles():
    spur, _ = measure.spur_dbc(*modulated(1e-3, settling=20e-3), VDD, F_REF)
    assert spur == pytest.approx(-66.02, abs=0.2)


def test_spur_ignores_modulation_at_twice_f_ref():
    spur, _ = measure.spur_dbc(*modulated(1e-3, frequency=2 * F_REF), VDD, F_REF)
    assert spur < -100


def test_spur_needs_enough_oscillator_edges():
    t, oscillator = modulated(1e-3, cycles=10)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, oscillator, VDD, F_REF)


def test_spur_rejects_a_slow_oscillator():
    rises = reference_rises(30)
    t, oscillator = square(pulses(rises, T_REF / 2), rises[-1] + T_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, oscillator, VDD, F_REF)


def test_spur_from_phase_ticks_matches_the_waveform():
    peak = 1e-3
    period = T_REF / N
    ideal = 0.5e-9 + period * np.arange(24 * N)
    phase = 2 * math.pi * F_REF * ideal + 0.7
    ticks = ideal - peak * period / (2 * math.pi) * np.sin(phase)
    spur, found = measure.spur_from_ticks(ticks, F_REF)
    assert spur == pytest.approx(-66.02, abs=0.2)
    assert found == pytest.approx(peak, rel=0.02)


@pytest.mark.parametrize("ticks", [[1e-9, 2e-9, 3e-9], [1e-9, 3e-9, 2e-9, 4e-9, 5e-9], [0, np.nan, 2, 3, 4]])
def test_spur_from_ticks_rejects_bad_edges(ticks):
    with pytest.raises(ValueError):
        measure.spur_from_ticks(ticks, F_REF)


# oscillator phase

def test_phase_ticks_of_a_steady_oscillator():
    frequency = 4.8e9
    t = np.linspace(0, 2e-9, 2001)
    ticks = measure.phase_ticks(t, 0.3 + frequency * t)
    assert np.allclose(ticks, (np.arange(1, ticks.size + 1) - 0.3) / frequency, atol=1e-16)
    assert ticks.size == 9


def test_phase_ticks_follow_a_frequency_step():
    t = np.linspace(0, 2e-9, 4001)
    phase = np.where(t < 1e-9, 4e9 * t, 4 + 5e9 * (t - 1e-9))
    ticks = measure.phase_ticks(t, phase)
    assert np.allclose(np.diff(ticks)[:3], 0.25e-9, atol=1e-15)
    assert np.allclose(np.diff(ticks)[-3:], 0.2e-9, atol=1e-15)


@pytest.mark.parametrize("phase", [[0, 1, 0.5, 2], [0, 0.2, 0.4, 0.6]])
def test_phase_ticks_reject_a_falling_or_short_phase(phase):
    with pytest.raises(ValueError):
        measure.phase_ticks([0, 1, 2, 3], phase)


# counts between reference edges

def test_count_between_sees_one_edge_more_or_less():
    ticks = np.arange(0, 100) * 1e-10
    assert measure.count_between(ticks, 1e-9, 5e-9 - 1e-12, 40) == 0
    assert measure.count_between(ticks, 1e-9, 5e-9 + 1e-12, 40) == 1
    assert measure.count_between(ticks, 1e-9 + 1e-12, 5e-9 - 1e-12, 40) == 1


def test_count_between_needs_edges_over_the_window():
    ticks = np.arange(0, 100) * 1e-10
    with pytest.raises(ValueError):
        measure.count_between(ticks, 1e-9, 20e-9, 40)
    with pytest.raises(ValueError):
        measure.count_between(ticks, 5e-9, 1e-9, 40)


# phase error per reference cycle

def test_phase_errors_are_positive_when_the_feedback_is_late():
    references = reference_rises(5)
    feedbacks = references + np.array([3e-12, -2e-12, 0.0, 7e-12, -40e-12])
    assert np.allclose(measure.phase_errors(references, feedbacks), [3e-12, -2e-12, 0.0, 7e-12, -40e-12],
                       atol=1e-18)


def test_phase_errors_reject_a_missing_feedback_edge():
    references = reference_rises(5)
    with pytest.raises(ValueError):
        measure.phase_errors(references, np.delete(references, 2) + 1e-12)
    with pytest.raises(ValueError):
        measure.phase_errors(references, [])


# signs and excursions

def test_sign_changes_count_each_turn():
    assert measure.sign_changes([1, 1, 0, 0, 1]) == 2
    assert measure.sign_changes([0, 0, 0]) == 0
    with pytest.raises(ValueError):
        measure.sign_changes([1])


@pytest.mark.parametrize("low, high", [(-0.03, 0.02), (-0.02, 0.03)])
def test_excursion_takes_the_larger_side(low, high):
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 4e-9, low, high)
    v[t < 1e-9] = 0.5
    assert measure.excursion(t, v, 1e-9, 10e-9) == pytest.approx(max(-low, high))
    with pytest.raises(ValueError):
        measure.excursion(t, v, 20e-9, 30e-9)


# phase step recovery

def test_step_recovery_of_a_late_and_an_early_step():
    assert measure.step_recovery([0, -30e-12, -20e-12, -5e-12], 1) == pytest.approx(25 / 30)
    assert measure.step_recovery([2e-12, 32e-12, 20e-12, 12e-12], 1) == pytest.approx(20 / 30)


def test_step_recovery_is_negative_the_wrong_way():
    assert measure.step_recovery([0, -30e-12, -40e-12], 1) == pytest.approx(-1 / 3)


@pytest.mark.parametrize("errors, step", [([0, 0, 1e-12], 1), ([0, -30e-12], 1), ([0, -30e-12, 0], 0)])
def test_step_recovery_rejects_no_step_or_no_cycles(errors, step):
    with pytest.raises(ValueError):
        measure.step_recovery(errors, step)


# supply power

def test_power_of_a_constant_current():
    t = np.linspace(0, 100e-9, 101)
    assert measure.power_mw(t, np.full_like(t, -10e-3), VDD, 10e-9, 90e-9) == pytest.approx(7.0, rel=1e-9)


def test_power_weights_samples_by_time():
    # Dense samples at 10 mA, sparse ones at 20 mA, so a plain sample mean would be wrong.
    t = np.concatenate((np.linspace(0, 50e-9, 501), np.linspace(51e-9, 100e-9, 50)))
    current = np.where(t <= 50e-9, -10e-3, -20e-3)
    power = measure.power_mw(t, current, VDD, 0, 100e-9)
    assert power == pytest.approx(0.7 * (10 * 50.5 + 20 * 49.5) / 100, rel=1e-9)


@pytest.mark.parametrize("current, start, stop", [
    (10e-3, 10e-9, 90e-9),
    (-10e-3, 90e-9, 10e-9),
    (-10e-3, 10e-9, 200e-9),
])
def test_power_rejects_a_bad_sign_or_window(current, start, stop):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.power_mw(t, np.full_like(t, current), VDD, start, stop)


# wrdata files

GOOD = """ time            v(ref)          v(fb)           i(vdd)          
 0.00000000e+00  0.00000000e+00  7.00000000e-01 -1.00000000e-02 
 1.00000000e-12  3.50000000e-01  6.00000000e-01 -1.10000000e-02 
 2.00000000e-12  7.00000000e-01  5.00000000e-01 -1.20000000e-02 
"""


def test_read_wrdata_returns_the_named_columns_in_order(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(GOOD)
    t, current, feedback = measure.read_wrdata(path, ["i(VDD)", "v(fb)"])
    assert np.allclose(t, [0, 1e-12, 2e-12])
    assert np.allclose(current, [-10e-3, -11e-3, -12e-3])
    assert np.allclose(feedback, [0.7, 0.6, 0.5])


def garble(text, line, old, new):
    lines = text.splitlines()
    lines[line] = lines[line].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text", [
    "",
    "\n".join(GOOD.splitlines()[:2]) + "\n",
    "\n".join(GOOD.splitlines()[1:]) + "\n",
    garble(GOOD, 2, "3.50000000e-01", "abc"),
    garble(GOOD, 2, "3.50000000e-01", "nan"),
    garble(GOOD, 3, " -1.20000000e-02", ""),
    garble(GOOD, 3, "2.00000000e-12", "0.50000000e-12"),
    garble(GOOD, 0, "v(fb)   ", "time    "),
])
def test_read_wrdata_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(ref)", "i(vdd)"])


def test_read_wrdata_drops_a_row_that_repeats_its_time(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(garble(GOOD, 3, "2.00000000e-12", "1.00000000e-12"))
    t, ref = measure.read_wrdata(path, ["v(ref)"])
    assert np.allclose(t, [0, 1e-12])
    assert np.allclose(ref, [0, 0.35])


def test_read_wrdata_rejects_a_missing_column(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(GOOD)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(ref)", "v(out)"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(ref)"])


RAW = """Title: probe
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.000000e-01
\t-2.000000e-03
 1\t1.000000e-12
\t6.100000e-01
\t-3.000000e-03
"""


def test_raw_file_known_answer_and_failures(tmp_path):
    path = tmp_path / "probe.raw"
    path.write_text(RAW)
    variables, values = measure.read_raw(path)
    assert variables == [("time", "time"), ("v(outp)", "voltage"), ("i(vdd)", "current")]
    assert values.shape == (2, 3)
    assert values[1].tolist() == pytest.approx([1e-12, 0.61, -3e-3])
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError, match="not a whole"):
        measure.read_raw(path)
    path.write_text(RAW.replace("6.100000e-01", "six"))
    with pytest.raises(ValueError):
        measure.read_raw(path)
    with pytest.raises(ValueError, match="no such file"):
        measure.read_raw(tmp_path / "missing.raw")


# frequency drift

def chirp_edges(f0, rate_ppm_per_ns, stop, phase=0.0):
    """Rising edges of a signal whose frequency moves linearly from f0 at rate ppm a ns."""
    a = f0 * rate_ppm_per_ns * 1e3
    cycles = np.arange(phase, f0 * stop * 1.2)
    times = (-f0 + np.sqrt(f0 ** 2 + 2 * a * cycles)) / a if a else cycles / f0
    return times[times <= stop]


@pytest.mark.parametrize("rate", [40.0, -40.0, 400.0])
def test_drift_of_a_linear_chirp(rate):
    kinds = [chirp_edges(4.8e9, rate, 3e-9, phase) for phase in (0.0, 0.1, 0.35, 0.6)]
    drift, error = measure.frequency_drift(kinds, 0.5e-9, 2.5e-9)
    assert drift == pytest.approx(rate, rel=0.02) and error < 0.01 * abs(rate)


@pytest.mark.parametrize("rate", [30.0, -30.0])
def test_drift_of_a_coarsely_sampled_ring_needs_cubic_crossings(rate):
    t = 0.7e-12 + np.arange(0, 2.6e-9, 5.3e-12)
    shifts = np.arange(10) / 20
    phase = 5e9 * (t + 0.5 * rate * 1e3 * t ** 2)
    waves = [lopsided(phase / 5e9 - shift / 5e9, 5e9) for shift in shifts]
    cubic = [measure.crossings(t, wave, 0.0, "rise", cubic=True) for wave in waves]
    linear = [measure.crossings(t, wave, 0.0, "rise") for wave in waves]
    drift, error = measure.frequency_drift(cubic, 0.3e-9, 2.5e-9)
    assert drift == pytest.approx(rate, abs=3.0) and error < 3.0
    assert measure.frequency_drift(linear, 0.3e-9, 2.5e-9)[1] > 10.0


def test_steady_ring_has_no_drift():
    kinds = [np.arange(20) / 5e9 + shift for shift in (0.0, 13e-12, 77e-12)]
    assert abs(measure.frequency_drift(kinds, 0.1e-9, 3e-9)[0]) < 1e-6


def test_half_period_spacing_reads_the_same_drift():
    edges = chirp_edges(4.8e9, 100.0, 3e-9)
    rising, falling = edges, chirp_edges(4.8e9, 100.0, 3e-9, 0.5)
    merged = [np.sort(np.concatenate((rising, falling)))]
    assert measure.frequency_drift(merged, 0.2e-9, 2.8e-9, spacing=0.5)[0] == pytest.approx(100.0, rel=0.03)


def test_drift_error_follows_the_scatter():
    random = np.random.default_rng(3)
    kinds = [np.arange(40) / 5e9 + shift + random.normal(0, 0.05e-12, 40) for shift in (0.0, 40e-12)]
    drift, error = measure.frequency_drift(kinds, 0.0, 8e-9)
    assert 8 < error < 40 and abs(drift) < 4 * error
    two = [np.array([0.0, 200e-12]), np.array([20e-12, 220.1e-12])]
    assert measure.frequency_drift(two, 0.0, 1e-9)[1] == math.inf


@pytest.mark.parametrize("kinds, start, stop", [
    ([np.array([1e-10, 3e-10])], 0.0, 1e-9),
    ([np.array([1e-10, 3e-10]), np.array([1.1e-10, 3.1e-10])], 0.0, 2e-10),
    ([np.array([1e-10, np.nan, 3e-10])], 0.0, 1e-9),
    ([np.array([3e-10, 1e-10, 5e-10])], 0.0, 1e-9),
    ([], 0.0, 1e-9),
    ([np.arange(10) * 1e-10], 5e-10, 5e-10),
])
def test_drift_of_too_few_or_garbled_edges_fails(kinds, start, stop):
    with pytest.raises(ValueError):
        measure.frequency_drift(kinds, start, stop)


def test_phase_ticks_drop_a_repeated_phase():
    t = [0.0, 1.0, 1.001, 2.0, 3.0]
    ticks = measure.phase_ticks(t, [0.0, 1.0, 1.0, 2.0, 3.0])
    assert np.allclose(ticks, [0.0, 1.0, 2.0, 3.0])
