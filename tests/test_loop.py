"""Known-answer tests of the loop bench's placement, settling level and start state."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

T_REF = 1 / 300e6
PS = 1e-12


def table(fine=80, frac=0.113, coarse=27):
    bands = [[[2e9 * (1 + 0.3 * code) * (1 + 0.02 * unit), 2.2e9 * (1 + 0.3 * code) * (1 + 0.02 * unit)]
              for unit in range(32)] for code in range(4)]
    run = {"ratio": 16, "range": 2, "coarse": coarse, "fine": fine, "frac": frac, "f_hz": 4.8e9,
           "fine_step_hz": 3.76e6, "dither_step_hz": 3.70e6, "kvp_hz_per_v": 0.96e9, "c_varactor_f": 31e-15,
           "divider_delay_s": 48e-12}
    return {"bands": bands, "codes_4g8": {"range": 2, "coarse": coarse, "fine": fine, "frac": frac},
            "f_4g8_hz": 4.8e9, "fine_step_hz": 3.76e6, "dither_step_hz": 3.70e6, "kvp_hz_per_v": 0.96e9,
            "vrest_v": 0.397, "c_varactor_f": 31e-15, "divider_delay_s": 48e-12, "f_ref_hz": 300e6,
            "code_runs": {"16": run}, "icp_charge_a": [10e-6 * code for code in range(32)],
            "pfd_offset_s": -1.5e-12, "flop_offset_s": 0.0, "r_ohm": 7.5e3}


# placement of the closing edge

NOMINAL = [0.4e-9 * k for k in range(1, 15)]


def test_placement_moves_the_enabling_edge_past_a_feedback_edge_it_would_see():
    released, enabled = np.array([5.22e-9]), np.array([5.62e-9])
    feedback = np.array([5.7e-9, 5.7e-9 + T_REF])
    edges, closing = loop.placement(NOMINAL, released, enabled, feedback, 200 * PS, T_REF)
    assert closing == 14
    assert edges[13] == pytest.approx(5.7e-9 + loop.GUARD - 20 * PS, abs=1e-15)
    assert edges[closing] == pytest.approx(5.7e-9 + T_REF - 200 * PS, abs=1e-15)
    assert edges[:13] == NOMINAL[:13]


@pytest.mark.parametrize("offset", [200 * PS, -5 * PS])
def test_placement_closes_on_the_first_feedback_edge_when_there_is_room(offset):
    released, enabled = np.array([5.22e-9]), np.array([5.62e-9])
    feedback = np.array([8.62e-9, 8.62e-9 + T_REF])
    edges, closing = loop.placement(NOMINAL, released, enabled, feedback, offset, T_REF)
    assert closing == 14
    assert edges[closing] == pytest.approx(8.62e-9 - offset, abs=1e-15)
    assert edges[13] == NOMINAL[13]


def test_placement_skips_a_feedback_edge_before_the_release():
    released, enabled = np.array([5.22e-9]), np.array([5.62e-9])
    feedback = np.array([5.5e-9, 5.5e-9 + T_REF])
    edges, closing = loop.placement(NOMINAL, released, enabled, feedback, 200 * PS, T_REF)
    assert edges[13] == NOMINAL[13]
    assert edges[closing] == pytest.approx(5.5e-9 + T_REF - 200 * PS, abs=1e-15)


@pytest.mark.parametrize("released, enabled, feedback", [
    ([], [5.62e-9], [8.62e-9, 11.95e-9]),
    ([5.22e-9], [5.62e-9, 9e-9], [8.62e-9, 11.95e-9]),
    ([5.22e-9], [5.62e-9], [5.0e-9]),
    ([5.22e-9], [5.62e-9], [5.7e-9]),
    ([5.8e-9], [5.62e-9], [8.62e-9, 11.95e-9]),
    ([4.82e-9], [5.22e-9], [8.22e-9, 11.55e-9]),
])
def test_placement_rejects_a_broken_release(released, enabled, feedback):
    with pytest.raises(loop.LoopError):
        loop.placement(NOMINAL, np.array(released), np.array(enabled), np.array(feedback), 200 * PS, T_REF)


# settling length and start code

@pytest.mark.parametrize("codes, start", [(80.113, (80, 463)), (80.99995, (81, 0)), (0.0, (0, 0)),
                                          (127.2, (127, 0)), (-0.3, (0, 0)), (40.4, (40, 1638))])
def test_fixed_code_rounds_to_the_fraction_and_clamps(codes, start):
    assert loop.fixed_code(codes) == start


@pytest.mark.parametrize("codes", [float("nan"), float("inf")])
def test_fixed_code_refuses_a_missing_accumulator(codes):
    with pytest.raises(loop.LoopError):
        loop.fixed_code(codes)


def test_accumulator_inverts_the_fixed_code():
    assert loop.accumulator((53, 3141)) == pytest.approx(53 + 3141 / 4096, abs=1e-12)
    assert loop.accumulator(loop.fixed_code(53.767)) == pytest.approx(53.767, abs=2 ** -13)


def test_behavioural_accumulator_takes_whole_codes_by_the_fine_step_and_fractions_by_the_dither():
    codes = table(80, 0.113)["code_runs"]["16"]
    assert loop.behavioural_accumulator(codes, 4.8e9) == pytest.approx(80.113)
    assert loop.behavioural_accumulator(codes, 4.8e9 + 3.76e6) == pytest.approx(81.113)
    assert loop.behavioural_accumulator(codes, 4.8e9 - 0.113 * 3.70e6) == pytest.approx(80.0, abs=1e-9)
    with pytest.raises(loop.LoopError):
        loop.behavioural_accumulator(codes, 6e9)
    # a fine step larger than the dither step leaves a gap below each whole code, which takes the nearer end
    wide = dict(codes, fine_step_hz=5e6, frac=0.0)
    assert loop.behavioural_accumulator(wide, 4.8e9 + 4.5e6) == pytest.approx(81.0)
    assert loop.behavioural_accumulator(wide, 4.8e9 + 3.9e6) == pytest.approx(81 - 2 ** -12, abs=1e-9)


def test_locked_accumulator_sits_below_the_code_when_the_pump_charges_at_the_decision_point():
    # 90 uA of charge gain over 1.5 ps is 0.135 fC a cycle, 40.5 nA into 7.5 kOhm, 0.304 mV, 291.6 kHz.
    found = table(80, 0.113)
    codes = found["code_runs"]["16"]
    shift = 0.96e9 * 90e-6 * 1.5e-12 * 300e6 * 7.5e3
    assert loop.locked_accumulator(found, codes, 9) == pytest.approx(80.113 - shift / 3.70e6, abs=1e-6)
    found["pfd_offset_s"], found["flop_offset_s"] = 0.0, -1.5e-12
    assert loop.locked_accumulator(found, codes, 9) == pytest.approx(80.113 + shift / 3.70e6, abs=1e-6)


def test_start_code_is_the_predicted_lock():
    class Bench:
        locked = 80.113
    assert loop.start_code(Bench()) == (80, 463)


@pytest.mark.parametrize("locked, start, walk", [(80.113, (80, 0), 0.113), (80.0, (80, 463), 0.113),
                                                 (40.4, (40, 1638), 0.0), (40.4, (39, 3686), 0.5)])
def test_settling_cycles_follow_the_walk_left_either_way(locked, start, walk):
    found = loop.settling_cycles(locked, start)
    base = loop.PULL_IN_CYCLES + loop.SETTLE_MARGIN + loop.FINAL_CYCLES
    steps = 1 << loop.TRACK_SHIFT
    assert loop.TRACK_SHIFT == 10
    assert found - base == pytest.approx(1.25 * walk * steps, abs=1.01)
    assert found - base >= 1.25 * walk * steps - 0.01


def test_code_run_of_a_missing_ratio_fails():
    assert loop.code_run(table(), 16)["ratio"] == 16
    with pytest.raises(loop.LoopError):
        loop.code_run(table(), 8)


# drift and operating point

def ring_ticks(f0, ppm_per_ns, stop=4e-9):
    ticks, now = [0.0], 0.0
    while now < stop:
        now += 1 / (f0 * (1 + ppm_per_ns * 1e-6 * now * 1e9))
        ticks.append(now)
    return np.array(ticks)


@pytest.mark.parametrize("ppm", [200.0, -50.0, 0.0])
def test_ring_drift_known_answer(ppm):
    assert loop.ring_drift(ring_ticks(4.8e9, ppm), 0.5e-9, 4e-9) == pytest.approx(ppm, abs=0.02 * abs(ppm) + 0.5)


def test_ring_drift_ignores_alternate_periods_and_takes_out_vctrl():
    ticks = ring_ticks(4.8e9, 100.0, stop=6e-9)
    ticks[1::2] += 0.15e-12
    assert loop.ring_drift(ticks, 0.5e-9, 6e-9) == pytest.approx(100.0, rel=0.05)
    # vctrl adding 1 MHz a ns, all of the drift, leaves none
    assert abs(loop.ring_drift(ring_ticks(4.8e9, 1e6 / 4.8e9 * 1e6, stop=6e-9), 0.5e-9, 6e-9,
                               lambda times: 1e6 * times * 1e9)) < 2


def test_ring_drift_with_too_few_edges_fails():
    with pytest.raises(loop.LoopError):
        loop.ring_drift(ring_ticks(4.8e9, 0.0), 3.5e-9, 4e-9)


def test_loop_node_names_follow_the_pll_instance():
    ports = ["ref", "vctrl", "range0", "fine3", "bias_fast", "clk_p", "vdd", "vss"]
    assert loop.loop_node("xdco.xbias.vbn_filter", ports) == "xpll.xdco.xbias.vbn_filter"
    assert loop.loop_node("ring_p", ports) == "xpll.ring_p"
    assert loop.loop_node("clk_p", ports) == "clk_p"
    assert loop.loop_node("vdd", ports) == "vdd"
    for driven in ("range0", "fine3", "bias_fast", "vss", "vctrl"):
        assert loop.loop_node(driven, ports) is None


def test_operating_point_deck_holds_the_codes_and_leaves_out_the_loop_blocks():
    ports = loop.subckt_ports((loop.ROOT / "spice" / "txpll.sp").read_text(), "txpll")
    text = loop.operating_point_deck(["a.sp"], ports, {"range": 2, "coarse": 3}, 80, (7.5e3, 90e-15))
    lines = text.splitlines()
    assert "vhold_range1 range1 0 {1*vdd}" in lines and "vhold_range0 range0 0 {0*vdd}" in lines
    assert "vhold_coarse2 coarse2 0 {1*vdd}" in lines and "vhold_coarse3 coarse3 0 {0*vdd}" in lines
    assert "vhold_fine4 fine4 0 {1*vdd}" in lines and "vhold_fine0 fine0 0 {0*vdd}" in lines
    names = [line.split()[0] for line in lines if line.strip()]
    assert "xdco" in names and "rzero" in names
    for gone in ("xdivider", "xpfd", "xflop", "xpump"):
        assert gone not in names


def test_logic_outputs_take_the_probes_last_where_the_pll_has_them():
    assert loop.logic_outputs(["ref", "vdd"]) == loop.LOGIC_OUTPUTS
    outputs = loop.logic_outputs(["ref", "probe_dn", "probe_up", "vdd"])
    assert outputs == loop.LOGIC_OUTPUTS + ["probe_up", "probe_dn"]
    assert len(outputs) == 57
    assert loop.loop_node("probe_dn", ["probe_up", "probe_dn"]) is None


@pytest.mark.parametrize("port", ["probe_up", "probe_dn"])
def test_logic_outputs_refuse_a_pll_with_one_probe(port):
    with pytest.raises(loop.LoopError):
        loop.logic_outputs(["ref", port, "vdd"])


# settling level

def test_pll_takes_bias_fast_from_the_logic():
    ports = ["ref", "clk_p", "bias_fast", "vdd", "vss"]
    assert loop.pll_instance("txpll", ports).split() == ["xpll", "ref", "clk_p", "bias_fast", "vdd", "0", "txpll"]


def test_settling_level_swaps_the_oscillator_and_divider():
    text = loop.settling_level(table(), table()["code_runs"]["16"])
    assert ".subckt txpll_settling" in text
    assert "loop_oscillator" in text and "loop_divider" in text
    for gone in ("xdco ", "xconvert", "xbuffer_p", "xbuffer_n", "xdivider "):
        assert gone not in text
    for kept in ("xpfd ", "xflop ", "xpump ", "rzero "):
        assert kept in text
    counter = [line for line in text.splitlines() if line.startswith("xcounter")][0]
    assert counter.split()[1:8] == ["dco_phase", "n0", "n1", "n2", "n3", "n4", "div_rst"]


def test_band_function_is_zero_at_the_anchor_and_rises_with_coarse():
    text = loop.band_function(table(), table()["code_runs"]["16"])
    terms = text.split("+ +")
    assert len(terms) == 4
    values = [float(value) for value in terms[2].split("pwl(c, ")[1].rstrip(")}\n").split(", ")[1::2]]
    assert values[27] == 0
    assert np.all(np.diff(values) > 0)


def test_varactor_function_gives_the_curve_of_the_loop_range_in_ngspice(tmp_path):
    import subprocess
    offsets = [-0.28, -0.16, -0.08, -0.02, 0.0, 0.02, 0.08, 0.16]
    # slope 1 GHz/V up to vrest + 50 mV and flat above it, in range 2 only
    curves = [{"code": [r, 31, 64], "offsets_v": offsets,
               "f_hz": [5e9 + (1e9 if r == 2 else 2e9) * min(x, 0.05) for x in offsets]} for r in range(4)]
    text = loop.varactor_function(dict(table(), kvp_points=[], vctrl_curves=curves), table()["code_runs"]["16"])
    assert text.startswith(".func loop_varactor(x) = {pwl(x, -0.28, ")
    deck = f"""varactor function
{text}vx x 0 dc 0
bv v 0 v = {{loop_varactor(v(x))}}
rv v 0 1k
.control
dc vx -0.3 0.3 0.01
wrdata curve.txt v(v)
.endc
.end
"""
    (tmp_path / "curve.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "curve.sp"], cwd=tmp_path, check=True, capture_output=True)
    x, v = np.loadtxt(tmp_path / "curve.txt", unpack=True)
    # straight lines between the measured points, continued along the end segments
    knots = [min(o, 0.05) for o in offsets]
    expected = np.where(x < -0.28, x, np.interp(x, offsets, knots))
    assert v == pytest.approx(expected, abs=1e-9)
    assert v[np.argmin(abs(x - 0.03))] == pytest.approx(0.025)
    with pytest.raises(loop.LoopError):
        loop.varactor_function(dict(table(), kvp_points=[], vctrl_curves=[{"code": [2, 31, 64]}]),
                               table()["code_runs"]["16"])


# start state

def test_integral_state_reads_the_code_and_its_dither():
    t = np.linspace(0, 10e-9, 1001)
    times = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    code = 80
    bits = [np.full(t.size, 0.7 * (code >> k & 1)) for k in range(7)]
    bits.append(np.where((t > 2e-9) & (t < 4e-9), 0.7, 0.0))
    assert loop.integral_state(t, bits, times, 0.7) == pytest.approx(80.25)



def test_closed_drift_takes_out_the_codes_and_vctrl():
    # A ring 100 ppm a ns fast-rising, with fine 60 to 61 at 10 ns and vctrl 1 mV up from 20 ns
    codes = {"f_hz": 4.8e9, "fine": 60, "frac": 0.0, "fine_step_hz": 3.5e6, "dither_step_hz": 4e6,
             "kvp_hz_per_v": 1e9}
    t = np.linspace(0, 34e-9, 34001)
    fine = np.where(t < 10e-9, 60, 61)
    offset = np.where(t < 20e-9, 0.0, 1e-3)
    frequency = 4.8e9 * (1 + 100e-6 * t * 1e9) + 3.5e6 * (fine - 60) + 1e9 * offset
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    ticks = np.interp(np.arange(1, int(phase[-1])), phase, t)
    bits = [0.7 * (fine >> k & 1) for k in range(7)] + [np.zeros(t.size)]
    edges = np.arange(0, 34e-9, 1 / 300e6)
    assert loop.closed_drift(t, ticks, edges, bits, offset, codes, 0.7) == pytest.approx(100, rel=0.03)
    steady = 4.8e9 + 3.5e6 * (fine - 60) + 1e9 * offset
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (steady[1:] + steady[:-1]) * np.diff(t))])
    ticks = np.interp(np.arange(1, int(phase[-1])), phase, t)
    assert abs(loop.closed_drift(t, ticks, edges, bits, offset, codes, 0.7)) < 1
    with pytest.raises(loop.LoopError):
        loop.closed_drift(t, ticks[:20], edges, bits, offset, codes, 0.7)


def check_ticks(ratio, lag, step, cycles=10, step_edge=3, period=1 / 300e6, corrected=0.7):
    """Ring edges lag after each reference edge, and references with a later step that the ring has won back
    by the share corrected from the step on."""
    references = np.array([1e-9 + k * period + (step if k >= step_edge else 0.0) for k in range(cycles)])
    lags = [lag if k < step_edge else lag - (1 - corrected) * step for k in range(cycles)]
    ticks = []
    for k in range(cycles - 1):
        start = references[k] + lags[k]
        spacing = (references[k + 1] + lags[k + 1] - start) / ratio
        ticks += [start + m * spacing for m in range(ratio)]
    ticks.append(references[-1] + lags[-1])
    return references, np.array(sorted(ticks + [0.0, references[-1] + period]))


def test_count_window_keeps_the_step_from_carrying_an_end_across_a_ring_edge():
    # the tt check: buffered edges 4 ps after the reference edge, a 30 ps later reference from the fourth edge
    references, ticks = check_ticks(16, 4e-12, 30e-12)
    assert loop.measure.count_between(ticks, references[1], references[-1], 8 * 16) == 1
    start, stop = loop.count_window(references, 16)
    assert start - references[1] == pytest.approx(1 / 300e6 / 32, rel=0.01)
    assert loop.measure.count_between(ticks, start, stop, 8 * 16) == 0
    # one ring edge too many or too few inside the window still counts
    assert loop.measure.count_between(np.sort(np.append(ticks, start + 1e-9)), start, stop, 8 * 16) == 1
    assert loop.measure.count_between(np.delete(ticks, 40), start, stop, 8 * 16) == 1


def test_count_window_at_n8_and_its_failures():
    references, ticks = check_ticks(8, -40e-12, 30e-12)
    assert loop.measure.count_between(ticks, *loop.count_window(references, 8), 8 * 8) == 0
    with pytest.raises(loop.LoopError):
        loop.count_window(references[:2], 8)
    with pytest.raises(loop.LoopError):
        loop.count_window(references[::-1], 8)
    with pytest.raises(loop.LoopError):
        loop.count_window(references, 0)
