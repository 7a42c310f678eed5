import copy
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import linear  # noqa: E402


def table(kvp=0.775e9, step=3e6):
    """A corner whose 4.8 GHz band sits in range 3, with bands 3 % apart and a fine span of 8 %."""
    bands = [[[4.666e9 * 1.3 ** (r - 3) * (1 + 0.03 * (c - 24)), 4.666e9 * 1.3 ** (r - 3) * (1 + 0.03 * (c - 24)) * 1.08]
              for c in range(32)] for r in range(4)]
    return {"f_ref_hz": 300e6, "bands": bands, "fine_step_hz": step, "dither_step_hz": step, "kvp_hz_per_v": kvp,
            "icp_a": [20e-6 * code for code in range(32)], "probe_up_a": 10e-6, "probe_dn_a": 10e-6, "r_ohm": 10e3,
            "c_vctrl_f": 115e-15, "vdd": 0.7}


def proportional_only(gain, f_ref=300e6):
    """A loop whose vctrl decays within the cycle and whose integral path is negligible."""
    n, kvp, r = 16, 1e9, 10e3
    icp = gain * n * f_ref / (kvp * r)
    return linear.Loop(f_ref=f_ref, n=n, kvp=kvp, icp=icp, r=r, c=1e-18, step_hz=1e-6)


# Known answers

@pytest.mark.parametrize("gain", [0.1, 0.25])
def test_first_order_loop_bandwidth(gain):
    # H = g w / (1 - (1 - g) w), so |H|^2 = 1/2 where cos(wT) = (1 + b^2 - 2 g^2) / (2 b), b = 1 - g
    b = 1 - gain
    expected = math.acos((1 + b * b - 2 * gain * gain) / (2 * b)) * 300e6 / (2 * math.pi)
    bw, peaking = linear.bandwidth_peaking_of(proportional_only(gain))
    assert bw == pytest.approx(expected, rel=0.005)
    assert peaking < 0.01


def test_crossover_formula_of_the_plan():
    loop = proportional_only(0.05)
    crossover = loop.kvp * loop.icp * loop.r / (2 * math.pi * loop.n)
    assert crossover == pytest.approx(0.05 * 300e6 / (2 * math.pi))
    bw, _ = linear.bandwidth_peaking_of(loop)
    assert 0.9 * crossover < bw < 1.2 * crossover


def test_ripple_is_the_share_left_after_one_period():
    loop = linear.Loop(f_ref=300e6, n=16, kvp=1e9, icp=100e-6, r=10e3, c=333.33e-15, step_hz=3e6)
    assert loop.ripple == pytest.approx(math.exp(-1), rel=1e-4)


# Signs

def test_integral_path_raises_the_low_frequency_gain():
    loop = linear.Loop(f_ref=300e6, n=16, kvp=0.7e9, icp=120e-6, r=10e3, c=115e-15, step_hz=3e6, jitter_s=1e-12)
    low = 20e3
    assert abs(loop.open_loop(low)) > 10 * abs(loop.proportional(low))
    # type 2: both poles at z = 1 turn the open loop negative and real at low frequency
    assert loop.open_loop(low).real < 0
    assert loop.stable()


def test_reversed_integral_path_is_unstable():
    class Reversed(linear.Loop):
        @property
        def integral_step(self):
            return -super().integral_step

    loop = Reversed(f_ref=300e6, n=16, kvp=0.7e9, icp=120e-6, r=10e3, c=115e-15, step_hz=3e6, jitter_s=1e-12)
    assert not loop.stable()
    with pytest.raises(linear.LoopError):
        linear.bandwidth_peaking_of(loop)


def test_more_jitter_means_less_peaking():
    quiet = linear.Loop(f_ref=300e6, n=16, kvp=0.7e9, icp=120e-6, r=10e3, c=115e-15, step_hz=3e6, jitter_s=0.2e-12)
    noisy = linear.Loop(f_ref=300e6, n=16, kvp=0.7e9, icp=120e-6, r=10e3, c=115e-15, step_hz=3e6, jitter_s=2e-12)
    assert linear.bandwidth_peaking_of(quiet)[1] > linear.bandwidth_peaking_of(noisy)[1]


def flat(low, high, kvp=1e9, step=20e-6):
    return {"f_ref_hz": 300e6, "bands": [[[low, high]] * 32 for _ in range(4)], "fine_step_hz": 3e6,
            "dither_step_hz": 3e6, "kvp_hz_per_v": kvp, "icp_a": [step * code for code in range(32)],
            "probe_up_a": step / 2, "probe_dn_a": step / 2, "r_ohm": 7.5e3}


def test_pump_code_as_the_search_divides():
    # The probe holds 10 uA into 7.5 kOhm either way, +-75 mV, so the count over 8192 cycles at N = 16 rises by
    # Kvp * 0.15 V * 8192 / 4.8 GHz, with Kvp the table's 1e9 / 3e6 per fine step times the fine slope near
    # 4.8 GHz (133 counts), and the code is (constant + half of it) // it.
    constant = linear.PUMP_CONSTANT
    found = linear.logic_codes(flat(4.72e9, 4.92e9), 16)
    count = found["probe_count"]
    slope = 4.8e9 ** 2 * (1 / 4.72e9 - 1 / 4.92e9) / 127
    assert abs(count - 1e9 / 3e6 * slope * 0.15 * 8192 / 4.8e9) <= 2
    assert found["icp"] == min((constant + count // 2) // count, 31)
    # twice the probe current, about half the code
    doubled = linear.logic_codes(flat(4.72e9, 4.92e9, step=40e-6), 16)
    assert abs(doubled["probe_count"] - 2 * count) <= 2
    # at half the ratio and half the frequency the fine slope and with it Kvp halve, so Kvp * Icp * R / N
    # and the code stay the same
    assert linear.logic_codes(flat(2.36e9, 2.46e9), 8)["icp"] == found["icp"]


def test_search_brackets_the_target():
    found = linear.logic_codes(table(), 16)
    pair = table()["bands"][found["range"]][found["coarse"]]
    spare = (pair[1] - pair[0]) / 8
    assert pair[0] + spare <= 4.8e9 <= pair[1] - spare
    assert found["range"] == 3


def test_bandwidth_takes_the_logic_pump_code(monkeypatch):
    # a pump code twice as large doubles Icp, so the proportional crossover and the bandwidth rise
    low = linear.loop_at(table(), 16)
    codes = linear.logic_codes(table(), 16)
    monkeypatch.setattr(linear, "logic_codes", lambda table_, n: {**codes, "icp": 2 * codes["icp"]})
    high = linear.loop_at(table(), 16)
    assert high.icp == pytest.approx(2 * low.icp)
    assert linear.bandwidth_peaking_of(high)[0] > 1.5 * linear.bandwidth_peaking_of(low)[0]


def test_logic_constants_match_the_rtl():
    text = (ROOT / "rtl" / "txpll_regs.sv").read_text()
    values = {name: int(value) for name, value in
              re.findall(r"parameter\s+logic\s+\[[^\]]+\]\s+(RESET_\w+)\s*=\s*\d+'d(\d+)", text)}
    assert values["RESET_PUMP_CONSTANT"] == linear.PUMP_CONSTANT
    assert values["RESET_TRACK_SHIFT"] == linear.TRACK_SHIFT
    assert values["RESET_COUNT_SHIFT"] == linear.COUNT_SHIFT


# Worst over the ratios

@pytest.mark.parametrize("ratios", [[8, 9, 10], [10, 9, 8]])
def test_worst_over_ratios_either_order(monkeypatch, ratios):
    figures = {8: (9e6, 0.4), 9: (16e6, 1.7), 10: (12e6, 0.9)}
    monkeypatch.setattr(linear, "bandwidth_peaking", lambda table_, n, jitter_s=None: figures[n])
    low, high, peaking, each = linear.over_ratios({}, ratios)
    assert (low, high, peaking) == (9e6, 16e6, 1.7)
    assert set(each) == {8, 9, 10}


def test_real_sweep_over_ratios():
    low, high, peaking, each = linear.over_ratios(table())
    assert set(each) == set(range(8, 17))
    assert low <= min(bw for bw, _ in each.values()) and high >= max(bw for bw, _ in each.values())
    assert 1e6 < low <= high < 150e6


# Missing or garbled inputs

@pytest.mark.parametrize("key", ["r_ohm", "c_vctrl_f", "f_ref_hz", "bands", "icp_a", "dither_step_hz"])
def test_missing_key_fails(key):
    broken = table()
    del broken[key]
    with pytest.raises(linear.LoopError):
        linear.bandwidth_peaking(broken, 16)


@pytest.mark.parametrize("change", [
    lambda t: t.update(r_ohm="10k"),
    lambda t: t.update(kvp_hz_per_v=-1e9),
    lambda t: t.update(c_vctrl_f=float("nan")),
    lambda t: t.update(icp_a=t["icp_a"][:20]),
    lambda t: t["bands"][3].pop(),
    lambda t: t["bands"][3][24].reverse(),
])
def test_garbled_table_fails(change):
    broken = table()
    change(broken)
    with pytest.raises(linear.LoopError):
        linear.bandwidth_peaking(broken, 16)


def test_target_out_of_every_range_fails():
    with pytest.raises(linear.LoopError):
        linear.logic_codes(table(), 70)


# Spread of the proportional gain

@pytest.mark.parametrize("ratios", [[8, 9, 10], [10, 9, 8]])
def test_proportional_spread_either_order(monkeypatch, ratios):
    gains = {8: 1.0, 9: 1.25, 10: 1.1}
    monkeypatch.setattr(linear, "loop_at", lambda table_, n: linear.Loop(
        f_ref=300e6, n=n, kvp=1e9, icp=gains[n] * n * 1e-13, r=1e4, c=1e-13, step_hz=1e6))
    spread, each = linear.proportional_spread({}, ratios)
    assert spread == pytest.approx(25.0)
    assert each[9] == pytest.approx(1.25e9 * 1e-13 * 1e4 * 9 / 9)


def test_proportional_spread_of_a_table():
    spread, each = linear.proportional_spread(table())
    loop = linear.loop_at(table(), 12)
    assert each[12] == pytest.approx(loop.kvp * loop.icp * loop.r / 12)
    assert spread == pytest.approx(100 * (max(each.values()) / min(each.values()) - 1))
    assert spread > 0


# Bandwidth rows of the model bench at the estimate's detector jitter

def bench_with_estimate(monkeypatch, estimate):
    sys.path.insert(0, str(ROOT / "benches"))
    import bench
    import noise
    monkeypatch.setattr(noise, "jitter", estimate)
    calls = []

    def rows(table_, n, jitter_s=None):
        calls.append((n, jitter_s))
        # the loop narrows as the jitter grows, and ratio 8 is the narrowest
        return 10e6 * (1 + 0.01 * n) * 1e-12 / jitter_s, 0.5 * 1e-12 / jitter_s

    monkeypatch.setattr(linear, "bandwidth_peaking", rows)
    monkeypatch.setattr(linear, "proportional_spread", lambda table_, ratios: (12.5, {}))
    monkeypatch.setattr(bench, "pump_codes", lambda table_: {8: 9})
    monkeypatch.setattr(bench, "icp_headroom", lambda table_, codes: 2.0)
    monkeypatch.setattr(bench, "lock_figure", lambda table_: {"lock": (1e-6, (8, 0)), "settle": (0.5e-6, (9, 1)),
                                                             "declare": (0.8e-6, (16, 2))})
    return bench, calls


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_takes_bandwidth_low_at_the_high_jitter(monkeypatch, tmp_path, capsys):
    estimate = {"jitter_ps": 1.7, "detector_jitter_high_ps": 2.0, "detector_jitter_low_ps": 1.0,
                "ring_flicker_corner_khz": 21.0, "noise_drift_ppm_per_ns": 0.1, "noise_drift_window_ns": 14.0}
    bench, calls = bench_with_estimate(monkeypatch, lambda table_, folder, runs=None: dict(estimate))
    failures = []
    bench.model_bench(tmp_path, {}, failures)
    printed = figures_of(capsys.readouterr().out)
    assert not failures
    assert {jitter for _, jitter in calls} == {2e-12, 1e-12}
    assert printed["bw_min_mhz"] == pytest.approx(10 * 1.08 / 2)
    assert printed["bw_max_mhz"] == pytest.approx(10 * 1.16)
    assert printed["peaking_db"] == pytest.approx(0.5)
    assert printed["detector_jitter_high_ps"] == 2.0 and printed["detector_jitter_low_ps"] == 1.0
    assert printed["prop_gain_spread_pct"] == 12.5


def test_bench_without_an_estimate_gives_no_bandwidth(monkeypatch, tmp_path, capsys):
    import noise

    def refused(table_, folder, runs=None):
        raise noise.EstimateRefused("ring figure of merit beyond the bound")

    bench, calls = bench_with_estimate(monkeypatch, refused)
    failures = []
    bench.model_bench(tmp_path, {}, failures)
    printed = figures_of(capsys.readouterr().out)
    assert not calls
    assert not {"jitter_ps", "bw_min_mhz", "bw_max_mhz", "peaking_db"} & set(printed)
    assert printed["lock_time_us"] == 1
    assert printed["lock_settle_us"] == 0.5 and printed["lock_declare_us"] == 0.8


def test_bandwidth_at_a_held_gain_follows_the_gain():
    bw_low, _ = linear.bandwidth_at_gain(table(), 12, 50e6, 2e-12)
    bw_high, _ = linear.bandwidth_at_gain(table(), 12, 100e6, 2e-12)
    loop = linear.loop_at(table(), 12)
    # 100 MHz of Kvp Icp R / N is a crossover of 15.9 MHz, and the sampled loop puts its -3 dB point higher
    assert 1.8 < bw_high / bw_low < 2.5
    assert 1.1 * 100e6 / (2 * math.pi) < bw_high < 1.5 * 100e6 / (2 * math.pi)
    assert loop.icp == linear.loop_at(table(), 12).icp
    with pytest.raises(linear.LoopError):
        linear.bandwidth_at_gain(table(), 12, -1.0, 2e-12)


def test_pump_gain_as_charge_per_second_of_error():
    scaled = table()
    scaled["icp_charge_a"] = [0.75 * value for value in scaled["icp_a"]]
    plain, charged = linear.loop_at(table(), 16), linear.loop_at(scaled, 16)
    assert charged.icp == pytest.approx(0.75 * plain.icp)
    assert linear.bandwidth_peaking_of(charged)[0] < 0.85 * linear.bandwidth_peaking_of(plain)[0]
    scaled["icp_charge_a"] = scaled["icp_charge_a"][:20]
    with pytest.raises(linear.LoopError, match="icp_charge_a"):
        linear.loop_at(scaled, 16)
