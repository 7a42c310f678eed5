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
    return {"bands": bands, "codes_4g8": {"range": 2, "coarse": coarse, "fine": fine, "frac": frac},
            "f_4g8_hz": 4.8e9, "fine_step_hz": 3.76e6, "dither_step_hz": 3.70e6, "kvp_hz_per_v": 0.96e9,
            "vrest_v": 0.397, "c_varactor_f": 31e-15, "divider_delay_s": 48e-12, "f_ref_hz": 300e6}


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


def test_start_code_keeps_the_fraction():
    assert loop.start_code(table(80, 0.113)) == (80, 463)
    assert loop.start_code(table(40, 0.6)) == (40, 2458)


@pytest.mark.parametrize("fine, frac, start, walk", [(80, 0.113, (80, 0), 0.113), (80, 0.887, (81, 0), 0.113),
                                                     (40, 0.4, (40, 1638), 0.0), (40, 0.4, (39, 3686), 0.5)])
def test_settling_cycles_follow_the_walk_left_either_way(fine, frac, start, walk):
    found = loop.settling_cycles(table(fine, frac), start)
    base = loop.PULL_IN_CYCLES + loop.SETTLE_MARGIN + loop.FINAL_CYCLES
    assert found - base == pytest.approx(1.25 * walk * 256, abs=1.01)
    assert found - base >= 1.25 * walk * 256 - 0.01


# settling level

def test_pll_takes_bias_fast_from_the_logic():
    ports = ["ref", "clk_p", "bias_fast", "vdd", "vss"]
    assert loop.pll_instance("txpll", ports).split() == ["xpll", "ref", "clk_p", "bias_fast", "vdd", "0", "txpll"]


def test_settling_level_swaps_the_oscillator_and_divider():
    text = loop.settling_level(table())
    assert ".subckt txpll_settling" in text
    assert "loop_oscillator" in text and "loop_divider" in text
    for gone in ("xdco ", "xconvert", "xbuffer_p", "xbuffer_n", "xdivider "):
        assert gone not in text
    for kept in ("xpfd ", "xflop ", "xpump ", "rzero "):
        assert kept in text
    counter = [line for line in text.splitlines() if line.startswith("xcounter")][0]
    assert counter.split()[1:8] == ["dco_phase", "n0", "n1", "n2", "n3", "n4", "div_rst"]


def test_band_function_is_zero_at_the_anchor_and_rises_with_coarse():
    text = loop.band_function(table())
    terms = text.split("+ +")
    assert len(terms) == 4
    values = [float(value) for value in terms[2].split("pwl(c, ")[1].rstrip(")}\n").split(", ")[1::2]]
    assert values[27] == 0
    assert np.all(np.diff(values) > 0)


# start state

def test_integral_state_reads_the_code_and_its_dither():
    t = np.linspace(0, 10e-9, 1001)
    times = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    code = 80
    bits = [np.full(t.size, 0.7 * (code >> k & 1)) for k in range(7)]
    bits.append(np.where((t > 2e-9) & (t < 4e-9), 0.7, 0.0))
    assert loop.integral_state(t, bits, times, 0.7) == pytest.approx(80.25)

