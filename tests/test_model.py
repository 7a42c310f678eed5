"""Loop model against hand-computed cases."""
import copy
import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import loop_model as lm  # noqa: E402

F_REF = 300e6


def synthetic_table():
    """Four ranges of bands with the period linear in coarse and fine, about like the DCO at tt."""
    bands = []
    for range_code in range(4):
        base = 250e-12 / 1.33 ** range_code
        rows = []
        for coarse in range(32):
            low = base * (2.0 - 0.03 * coarse)
            high = low - 2.5 * 0.03 * base
            rows.append([1 / low, 1 / high])
        bands.append(rows)
    table = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "f_ref_hz": F_REF, "bands": bands,
             "fine_step_hz": 4.0e6, "dither_step_hz": 4.2e6, "kvp_hz_per_v": 0.76e9,
             "kvp_points": [[4.8e9, 0.76e9]], "icp_a": [20e-6 * code for code in range(32)],
             "probe_up_a": 10e-6, "probe_dn_a": 10e-6,
             "vctrl_curves": [{"code": [r, 31, 64], "offsets_v": [-0.28, -0.02, 0.0, 0.02, 0.16],
                               "f_hz": [5e9 + 0.76e9 * x for x in (-0.28, -0.02, 0.0, 0.02, 0.16)]}
                              for r in range(4)],
             "r_ohm": 10e3, "cr_f": 80e-15, "c_vctrl_f": 120e-15, "vrest_v": 0.376, "vctrl_low_v": 0.22,
             "vctrl_high_v": 0.45, "pfd_offset_s": 0.0, "flop_offset_s": 0.0, "divider_delay_s": 40e-12,
             "codes_4g8": {"range": 2, "coarse": 10, "fine": 64, "frac": 0.0}, "f_4g8_hz": 16 * F_REF,
             "generator": "test", "pump_charge_ratio": 0.75, "drift_ppm_per_ns": {"bands": 0.0}}
    table["icp_charge_a"] = [0.75 * value for value in table["icp_a"]]
    table["code_runs"] = {"16": {"ratio": 16, "range": 2, "coarse": 10, "fine": 64, "frac": 0.0, "f_hz": 16 * F_REF,
                                 "fine_step_hz": 4.0e6, "dither_step_hz": 4.2e6, "kvp_hz_per_v": 0.76e9,
                                 "c_varactor_f": 30e-15, "divider_delay_s": 40e-12,
                                 "kvp_code": [2, 10, 64], "probe_levels_v": [-0.1, 0.1], "probe_step_hz": 76e6,
                                 "probe_gain_ratio": 0.5}}
    return characterise.check(table)


def codes(**changes):
    found = {"range": 2, "coarse": 10, "fine": 64, "dither": 0, "icp": 8, "pump_en": 0, "div_rst": 0,
             "pfd_rst": 0}
    found.update(changes)
    return found


def locked_plant(table, n=16, error=0.0):
    """A plant whose DCO runs at exactly N times the reference, first feedback edge error after edge 0."""
    plant = lm.Plant(table, n)
    plant.offset_hz = n * F_REF - plant.dco.frequency(2, 10, 64)
    period = 1 / F_REF
    plant.time, plant.target = -period, n
    plant.phase = n - n * F_REF * (error - table["divider_delay_s"] + period)
    return plant


# DCO and filter

def test_dco_ends_of_the_band_and_dither():
    table = synthetic_table()
    dco = lm.Dco(table)
    low, high = table["bands"][1][7]
    assert dco.frequency(1, 7, 0) == pytest.approx(low)
    assert dco.frequency(1, 7, 127) == pytest.approx(high)
    step = dco.period(1, 7, 40) - dco.period(1, 7, 41)
    assert dco.period(1, 7, 40) - dco.period(1, 7, 40, 1) == pytest.approx(1.05 * step)


def test_mean_frequency_takes_the_fraction_as_dither_density():
    table = synthetic_table()
    dco = lm.Dco(table)
    step = dco.period(1, 7, 40) - dco.period(1, 7, 41)
    assert 1 / dco.mean_frequency(1, 7, 40.25) == pytest.approx(dco.period(1, 7, 40) - 0.25 * 1.05 * step)
    assert dco.mean_frequency(1, 7, 127.0) == pytest.approx(dco.frequency(1, 7, 127))


def test_filter_exponential_and_area():
    wire = lm.Filter(10e3, 100e-15, -1.0, 1.0)
    x, area = wire.settle(0.0, 20e-6, 1e-9)
    assert x == pytest.approx(0.2 * (1 - math.exp(-1)))
    assert area == pytest.approx(0.2 * 1e-9 - 0.2 * 1e-9 * (1 - math.exp(-1)))


def test_filter_clips_and_holds():
    wire = lm.Filter(10e3, 100e-15, -0.1, 0.05)
    when = wire.clip_time(0.0, 20e-6)
    assert when == pytest.approx(1e-9 * math.log(0.2 / 0.15))
    assert wire.settle(0.05, 20e-6, 1e-9) == (0.05, pytest.approx(0.05e-9))
    assert wire.clip_time(0.0, -20e-6) == pytest.approx(1e-9 * math.log(0.2 / 0.1))


# Plant

def test_counts_follow_the_frequency():
    table = synthetic_table()
    plant = lm.Plant(table, 10)
    plant.held_hz = 2 * 10 * F_REF
    counts = [plant.cycle(codes())[0] for _ in range(6)]
    assert counts[1:] == [2] * 5


def test_sign_of_a_slow_and_a_fast_dco():
    table = synthetic_table()
    for offset, early in ((-30e6, 1), (30e6, 0)):
        plant = locked_plant(table)
        plant.offset_hz += offset
        signs = [plant.cycle(codes())[1] for _ in range(8)]
        assert signs[-1] == early


def test_proportional_step_known_answer():
    # With a short time constant every comparison's charge moves the next feedback edge by Kvp R Q / f.
    table = synthetic_table()
    table["c_vctrl_f"] = 2e-15
    table["vctrl_low_v"], table["vctrl_high_v"] = -5.0, 5.0
    plant = locked_plant(table)
    kvp = plant.dco.kvp(2, 10, 64)
    # the pump's charge per second of error, not its DC current
    gain = kvp * table["r_ohm"] * 0.75 * table["icp_a"][8] / (16 * F_REF)
    step = 20e-12
    errors = []
    for edge in range(8):
        reference = plant.time
        plant.cycle(codes(pump_en=1), 1 / F_REF + (step if edge == 2 else 0.0))
        errors.append([c.error for c in plant.comparisons if abs(c.reference - reference) < 1e-15])
    first, second = errors[3][0], errors[4][0]
    assert first == pytest.approx(-step, abs=0.05e-12)
    assert second / first == pytest.approx(1 - gain, rel=0.02)


def test_detector_released_on_the_falling_edge():
    # A feedback edge a quarter period after the release edge comes before the falling edge, so it is not
    # compared, and the first comparison is the next reference edge against the next feedback edge.
    table = synthetic_table()
    period = 1 / F_REF
    plant = locked_plant(table, error=period / 4)
    plant.held_hz = 16 * F_REF
    plant.cycle(codes(pfd_rst=1))
    plant.cycle(codes(pfd_rst=1, pump_on=1, pfd_hold=0))
    assert not plant.comparisons and plant.x == 0.0
    plant.cycle(codes(pump_en=1))
    first = plant.comparisons[0]
    assert first.reference == pytest.approx(period, abs=1e-15)
    assert first.error == pytest.approx(period / 4, abs=0.5e-12)


def test_pump_current_clips_vctrl():
    table = synthetic_table()
    plant = locked_plant(table, error=1e-9)
    plant.cycle(codes(pump_en=1, icp=31))
    plant.cycle(codes(pump_en=1, icp=31))
    assert plant.x <= table["vctrl_high_v"] - table["vrest_v"] + 1e-9


# Logic

def test_integral_steps_clamps_and_dithers():
    integral = lm.Integral(126 << lm.FRAC)
    for _ in range(20):
        integral.clock(1, True, False, acq_shift=2)
    assert integral.value == 127 << lm.FRAC and integral.dither == 0
    integral = lm.Integral((40 << lm.FRAC) + (1 << (lm.FRAC - 2)))
    dithers = []
    for _ in range(8):
        integral.clock(0, False, True)
        dithers.append(integral.dither)
    assert sum(dithers) == 2 and integral.fine == 40
    integral.clock(0, True, True, track_shift=8)
    assert integral.value == (40 << lm.FRAC) + (1 << (lm.FRAC - 2)) - (1 << (lm.FRAC - 8))


def test_lock_detect_locks_and_loses():
    detect = lm.LockDetect(shift=3)
    for number in range(16):
        detect.clock(True, number % 2, 64)
    assert detect.lock
    for _ in range(16):
        detect.clock(True, 1, 64)
    assert not detect.lock


def test_search_picks_a_bracketing_band_and_fails_outside():
    table = synthetic_table()
    dco = lm.Dco(table)
    for n in (8, 12, 16):
        found = lm.search(dco, n, F_REF, probe=lm.probe_levels(table))
        low = dco.frequency(found["range"], found["coarse"], 0)
        high = dco.frequency(found["range"], found["coarse"], 127)
        assert low < n * F_REF < high
        assert found["fine_start"] == pytest.approx(127 * (n * F_REF - low) / (high - low), abs=1.5)
    assert lm.search(dco, 31, F_REF, probe=lm.probe_levels(table)) is None
    with pytest.raises(lm.ModelError):
        lm.search(dco, 16, F_REF)


def test_search_pump_code_from_the_probe_count():
    # The probe's levels 0.2 V apart move the DCO by Kvp * 0.2 V, counted over 8192 cycles at the feedback.
    table = synthetic_table()
    dco = lm.Dco(table)
    for n in (8, 16):
        found = lm.search(dco, n, F_REF, pump_constant=1000, probe=(-0.1, 0.1))
        kvp = dco.kvp(found["range"], found["coarse"], found["fine_start"])
        assert abs(found["probe_count"] - kvp * 0.2 * 8192 / (n * F_REF)) <= 1
        assert found["icp"] == min((1000 + found["probe_count"] // 2) // found["probe_count"], 31)
        twice = lm.search(dco, n, F_REF, pump_constant=1000, probe=(-0.2, 0.2))
        assert twice["icp"] == pytest.approx(found["icp"] / 2, abs=1)
        # levels given the wrong way round count no gain, and the code saturates
        assert lm.search(dco, n, F_REF, pump_constant=1000, probe=(0.1, -0.1))["icp"] == 31


def test_search_probe_reads_the_varactor_curve():
    # A curve that is flat above vrest + 50 mV: the UP level at +0.1 V counts only as +0.05 V.
    table = dict(synthetic_table(), vctrl_curves=[curve(range_code, 0.76e9) for range_code in range(4)])
    dco = lm.Dco(table)
    found = lm.search(dco, 16, F_REF, pump_constant=1000, probe=(-0.1, 0.1))
    kvp = dco.kvp(found["range"], found["coarse"], found["fine_start"])
    assert abs(found["probe_count"] - kvp * 0.15 * 8192 / (16 * F_REF)) <= 1
    assert lm.probe_levels(synthetic_table()) == pytest.approx((-10e-6 * 10e3, 10e-6 * 10e3))


def curve(range_code, kvp):
    """A varactor curve of slope kvp up to vrest + 50 mV and flat above it, measured at coarse 31."""
    offsets = [-0.28, -0.16, -0.08, -0.02, 0.0, 0.02, 0.08, 0.16]
    return {"code": [range_code, 31, 64], "offsets_v": offsets,
            "f_hz": [5e9 + kvp * min(x, 0.05) for x in offsets]}


def test_varactor_curve_known_values_and_failures():
    varactor = lm.Varactor.measured(curve(2, 1e9))
    assert varactor.value(0.01) == pytest.approx(0.01) and varactor.value(-0.2) == pytest.approx(-0.2)
    assert varactor.value(0.16) == pytest.approx(0.05, abs=1e-12)
    # the end segments continue: flat above, slope 1 below
    assert varactor.value(0.3) == pytest.approx(0.05) and varactor.value(-0.4) == pytest.approx(-0.4)
    # straight line without a measured curve
    assert lm.Varactor().value(0.37) == pytest.approx(0.37)
    with pytest.raises(lm.ModelError):
        lm.Varactor.measured({"code": [0, 31, 64], "offsets_v": [-0.1, 0.0, 0.1], "f_hz": [1e9, 1.1e9, 1.2e9]})
    with pytest.raises(lm.ModelError):
        lm.Varactor([0.1, 0.0], [0.0, 1.0])
    with pytest.raises(lm.ModelError):
        lm.Varactor.measured(dict(curve(1, 1e9), f_hz=[5e9] * 8))


@pytest.mark.parametrize("start, target", [(0.0, 0.15), (0.15, -0.1), (-0.25, 0.3), (0.02, 0.01), (0.1, 0.1)])
def test_varactor_integral_over_an_exponential_is_exact(start, target):
    varactor = lm.Varactor.measured(curve(0, 1e9))
    tau, span = 1e-9, 2.5e-9
    times = np.linspace(0, span, 200001)
    path = target + (start - target) * np.exp(-times / tau)
    values = np.array([varactor.value(x) for x in path])
    numeric = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    end, area = varactor.integral(start, target, tau, span)
    assert end == pytest.approx(path[-1])
    assert area == pytest.approx(numeric, rel=1e-6, abs=1e-18)
    assert varactor.integral(start, target, tau, 0.0) == (start, 0.0)


def test_probe_moves_vctrl_either_way_at_the_probe_current():
    table = synthetic_table()
    plant = lm.Plant(table, 16)
    probe = dict(codes(pump_en=1, icp=0), probe_dn=1)
    for _ in range(40):
        plant.cycle(probe)
    assert plant.x == pytest.approx(-10e-6 * table["r_ohm"], rel=1e-3)
    probe = dict(codes(pump_en=1, icp=0), probe_up=1)
    for _ in range(40):
        plant.cycle(probe)
    assert plant.x == pytest.approx(10e-6 * table["r_ohm"], rel=1e-3)
    with pytest.raises(lm.ModelError):
        plant.cycle(dict(probe, probe_dn=1))


def test_logic_enables_pump_and_detector_half_a_period_after_run():
    table = synthetic_table()
    found = lm.search(lm.Dco(table), 16, F_REF, probe=lm.probe_levels(table))
    logic = lm.Logic(found)
    states = []
    for _ in range(5):
        logic.clock(0)
        found = logic.codes()
        states.append((found["div_rst"], found["pump_on"], found["pfd_hold"], found["pump_en"], found["pfd_rst"]))
    assert states == [(1, 0, 1, 0, 1), (0, 0, 1, 0, 1), (0, 1, 0, 0, 1), (0, 1, 0, 1, 0), (0, 1, 0, 1, 0)]


def test_first_comparison_after_release_is_short():
    # Held at N f_ref, every start phase puts the first compared feedback edge within half a period.
    table = synthetic_table()
    for phase in (0.0, 0.25, 0.5, 0.75):
        errors = [error for _, error, _ in itertools.islice(lm.lock_run(table, 16, phase), 8) if error is not None]
        assert abs(errors[0]) < 0.5 / F_REF


def test_lock_from_release_within_a_few_microseconds():
    table = synthetic_table()
    times = [lm.lock_time(table, 16, phase, 2000) for phase in (0.0, 0.5)]
    assert all(0 < t < 3e-6 for t in times)


def fake_run(lock_from, within_from, length=40):
    def run(table_, n, start_phase, tracking=False):
        for number in range(length):
            error = 1e-12 if number >= within_from else 50e-12
            yield number >= lock_from, error, {}
    return run


def test_lock_times_tell_settling_from_declaration(monkeypatch):
    period = 1 / 300e6
    table = {"f_ref_hz": 300e6}
    # errors settle at cycle 5, the flag comes at cycle 10
    monkeypatch.setattr(lm, "lock_run", fake_run(10, 5))
    times = lm.lock_times(table, 8, 0.0, cycles=40, hold=3)
    assert times["settle"] == pytest.approx(6 * period)
    assert times["declare"] == pytest.approx(11 * period)
    assert times["lock"] == pytest.approx(11 * period)
    # the other order: the flag at cycle 2, errors within from cycle 7
    monkeypatch.setattr(lm, "lock_run", fake_run(2, 7))
    times = lm.lock_times(table, 8, 0.0, cycles=40, hold=3)
    assert times["settle"] == pytest.approx(8 * period)
    assert times["declare"] == pytest.approx(3 * period)
    assert times["lock"] == pytest.approx(8 * period)
    assert lm.lock_time(table, 8, 0.0, cycles=40, hold=3) == pytest.approx(8 * period)


def test_lock_times_to_the_end_see_a_later_loss(monkeypatch):
    period = 1 / 300e6

    def run(table_, n, start_phase, tracking=False):
        # lock from cycle 5, lost over cycles 20 to 24, back from 25
        for number in range(40):
            yield 5 <= number < 20 or number >= 25, 1e-12, {}

    monkeypatch.setattr(lm, "lock_run", run)
    assert lm.lock_times({"f_ref_hz": 300e6}, 8, 0.0, cycles=40, hold=3)["lock"] == pytest.approx(6 * period)
    times = lm.lock_times({"f_ref_hz": 300e6}, 8, 0.0, cycles=40, hold=3, to_end=True)
    assert times["lock"] == pytest.approx(26 * period) and times["declare"] == pytest.approx(26 * period)
    assert times["settle"] == pytest.approx(period)
    # held to the end but for fewer than hold cycles: not reached
    assert math.isinf(lm.lock_times({"f_ref_hz": 300e6}, 8, 0.0, cycles=40, hold=20, to_end=True)["lock"])


def test_lock_times_never_reached_are_infinite(monkeypatch):
    monkeypatch.setattr(lm, "lock_run", fake_run(2, 1000))
    times = lm.lock_times({"f_ref_hz": 300e6}, 8, 0.0, cycles=40, hold=3)
    assert math.isinf(times["settle"]) and math.isinf(times["lock"])
    assert times["declare"] == pytest.approx(3 / 300e6)


def test_worst_either_order():
    assert lm.worst({"a": 1.0, "b": 3.0}) == (3.0, "b")
    assert lm.worst({"b": 3.0, "a": 1.0}) == (3.0, "b")
    with pytest.raises(lm.ModelError):
        lm.worst({})
    with pytest.raises(lm.ModelError):
        lm.worst({"a": float("nan")})


# Step response

def test_step_response_starts_at_its_offset_and_settles():
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "accumulator": 64.0, "pump_code": 8, "vctrl_v": table["vrest_v"],
             "offset_s": 2e-12, "ratio": 16}
    errors = lm.step_response(table, start, 30e-12, 40, 2)
    assert errors[0] == pytest.approx(2e-12, abs=0.05e-12)
    assert errors[2] == pytest.approx(2e-12 - 30e-12, abs=1e-12)
    assert abs(errors[-1]) < 5e-12


# Table

def test_table_missing_or_garbled_fails(tmp_path):
    table = synthetic_table()
    broken = copy.deepcopy(table)
    del broken["icp_a"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    for key, value in (("pump_charge_ratio", 0.0), ("pump_charge_ratio", float("nan")), ("icp_charge_a", [1e-6])):
        broken = dict(copy.deepcopy(table), **{key: value})
        with pytest.raises(characterise.CharacterisationError):
            characterise.check(broken)
    broken = copy.deepcopy(table)
    broken["code_runs"]["16"]["kvp_hz_per_v"] = -1.0
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    broken = copy.deepcopy(table)
    broken["kvp_hz_per_v"] = float("nan")
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    broken = copy.deepcopy(table)
    broken["bands"][0][3] = [5e9, 4e9]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    for runs, tau in (([{"ratio": 16, "f_before_hz": 4.8e9, "share": float("nan")}], 1.6e-6),
                      ([{"ratio": 16, "f_before_hz": 4.8e9, "share": -0.005}], 0.0),
                      ([], 1.6e-6), ([{"ratio": 16}], 1.6e-6)):
        broken = dict(copy.deepcopy(table), bias_handover=runs, bias_tau_s=tau)
        with pytest.raises(characterise.CharacterisationError):
            characterise.check(broken)
    path = tmp_path / "table.json"
    path.write_text("{not json")
    with pytest.raises(characterise.CharacterisationError):
        characterise.load(path)
    with pytest.raises(characterise.CharacterisationError):
        characterise.load(tmp_path / "none.json")
    path.write_text(json.dumps(table))
    assert characterise.load(path)["r_ohm"] == 10e3


def test_dco_smooths_the_kink_at_the_chosen_code():
    table = synthetic_table()
    curved = [[1 / (1 / frequency + 4e-15 * coarse ** 2) for frequency in pair]
              for coarse, pair in enumerate(table["bands"][2])]
    measured = {coarse: curved[coarse] for coarse in (0, 10, 31)}
    table["bands"][2] = [[characterise.period_interpolate([(c, measured[c][end]) for c in measured], coarse)
                          for end in (0, 1)] for coarse in range(32)]
    dco = lm.Dco(table)
    for coarse in (0, 9, 10, 11, 20, 31):
        assert dco.frequency(2, coarse, 0) == pytest.approx(curved[coarse][0], rel=1e-9)
        assert dco.frequency(2, coarse, 127) == pytest.approx(curved[coarse][1], rel=1e-9)

    # other ranges and a table without a chosen code are taken as they stand
    assert dco.frequency(1, 9, 0) == pytest.approx(table["bands"][1][9][0], rel=1e-12)
    del table["codes_4g8"]
    assert lm.Dco(table).frequency(2, 9, 0) == pytest.approx(table["bands"][2][9][0], rel=1e-12)

    # a chosen code outside the bands
    for chosen in ({"range": 4, "coarse": 10}, {"range": 2, "coarse": 32}, {"range": 2, "coarse": 10.5}):
        table["codes_4g8"] = chosen
        with pytest.raises(lm.ModelError):
            lm.Dco(table)


def test_kvp_follows_the_measured_points_of_each_range():
    table = synthetic_table()
    dco = lm.Dco(table)
    table["kvp_codes"] = [[0, 16, 64], [3, 16, 64], [3, 30, 64]]
    table["kvp_points"] = [[0, 0.5e9], [0, 0.7e9], [0, 0.9e9]]
    dco = lm.Dco(table)
    assert dco.kvp(0, 16, 64) == pytest.approx(0.5e9)
    assert dco.kvp(3, 30, 64) == pytest.approx(0.9e9)
    middle = 0.5 * (0.7e9 / dco.fine_slope(3, 16, 64) + 0.9e9 / dco.fine_slope(3, 30, 64))
    assert dco.kvp(3, 23, 64) == pytest.approx(middle * dco.fine_slope(3, 23, 64))


def test_logic_settings_come_from_the_rtl():
    assert lm.rtl_value("txpll_ctrl.sv", "FRAC") == lm.FRAC == 12
    with pytest.raises(lm.ModelError):
        lm.rtl_value("txpll_ctrl.sv", "NO_SUCH_PARAMETER")


def test_step_response_keeps_the_start_code_offset():
    # Locked at 64.5 but started at code 64, the DCO runs half a fine step slow and the feedback drifts late.
    # The first sign is early so that the step at edge 0 keeps fine 64 and does not drop a whole code.
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "accumulator": 64.0, "locked_accumulator": 64.5, "pump_code": 8,
             "vctrl_v": table["vrest_v"], "offset_s": 0.0, "ratio": 16, "early": 1}
    errors = lm.step_response(table, start, 30e-12, 4, 3)
    assert errors[1] > errors[0] + 0.2e-12
    start["locked_accumulator"] = 63.5
    assert lm.step_response(table, start, 30e-12, 4, 3)[1] < -0.2e-12


def test_divider_release_gives_the_first_edge_after_n_periods():
    # Released at 0.95 of a DCO cycle, the tenth DCO edge after it comes 9.05 periods later, inside the
    # first reference cycle even with the DCO 5 % slow; one period more would miss it.
    table = synthetic_table()
    plant = lm.Plant(table, 10)
    plant.held_hz = 10 * F_REF * 0.95
    plant.cycle(codes(div_rst=1))
    plant.phase = 0.95
    counts = [plant.cycle(codes(pfd_rst=1))[0] for _ in range(3)]
    assert counts == [1, 0, 1]


def test_committed_tables_load_and_a_wrong_one_fails(tmp_path, monkeypatch):
    for corner in ("tt", "ss", "ff"):
        assert lm.corner_table(corner)["corner"] == corner
    monkeypatch.setattr(lm, "TABLES", tmp_path)
    with pytest.raises(lm.ModelError):
        lm.corner_table("tt")
    (tmp_path / "tt.json").write_text('{"bands": []}')
    with pytest.raises(lm.ModelError):
        lm.corner_table("tt")


def test_integral_steps_on_the_first_comparison_edge():
    # From a whole code the first step down leaves fine 63 with no carry, so cycle 0 runs a code slow and the
    # feedback at edge 1 comes one code period times the cycle later than after a first step up.
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "accumulator": 64.0, "pump_code": 8, "vctrl_v": table["vrest_v"],
             "offset_s": 0.0, "ratio": 16}
    down = lm.step_response(table, dict(start, early=0), 0.0, 3, 3)
    up = lm.step_response(table, dict(start, early=1), 0.0, 3, 3)
    dco = lm.Dco(table)
    late = (dco.frequency(2, 10, 64) - dco.frequency(2, 10, 63)) / F_REF / (16 * F_REF)
    assert down[1] - up[1] == pytest.approx(late, rel=0.1)


def test_step_response_anchors_the_dco_on_the_code_run():
    # Started a whole code under the code run's 4.8 GHz code, the DCO runs a code slow and the feedback lags.
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "accumulator": 63.0, "pump_code": 8, "vctrl_v": table["vrest_v"],
             "offset_s": 0.0, "ratio": 16, "early": 1}
    errors = lm.step_response(table, start, 0.0, 2, 2)
    dco = lm.Dco(table)
    late = (dco.frequency(2, 10, 64) - dco.frequency(2, 10, 63)) / F_REF / (16 * F_REF)
    assert errors[1] == pytest.approx(late, rel=0.1)
    table["codes_4g8"] = dict(table["codes_4g8"], fine=63, frac=0.0)
    assert abs(lm.step_response(table, start, 0.0, 2, 2)[1]) < 0.05e-12


def test_step_response_without_a_code_run_fails():
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "accumulator": 64.0, "pump_code": 8, "vctrl_v": table["vrest_v"],
             "offset_s": 0.0, "ratio": 16}
    del table["f_4g8_hz"]
    with pytest.raises(lm.ModelError):
        lm.step_response(table, start, 30e-12, 4, 1)
    table = synthetic_table()
    with pytest.raises(lm.ModelError):
        lm.step_response(table, dict(start, coarse=11), 30e-12, 4, 1)


def handover_table(order=1):
    table = synthetic_table()
    runs = [{"ratio": 16, "f_before_hz": 4.8e9, "share": -0.006}, {"ratio": 8, "f_before_hz": 2.4e9, "share": 0.004}]
    table["bias_handover"], table["bias_tau_s"] = runs[::order], 1.6e-6
    return table


@pytest.mark.parametrize("order", (1, -1))
def test_handover_steps_the_ring_and_decays_until_the_bypass_returns(order):
    plant = lm.Plant(handover_table(order), 16)
    ring = plant.dco.frequency(2, 10, 64)
    plant.cycle(codes(bias_fast=1))
    assert plant.frequency(codes()) == pytest.approx(ring)
    plant.cycle(codes(bias_fast=0))
    share = float(np.interp(ring, [2.4e9, 4.8e9], [0.004, -0.006]))
    assert plant.frequency(codes()) == pytest.approx(ring * (1 + share * math.exp(-1 / F_REF / 1.6e-6)))
    for _ in range(479):
        plant.cycle(codes(bias_fast=0))
    assert plant.frequency(codes()) == pytest.approx(ring * (1 + share * math.exp(-1)), rel=1e-5)
    plant.cycle(codes(bias_fast=1))
    assert plant.frequency(codes()) == pytest.approx(ring)

    # no fall seen, no step; a table without handover runs, no step
    plant = lm.Plant(handover_table(order), 16)
    plant.cycle(codes(bias_fast=0))
    assert plant.frequency(codes()) == pytest.approx(ring)
    plant = lm.Plant(synthetic_table(), 16)
    plant.cycle(codes(bias_fast=1))
    plant.cycle(codes(bias_fast=0))
    assert plant.frequency(codes()) == pytest.approx(ring)


def test_handover_share_is_the_measured_one_at_either_end():
    plant = lm.Plant(handover_table(), 16)
    plant.handover_at = plant.time
    assert plant.bias_step(4.8e9) == pytest.approx(-0.006)
    assert plant.bias_step(5.0e9) == pytest.approx(-0.006)
    assert plant.bias_step(2.4e9) == pytest.approx(0.004)


def test_lock_run_starts_on_filters_handed_over_before_the_search_ended():
    table = handover_table()
    assert lm.handover_lead(6) == lm.BIAS_WAIT + 2 * (lm.SEARCH_SETTLE + 32 * 64)
    assert lm.handover_lead(2) == lm.handover_lead(4) < lm.handover_lead(8)
    plant = lm.Plant(table, 16)
    run = lm.lock_run(table, 16, 0.0, plant=plant)
    _, _, codes_seen = next(run)
    assert codes_seen["bias_fast"] == 0
    assert plant.handover_at == pytest.approx(-lm.handover_lead() / F_REF)
    ring = plant.dco.frequency(codes_seen["range"], codes_seen["coarse"], codes_seen["fine"])
    assert plant.bias_step(ring) == pytest.approx(
        float(np.interp(ring, [2.4e9, 4.8e9], [0.004, -0.006])) * math.exp(-(lm.handover_lead() + 1) / F_REF / 1.6e-6))
