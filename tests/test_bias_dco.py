import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_dco  # noqa: E402
import spice  # noqa: E402

LOG = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(bias_dco.FIGURES))
SETTLED = "\n".join(f"settled_{node} = 0.{index + 1:03d}" for index, node in enumerate(bias_dco.BIAS_NODES + ("vrest",)))


def sine(frequency, stop=12.5e-9, step=1e-12, phase=0.3):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * math.pi * frequency * t + phase)


def chirp(start_frequency, slope, stop=12.5e-9, step=1e-12):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * math.pi * (start_frequency * t + slope * t * t / 2))


# decks

def test_deck_fills_codes_includes_and_nodeset():
    text = bias_dco.deck(".temp 25\n", ["/x/ring_bias.spice", "/x/dco.sp"], 2, 17, 96, 1.01, -0.02,
                         ".ic v(xdco.xbias.pbias)=0.3\n")
    assert text.startswith("Ring bias figures and held-bias gains at one DCO code\n.temp 25\n"
                           ".include /x/ring_bias.spice\n.include /x/dco.sp\n.ic v(xdco.xbias.pbias)=0.3\n")
    assert ".param range_code=2 coarse_code=17 fine_code=96 supply_scale=1.01 vctrl_offset=-0.02 steps=1\n" in text
    assert bias_dco.SETTINGS not in text


def test_pushing_deck_leaves_out_the_steps():
    assert ".param range_code=3 coarse_code=31 fine_code=127 supply_scale=0.99 vctrl_offset=0 steps=0\n" in \
        bias_dco.deck("", [], 3, 31, 127, 0.99, steps=False)


def test_deck_holds_the_filter_in_for_the_whole_run():
    text = bias_dco.deck("", [], 0, 31, 64)
    assert "vfast bias_fast 0 0\n" in text
    assert "vsupply vdd 0 {vdd*supply_scale}\n" in text


@pytest.mark.parametrize("codes", [(4, 0, 0), (0, 32, 0), (0, 0, 128), (-1, 0, 0)])
def test_deck_refuses_codes_out_of_range(codes):
    with pytest.raises(ValueError, match="out of range"):
        bias_dco.deck("", [], *codes)


def test_deck_without_settings_line_raises(tmp_path, monkeypatch):
    broken = tmp_path / "bias_dco.sp"
    broken.write_text("title\n.param range_code=1\n.end\n")
    monkeypatch.setattr(bias_dco, "DECK", broken)
    with pytest.raises(ValueError, match="settings line"):
        bias_dco.deck("", [], 0, 0, 0)


def test_startup_deck_fills_range_and_powers_up_with_bias_fast():
    text = bias_dco.startup_deck(".temp -40\n", ["/x/ring_stage.spice"], 3, 0.99)
    assert text.startswith("Ring bias start-up from power-up with bias_fast high\n.temp -40\n"
                           ".include /x/ring_stage.spice\n")
    assert ".param range_code=3 supply_scale=0.99\n" in text
    assert "vfast bias_fast 0 pwl(0 0 0.3n {vdd*supply_scale})" in text
    with pytest.raises(ValueError, match="out of range"):
        bias_dco.startup_deck("", [], 4)


def test_crossing_header_overrides_temperature_supply_and_passives():
    lines = bias_dco.corner_header("ff", temp=125, passives=0.8, vdd=0.665).splitlines()
    assert ".temp 125" in lines and ".temp -40" not in lines
    assert ".param vdd=0.665" in lines and ".param vdd=0.735" not in lines
    assert lines[-2:] == [".param rscale=0.8", ".param cscale=0.8"]
    assert bias_dco.corner_header("ss") == bias_dco.header.header("ss")


def test_every_case_has_a_code():
    assert set(bias_dco.CODES) == set(bias_dco.CASES)


# logs

def test_figures_read_every_name():
    found = bias_dco.figures(LOG)
    assert list(found) == list(bias_dco.FIGURES)
    assert found["tail_ua"] == 0.5
    assert found["vrest_mv"] == len(bias_dco.FIGURES) - 0.5


@pytest.mark.parametrize("missing", ["tail_ua", "start_leak_na"])
def test_missing_figure_raises(missing):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(spice.SpiceError, match=missing):
        bias_dco.figures(log)


def test_garbled_figure_raises():
    log = LOG.replace("supply_ma = 1.5", "supply_ma = nan-ish")
    with pytest.raises(spice.SpiceError, match="supply_ma"):
        bias_dco.figures(log)


def test_initial_state_puts_the_settled_bias_into_the_dco():
    lines = bias_dco.initial_state(SETTLED, 0.665).splitlines()
    first = bias_dco.BIAS_NODES[0]
    assert lines[0] == f".ic v(xdco.xbias.{first})=0.001"
    assert ".ic v(vdd)=0.665" in lines and ".ic v(xdco.xbias.bias_slow)=0.665" in lines
    assert f".ic v(vrest)=0.{len(bias_dco.BIAS_NODES) + 1:03d}" in lines


def test_initial_state_holds_the_filters_at_the_drive_levels():
    values = dict(line[len(".ic v("):].split(")=") for line in bias_dco.initial_state(SETTLED, 0.7).splitlines())
    assert values["xdco.xbias.vbn_filter"] == values["xdco.xbias.vbn_drive"] == values["xdco.vbn"]
    assert values["xdco.xbias.vbp_filter"] == values["xdco.xbias.vbp_drive"] == values["xdco.vbp"]
    assert values["xdco.xbias.vbp_filter"] != f"0.{bias_dco.BIAS_NODES.index('vbp_filter') + 1:03d}"


def test_initial_state_refuses_a_missing_node():
    log = "\n".join(line for line in SETTLED.splitlines() if not line.startswith("settled_vbp_drive "))
    with pytest.raises(spice.SpiceError, match="vbp_drive"):
        bias_dco.initial_state(log, 0.7)


def test_corner_vdd_reads_the_header():
    assert bias_dco.corner_vdd(bias_dco.corner_header("ff", vdd=0.665)) == 0.665
    with pytest.raises(ValueError, match="no vdd"):
        bias_dco.corner_vdd(".temp 25\n")


# waveform measurements

def test_frequency_of_a_known_sine():
    t, v = sine(4.8e9)
    assert bias_dco.frequency(t, v, 3e-9, 4.5e-9) == pytest.approx(4.8e9, rel=1e-5)


def test_frequency_needs_three_crossings():
    t, v = sine(1e9)
    with pytest.raises(ValueError, match="at least 3"):
        bias_dco.frequency(t, v, 3e-9, 4.5e-9)


@pytest.mark.parametrize("slope", [6.4e15, -6.4e15])
def test_window_drift_has_the_sign_of_the_slope(slope):
    t, v = chirp(4.8e9, slope)
    frequency, drift = bias_dco.window(t, v, 3e-9, 4.5e-9)
    # the halves are 0.75 ns apart in their centres
    expected = slope * 0.75e-9 / (4.8e9 + slope * 3.75e-9) * 1e6
    assert frequency == pytest.approx(4.8e9 + slope * 3.75e-9, rel=2e-3)
    assert drift == pytest.approx(expected, rel=0.1)


def test_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 10e-9, 1001)
    assert bias_dco.mean(t, 0.3 + 1e6 * t, 2e-9, 5e-9) == pytest.approx(0.3 + 3.5e-3, rel=1e-9)


def test_mean_outside_the_record_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="outside"):
        bias_dco.mean(t, t, 9e-9, 11e-9)


def test_gain_keeps_its_sign_in_both_orders():
    assert bias_dco.gain(4.8e9, 4.9e9, 0.35, 0.354) == pytest.approx(25e9)
    assert bias_dco.gain(4.9e9, 4.8e9, 0.35, 0.354) == pytest.approx(-25e9)
    assert bias_dco.gain(4.8e9, 4.9e9, 0.354, 0.35) == pytest.approx(-25e9)


def test_gain_refuses_a_step_that_did_not_move_the_node():
    with pytest.raises(ValueError, match="moved the node"):
        bias_dco.gain(4.8e9, 4.9e9, 0.35, 0.35001)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 20e-6, 20001)
    error = sign * 0.3 * np.exp(-t / 1.6e-6)
    assert bias_dco.settle_time(t, error, 1e-3) == pytest.approx(1.6e-6 * math.log(300), rel=1e-4)


def test_settle_time_is_zero_inside_the_bound():
    t = np.linspace(0, 1e-6, 11)
    assert bias_dco.settle_time(t, np.full(11, 1e-4), 1e-3) == 0.0


def test_settle_time_refuses_an_error_that_never_settles():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="outside"):
        bias_dco.settle_time(t, np.full(11, 2e-3), 1e-3)


def test_ring_error_weights_each_deviation_by_its_gain():
    vbn = np.array([0.351, 0.350])
    vbp = np.array([0.420, 0.422])
    vrest = np.array([0.300, 0.290])
    error = bias_dco.ring_error(vbn, vbp, vrest, (20e9, -40e9, 1e9), 4.8e9)
    assert error[0] == pytest.approx((20e9 * 1e-3 + 40e9 * 2e-3 + 1e9 * 10e-3) / 4.8e9)
    assert error[-1] == 0


def test_pushing_of_known_frequencies_in_both_directions():
    down, up = bias_dco.pushing((4.79e9, 4.80e9, 4.812e9))
    assert down == pytest.approx(0.2083, rel=1e-3)
    assert up == pytest.approx(0.25, rel=1e-3)
    down, up = bias_dco.pushing((4.812e9, 4.80e9, 4.79e9))
    assert down == pytest.approx(-0.25, rel=1e-3)
    assert up == pytest.approx(-0.2083, rel=1e-3)


def test_pushing_refuses_a_dead_run():
    with pytest.raises(ValueError, match="positive"):
        bias_dco.pushing((4.79e9, 0.0, 4.81e9))


def test_held_gains_take_each_step_against_the_window_before_it():
    windows = {
        "base": (4.80e9, {"vbn": 0.350, "vbp": 0.420, "vctrl": 0.300}),
        "vbn": (4.88e9, {"vbn": 0.354, "vbp": 0.420, "vctrl": 0.300}),
        "vbp": (4.72e9, {"vbn": 0.354, "vbp": 0.424, "vctrl": 0.300}),
        "vctrl": (4.73e9, {"vbn": 0.354, "vbp": 0.424, "vctrl": 0.310}),
    }
    vbn, vbp, vctrl = bias_dco.held_gains(windows)
    assert vbn == pytest.approx(20e9)
    assert vbp == pytest.approx(-40e9)
    assert vctrl == pytest.approx(1e9)
