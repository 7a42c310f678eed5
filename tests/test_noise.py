import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import linear  # noqa: E402
import noise  # noqa: E402

STAGE = """.subckt ring_stage inp inn outp outn vbn vbp vdd vss
N1 tail vbn vss vss nmos_lvt l=42n nfin=128
.ends
"""


def dco_text(stages=5, odd_bias=False):
    lines = [".subckt dco vctrl vrest range0 range1 dither", "+ outp outn vdd vss", "xbias vbn vbp vrest vdd vss ring_bias"]
    names = [("outp", "outn"), ("ring1p", "ring1n"), ("ring2p", "ring2n"), ("ring3p", "ring3n"), ("ring4p", "ring4n")]
    for k in range(stages):
        (inp, inn), (outp, outn) = names[k], names[(k + 1) % 5]
        bias = "vbx" if odd_bias and k == 2 else "vbn"
        lines.append(f"xstage{k + 1} {inp} {inn} {outp} {outn} {bias} vbp vdd vss ring_stage")
    return "\n".join(lines + [".ends dco"]) + "\n"


# Integration

def test_white_integration_against_closed_form():
    frequencies = noise.grid((10e3, 100e6))
    assert noise.integrate(frequencies, np.full_like(frequencies, 4e-30)) == pytest.approx(
        math.sqrt(4e-30 * (100e6 - 10e3)), rel=1e-6)


def test_falling_density_against_closed_form():
    frequencies = noise.grid((10e3, 100e6))
    exact = math.sqrt(1e-20 * (1 / 10e3 - 1 / 100e6))
    assert noise.integrate(frequencies, 1e-20 / frequencies ** 2) == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("density", [[1.0, float("nan"), 1.0], [1.0, -1.0, 1.0]])
def test_garbled_density_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0, 3.0], density)


def test_reference_floor_through_a_wide_loop():
    # a loop far wider than the band passes the reference floor whole: 2 L / (2 pi f_ref)^2 over the band
    loop = linear.Loop(f_ref=300e6, n=16, kvp=1e9, icp=0.9 * 16 * 300e6 / (1e9 * 1e4), r=1e4, c=1e-18,
                       step_hz=1e-6, jitter_s=1e-12)
    zero = lambda f: np.zeros_like(f)  # noqa: E731
    sources = noise.Sources(dco=zero, bias=zero, resistor=zero, pump=zero,
                            reference=lambda f: np.full_like(f, 2e-15 / (2 * math.pi * 300e6) ** 2),
                            divider=zero, sign_variance=0.0, dither_variance=0.0)
    each, _, _ = noise.budget(loop, sources, band=(10e3, 1e6))
    expected = math.sqrt(2e-15 * (1e6 - 10e3)) / (2 * math.pi * 300e6)
    assert each["reference"] == pytest.approx(expected, rel=0.01)
    assert each["total"] == pytest.approx(each["reference"])


# Phase noise from the impulse sensitivity

def test_white_sum_of_one_device():
    # h = h0 cos(2 pi x) on outp and white noise W into outp alone: mean of h^2 W is h0^2 W / 2
    phases = (np.arange(40) + 0.5) / 40
    h0, white = 2e2, 1e-22
    held = [{"p": {"d": (white, 0.0)}, "n": {}, "sum": {"d": (white, 0.0)}} for _ in phases]
    sums = noise.ring_sums(phases, h0 * np.cos(2 * np.pi * phases), phases, held)
    assert sums[0]["d"] == pytest.approx(h0 ** 2 * white / 2, rel=0.01)
    assert sums[1]["d"] == pytest.approx(0.0, abs=1e-12 * h0 ** 2 * white)


def test_flicker_takes_the_mean_of_the_sensitivity():
    phases = (np.arange(40) + 0.5) / 40
    h0, coefficient = 2e2, 1e-17
    held = [{"p": {"d": (0.0, coefficient)}, "n": {}, "sum": {"d": (0.0, coefficient)}} for _ in phases]
    sums = noise.ring_sums(phases, h0 * (0.3 + np.cos(2 * np.pi * phases)), phases, held)
    assert sums[1]["d"] == pytest.approx((0.3 * h0) ** 2 * coefficient, rel=0.01)


@pytest.mark.parametrize("correlated", [True, False])
def test_shared_device_uses_its_correlation(correlated):
    # outn sees h(x - 1/2) = -h(x) for h = cos; a source into both outputs alike cancels, opposite doubles
    phases = (np.arange(40) + 0.5) / 40
    white = 1e-22
    both = 4 * white if correlated else 0.0
    held = [{"p": {"d": (white, 0.0)}, "n": {"d": (white, 0.0)}, "sum": {"d": (both, 0.0)}} for _ in phases]
    sums = noise.ring_sums(phases, np.cos(2 * np.pi * phases), phases, held)
    expected = 0.0 if correlated else 4 * white * 0.5
    assert sums[0]["d"] == pytest.approx(expected, abs=1e-3 * white)


def test_ring_phase_noise_scales_with_offset_squared():
    first, second = noise.ring_phase_noise(4.8e9, {"d": 1e-3}, {"d": 0.0}, [1e6, 2e6])
    assert first == pytest.approx(0.5 * 4800 ** 2 * 5 * 1e-3)
    assert first / second == pytest.approx(4.0)


def test_fm_noise_and_figure_of_merit():
    frequency = np.geomspace(1e3, 1e9, 31)
    assert noise.fm_phase_noise(frequency, np.full(31, 50.0), 1e6) == pytest.approx(50.0 / 2e12)
    assert noise.figure_of_merit(-100.0, 4.8e9, 1e6, 1e-3) == pytest.approx(-100 - 20 * math.log10(4800))
    with pytest.raises(noise.NoiseError):
        noise.fm_phase_noise(frequency, np.full(31, 50.0), 1e10)


# Kicks

def kicked_edges(advances, period=208e-12, clean=12, spacing=3, after=8, drift=0.0):
    """Edges of a ring whose period drifts by drift (s) a period, advanced by each kick."""
    count = len(advances)
    kicks = [(clean + 1 + k * spacing + (k + 0.5) / count) * period for k in range(count)]
    index = np.arange(clean + 1 + spacing * count + after + 4)
    edges = index * period + 0.5 * drift * index ** 2
    for when, advance in zip(kicks, advances):
        edges[edges > when] -= advance
    last = kicks[-1] + (spacing + 0.5) * period
    return edges, np.array(kicks), (0.0, kicks[0]), (last, last + after * period)


def test_kick_advances_and_phases_are_recovered():
    advances = np.linspace(-1.2e-12, 1.4e-12, 20)
    edges, kicks, clean, after = kicked_edges(advances)
    phases, sensitivity, period = noise.kick_sensitivity(edges, kicks, 1.25e-15, clean, after)
    assert period == pytest.approx(208e-12)
    assert sensitivity * 1.25e-15 == pytest.approx(advances, abs=1e-16)
    # earlier kicks moved the edges ahead, so each kick lands that much later in its cycle
    ahead = np.concatenate([[0.0], np.cumsum(advances)[:-1]])
    assert phases == pytest.approx((np.arange(20) + 0.5) / 20 + ahead / 208e-12, abs=1e-6)


def test_kick_advances_under_a_drifting_period():
    # the period shortens by 0.01 ps a cycle, about what the bias leaves at ff after start-up
    advances = 0.3e-12 + 0.8e-12 * np.sin(2 * np.pi * (np.arange(20) + 0.5) / 20)
    edges, kicks, clean, after = kicked_edges(advances, drift=-0.01e-12)
    _, sensitivity, _ = noise.kick_sensitivity(edges, kicks, 1.25e-15, clean, after)
    assert sensitivity * 1.25e-15 == pytest.approx(advances, abs=0.01e-12)
    assert np.mean(sensitivity * 1.25e-15) == pytest.approx(0.3e-12, abs=0.005e-12)


def test_kick_run_without_clean_window_fails():
    edges, kicks, _, after = kicked_edges(np.zeros(20), clean=4)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(edges, kicks, 1.25e-15, (0.0, kicks[0]), after)


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 1.0]) == pytest.approx([2.0, 2.0, 2.0])


# Netlists and logs

def test_probe_brings_out_the_ring():
    found = noise.probe(dco_text(), STAGE)
    assert found.ports[-12:] == ["ring1p", "ring1n", "ring2p", "ring2n", "ring3p", "ring3n", "ring4p", "ring4n",
                                 "vbn", "vbp", "ring_vbn", "ring_vbp"]
    # the stages take their bias through the series sources, the bias keeps its own nets
    assert "xstage1 outp outn ring1p ring1n ring_vbn ring_vbp vdd vss ring_stage" in found.text
    assert "xbias vbn vbp vrest vdd vss ring_bias" in found.text
    assert "vstep_vbn ring_vbn vbn dc 0" in noise.instance(found)
    assert set(found.ring) == {"outp", "outn", "ring1p", "ring1n", "ring2p", "ring2n", "ring3p", "ring3n",
                               "ring4p", "ring4n"}
    assert found.text.startswith(".subckt dco_probe vctrl vrest range0 range1 dither outp outn vdd vss ring")


@pytest.mark.parametrize("text", [dco_text(stages=4), dco_text(odd_bias=True), "* no dco here\n"])
def test_probe_of_a_wrong_dco_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.probe(text, STAGE)


def test_unknown_dco_port_fails():
    with pytest.raises(noise.NoiseError):
        noise.code_sources(["vctrl", "trim0", "vdd"], {"range": 3, "coarse": 24, "fine": 48}, False)


def test_noise_totals_are_read_and_added_in_power():
    text = ("onoise_total = 5.0e-07\nonoise_total_n.xdco.xstage5.n1_id = 0.000000e+00\n"
            "onoise_total_n.xdco.xstage5.n1_id = 3.0e-07\nonoise_total_n.xdco.xstage5.n1_1overf = 4.0e-07\n"
            "inoise_total_n.xdco.xstage5.n1_id = 9.0\n")
    found = noise.contributions(text)
    assert found == {("n.xdco.xstage5.n1", "id"): pytest.approx(3e-7), ("n.xdco.xstage5.n1", "1overf"): 4e-7}
    white, flicker = noise.white_flicker(found, band=(1e5, 1e7))["n.xdco.xstage5.n1"]
    assert white == pytest.approx(9e-14 / (1e7 - 1e5))
    assert flicker == pytest.approx(16e-14 / math.log(100))


@pytest.mark.parametrize("line", ["onoise_total_n.x.n1_id = nan", "onoise_total_n.x.n1_id = -1e-9",
                                  "onoise_total_n.x.n1_id = 1e-9e"])
def test_garbled_totals_fail(line):
    with pytest.raises(noise.NoiseError):
        noise.contributions(line + "\n")


def test_missing_or_empty_totals_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_totals(tmp_path, ["0_p"])
    (tmp_path / "0_p.txt").write_text("onoise_total = 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_totals(tmp_path, ["0_p"])


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    rows = "\n".join(f"{f:.6e} {1e-3:.6e}" for f in np.geomspace(1e3, 1e9, 31))
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")
    frequency, density = noise.read_spectrum(path)
    assert frequency.size == 31 and density[0] == pytest.approx(1e-3)
    path.write_text("frequency onoise_spectrum\n1e3 1e-3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


# Source densities

def test_resistor_and_pump_densities():
    loop = linear.Loop(f_ref=300e6, n=16, kvp=1e9, icp=100e-6, r=10e3, c=1e-18, step_hz=3e6, jitter_s=1e-12)
    table = {"temp": 25.0, "vdd": 0.7}
    ring = ({"d": 0.0}, {"d": 0.0})
    bias = {"frequency_hz": np.geomspace(1e3, 1e9, 31), "fm_hz2_per_hz": np.ones(31)}
    densities = noise.sources(table, loop, ring, bias, {"d": (1e-22, 0.0)}, 4.8e9)
    thermal = 4 * 1.380649e-23 * 298.15
    assert densities.resistor(np.array([1e6]))[0] == pytest.approx(1e18 * thermal * 1e4 / 2e12, rel=1e-6)
    duty = 66e-12 * 300e6
    assert densities.pump(np.array([1e6]))[0] == pytest.approx(1e18 * 1e-22 * duty * 1e8 / 2e12, rel=1e-6)
    assert densities.dither_variance == pytest.approx((3e6 / (300e6 * 4.8e9)) ** 2 / 12)


def corner_table():
    bands = [[[4.666e9 * 1.3 ** (r - 3) * (1 + 0.03 * (c - 24)), 4.666e9 * 1.3 ** (r - 3) * (1 + 0.03 * (c - 24)) * 1.08]
              for c in range(32)] for r in range(4)]
    return {"f_ref_hz": 300e6, "bands": bands, "fine_step_hz": 3e6, "dither_step_hz": 3e6, "kvp_hz_per_v": 0.8e9,
            "icp_a": [20e-6 * code for code in range(32)], "r_ohm": 10e3, "c_vctrl_f": 115e-15, "vdd": 0.7,
            "temp": 25.0}


def measured(white):
    phases = (np.arange(20) + 0.5) / 20
    return {"period_s": 1 / 4.8e9, "phases": phases, "sensitivity_s_per_c": 700 * np.cos(2 * np.pi * phases),
            "state_phases": phases,
            "held": [{"p": {"d": (white, 0.0)}, "n": {}, "sum": {"d": (white, 0.0)}} for _ in phases],
            "bias": {"frequency_hz": np.geomspace(1e3, 1e9, 31), "fm_hz2_per_hz": np.full(31, 1e2), "share": {}},
            "pump": {"d": (1e-22, 0.0)}, "pump_code": 8, "supply_a": 3e-3 / 0.7, "vdd": 0.7, "corner": "tt",
            "gain_vbn_hz_per_v": 20e9, "gain_vbp_hz_per_v": -30e9, "step_limit_s": 2e-12,
            "seconds": {}}


def test_estimate_of_a_plausible_ring(tmp_path):
    # 0.5 (4800)^2 5 (700^2 2.2e-22 / 2) = 3.1e-9, about -85 dBc/Hz at 1 MHz, FOM near -154 at 3 mW
    figures = noise.estimate(corner_table(), measured(2.2e-22), tmp_path)
    assert figures["dco_pn_1mhz_dbc"] == pytest.approx(-85.1, abs=0.1)
    assert -155 < figures["dco_fom_dbc"] < -153
    parts = [figures[f"jitter_{name}_ps"] for name in noise.NAMES]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-6)
    assert (tmp_path / "noise.json").is_file()


def test_estimate_refuses_an_implausible_ring(tmp_path):
    with pytest.raises(noise.NoiseError, match="figure of merit"):
        noise.estimate(corner_table(), measured(2.2e-20), tmp_path)
