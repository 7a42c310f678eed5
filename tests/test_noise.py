import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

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
    phases, sensitivity, period, residual = noise.kick_sensitivity(edges, kicks, 1.25e-15, clean, after)
    assert period == pytest.approx(208e-12)
    assert sensitivity * 1.25e-15 == pytest.approx(advances, abs=1e-16)
    assert residual < 1e-16
    # earlier kicks moved the edges ahead, so each kick lands that much later in its cycle
    ahead = np.concatenate([[0.0], np.cumsum(advances)[:-1]])
    assert phases == pytest.approx((np.arange(20) + 0.5) / 20 + ahead / 208e-12, abs=1e-6)


def test_kick_advances_under_a_drifting_period():
    # the period shortens by 0.01 ps a cycle, about what the bias leaves at ff after start-up
    advances = 0.3e-12 + 0.8e-12 * np.sin(2 * np.pi * (np.arange(20) + 0.5) / 20)
    edges, kicks, clean, after = kicked_edges(advances, drift=-0.01e-12)
    _, sensitivity, _, _ = noise.kick_sensitivity(edges, kicks, 1.25e-15, clean, after)
    assert sensitivity * 1.25e-15 == pytest.approx(advances, abs=0.01e-12)
    assert np.mean(sensitivity * 1.25e-15) == pytest.approx(0.3e-12, abs=0.005e-12)


def test_kick_fit_residual_shows_edges_that_are_not_periodic():
    edges, kicks, clean, after = kicked_edges(np.full(20, 0.5e-12))
    wander = 50e-15 * np.sin(np.arange(edges.size) * 2.1)
    _, _, _, residual = noise.kick_sensitivity(edges + wander, kicks, 1.25e-15, clean, after)
    assert 20e-15 < residual < 60e-15


def sine_ring(period=208e-12, stop=16e-9, step=0.5e-12):
    t = np.arange(0.0, stop, step)
    return t, 0.35 + 0.1 * np.sin(2 * np.pi * t / period)


def test_sensitivity_that_follows_the_slope_agrees():
    t, outp = sine_ring()
    kicks = (np.arange(20) * 3.05 + 2.3) * 208e-12
    slope = np.cos(2 * np.pi * (kicks - noise.KICK_EDGE - 0.5 * noise.SLOPE_WINDOW) / 208e-12)
    assert noise.slope_agreement(t, outp, kicks, 700 * slope) == pytest.approx(1.0, abs=1e-3)
    assert noise.slope_agreement(t, outp, kicks, -700 * slope) == pytest.approx(-1.0, abs=1e-3)


def test_sensitivity_half_a_cycle_late_disagrees():
    # an edge taken from the wrong polarity of the read-out puts every kick half a cycle off
    t, outp = sine_ring()
    kicks = (np.arange(20) * 3.05 + 2.3) * 208e-12
    late = np.cos(2 * np.pi * (kicks - noise.KICK_EDGE) / 208e-12 + np.pi)
    assert noise.slope_agreement(t, outp, kicks, late) < -0.9


def test_flat_sensitivity_has_no_agreement():
    t, outp = sine_ring()
    assert noise.slope_agreement(t, outp, [1e-9, 2e-9, 3e-9], np.full(3, 400.0)) == 0.0


def test_stopped_ring_fails():
    t = np.arange(0.0, 8e-9, 1e-12)
    waves = {"v(outp)": np.full_like(t, 0.4), "v(outn)": np.full_like(t, 0.38)}
    with pytest.raises(noise.NoiseError, match="stopped"):
        noise.rising_edges(t, waves)


def test_ring_that_dies_after_start_up_fails():
    t = np.arange(0.0, 8e-9, 1e-12)
    swing = 0.1 * np.sin(2 * np.pi * t / 208e-12) * np.exp(-t / 0.5e-9)
    waves = {"v(outp)": 0.4 + swing, "v(outn)": 0.4 - swing}
    with pytest.raises(noise.NoiseError, match="stopped"):
        noise.rising_edges(t, waves)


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


def held_state(scale=1.0):
    return {"p": {"n.x.n1": (scale * 1e-22, 2e-17), "n.x.n2": (0.0, 0.0)},
            "n": {"n.x.n1": (0.0, 0.0), "n.x.n2": (scale * 3e-22, 0.0)},
            "sum": {"n.x.n1": (scale * 1e-22, 2e-17), "n.x.n2": (scale * 3e-22, 0.0)}}


def test_held_results_of_sound_states():
    runs = [held_state(1 + k) for k in range(4)]
    assert noise.held_results(runs) is runs


def test_missing_held_state_fails():
    runs = [held_state(1 + k) for k in range(4)]
    runs[3] = None
    with pytest.raises(noise.NoiseError, match="no .noise result"):
        noise.held_results(runs)


def test_held_state_that_lost_a_device_fails():
    runs = [held_state(1 + k) for k in range(4)]
    del runs[2]["sum"]["n.x.n2"]
    with pytest.raises(noise.NoiseError, match="other devices"):
        noise.held_results(runs)


def test_silent_held_state_fails():
    runs = [held_state(1 + k) for k in range(4)]
    runs[1]["n"] = {"n.x.n1": (0.0, 0.0), "n.x.n2": (0.0, 0.0)}
    with pytest.raises(noise.NoiseError, match="no white noise into n"):
        noise.held_results(runs)


def test_repeated_held_state_fails():
    runs = [held_state(1.0), held_state(2.0), held_state(2.0), held_state(3.0)]
    with pytest.raises(noise.NoiseError, match="states 1 and 2"):
        noise.held_results(runs)


def raw_text(columns, frequencies=(0.98e6, 1.0e6, 1.02e6)):
    """An ASCII raw file as ngspice writes it, columns [(name, densities in V/sqrt(Hz))]."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [name for name, _ in columns]
    values = [list(frequencies), [1.0] * 3, [1.0] * 3] + [column for _, column in columns]
    lines = ["Title: held", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequencies)):
        lines.append(f" {point}\t{values[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in values[1:]]
    return "\n".join(lines) + "\n"


def test_held_spectra_are_split_by_read_out(tmp_path):
    # p at 0.98 MHz, n at 1 MHz and both at 1.02 MHz; the id named twice adds in power
    columns = [("onoise_n.x.n1", [9.0, 9.0, 9.0]), ("onoise_n.x.n1_id", [3e-11, 0.0, 3e-11]),
               ("onoise_n.x.n1_id", [4e-11, 0.0, 4e-11]), ("onoise_n.x.n1_1overf", [2e-9, 0.0, 2e-9]),
               ("onoise_n.x.n2_rd", [0.0, 1e-11, 1e-11])]
    path = tmp_path / "0.raw"
    path.write_text(raw_text(columns))
    found = noise.read_held(path)
    assert found["p"]["n.x.n1"] == pytest.approx((25e-22, 4e-18 * 0.98e6))
    assert found["n"]["n.x.n1"] == (0.0, 0.0)
    assert found["n"]["n.x.n2"] == pytest.approx((1e-22, 0.0))
    assert found["sum"]["n.x.n1"] == pytest.approx((25e-22, 4e-18 * 1.02e6))
    assert set(found["p"]) == {"n.x.n1", "n.x.n2"}


@pytest.mark.parametrize("fault", ["frequencies", "cut", "unknown", "negative", "missing"])
def test_broken_held_spectra_fail(tmp_path, fault):
    columns = [("onoise_n.x.n1_id", [3e-11, 0.0, 3e-11]),
               ("onoise_n.x.n2_rd", [0.0, -1e-11 if fault == "negative" else 1e-11, 1e-11])]
    if fault == "unknown":
        columns.append(("onoise_n.x.n1_top", [1e-11] * 3))
    text = raw_text(columns, (1e5, 1e6, 1e7) if fault == "frequencies" else (0.98e6, 1.0e6, 1.02e6))
    path = tmp_path / "0.raw"
    if fault == "cut":
        text = text[:len(text) - 30]
    if fault != "missing":
        path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_held(path)


def test_read_out_resonators_sit_on_their_frequencies():
    lines = noise.readout_lines().splitlines()
    for output, frequency in noise.READOUT_HZ.items():
        inductance = float(next(line for line in lines if line.startswith(f"ltank_{output} ")).split()[-1])
        capacitance = float(next(line for line in lines if line.startswith(f"ctank_{output} ")).split()[-1])
        assert 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) == pytest.approx(frequency, rel=1e-8)
        assert math.sqrt(capacitance / inductance) == pytest.approx(noise.READOUT_Q, rel=1e-8)
    assert lines[-1] == "bread readout 0 v=v(tank_p)+v(tank_n)+v(tank_sum)"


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


@pytest.mark.parametrize("corner, steps", [(-40, 27), (25, 1), (125, 40), (0, 11)])
def test_temperature_sweep_ends_on_the_corner(corner, steps):
    words = noise.temperature_sweep(corner).split()
    start, stop, step = (float(word) for word in words[2:])
    assert words[:2] == ["dc", "temp"] and start == 27 and stop == corner
    assert abs(step) <= 2.5 and step * (corner - 27) > 0
    assert round((corner - 27) / step) == steps
    last = 27 + steps * step
    assert abs(last - corner) < 1e-4 and abs(last - 27) <= abs(corner - 27)


def sweep_raw(columns, temps=(27.0, -6.5, -40.0)):
    """An ASCII raw file of a DC sweep of temperature, columns [(name, kind, values)]."""
    variables = [("temp-sweep", "temp-sweep", list(temps))] + columns
    lines = ["Title: held", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(temps)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(variables)]
    lines.append("Values:")
    for point in range(len(temps)):
        lines.append(f" {point}\t{variables[0][2][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, _, values in variables[1:]]
    return "\n".join(lines) + "\n"


SWEEP_COLUMNS = [("v(vctrl)", "voltage", [0.30, 0.31, 0.32]), ("v(xdco.xbias.pbias)", "voltage", [0.5, 0.45, 0.4]),
                 ("v(outp)", "voltage", [0.6, 0.6, 0.6]), ("v(n.xdco.xfine0.n1#t)", "voltage", [0.0, 0.0, 0.0]),
                 ("i(vsupply)", "current", [-1e-3, -2e-3, -3e-3])]


def test_nodeset_from_the_last_point_of_the_sweep(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(sweep_raw(SWEEP_COLUMNS))
    lines = noise.nodeset_lines(path, -40, ["outp", "outn"]).splitlines()
    assert lines == [".nodeset v(vctrl)=0.32", ".nodeset v(xdco.xbias.pbias)=0.4"]


@pytest.mark.parametrize("fault", ["missing", "cut", "short", "nan", "held", "frequency"])
def test_broken_sweep_fails(tmp_path, fault):
    columns = [list(column) for column in SWEEP_COLUMNS]
    temps = (27.0, -6.5, -37.45) if fault == "short" else (27.0, -6.5, -40.0)
    if fault == "nan":
        columns[1][2] = [0.5, 0.45, math.nan]
    text = sweep_raw([tuple(column) for column in columns], temps)
    if fault == "frequency":
        text = text.replace("temp-sweep\ttemp-sweep", "frequency\tfrequency")
    if fault == "cut":
        text = text[:len(text) - 30]
    path = tmp_path / "sweep.raw"
    if fault != "missing":
        path.write_text(text)
    held = ["outp", "vctrl", "xdco.xbias.pbias"] if fault == "held" else ["outp"]
    with pytest.raises(noise.NoiseError):
        noise.nodeset_lines(path, -40, held)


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
            "icp_a": [20e-6 * code for code in range(32)], "probe_up_a": 10e-6, "probe_dn_a": 10e-6, "r_ohm": 10e3,
            "c_vctrl_f": 115e-15, "vdd": 0.7, "temp": 25.0}


def measured(white):
    phases = (np.arange(20) + 0.5) / 20
    return {"period_s": 1 / 4.8e9, "phases": phases, "sensitivity_s_per_c": 700 * np.cos(2 * np.pi * phases),
            "state_phases": phases,
            "held": [{"p": {"d": (white, 0.0)}, "n": {}, "sum": {"d": (white, 0.0)}} for _ in phases],
            "bias": {"frequency_hz": np.geomspace(1e3, 1e9, 31), "fm_hz2_per_hz": np.full(31, 1e2), "share": {}},
            "pump": {"d": (1e-22, 0.0)}, "pump_code": 8, "supply_a": 3e-3 / 0.7, "vdd": 0.7, "corner": "tt",
            "gain_vbn_hz_per_v": 20e9, "gain_vbp_hz_per_v": -30e9, "step_limit_s": 2e-12,
            "kick_residual_s": 20e-15, "kick_slope_agreement": 0.8, "drift_ppm_per_ns": 0.5, "table_frequency_hz": 4.8e9, "dither_step_hz": 3e6,
            "drift_window_s": 14e-9, "seconds": {}}


def test_estimate_of_a_plausible_ring(tmp_path):
    # 0.5 (4800)^2 5 (700^2 2.2e-22 / 2) = 3.1e-9, about -85 dBc/Hz at 1 MHz, FOM near -154 at 3 mW
    figures = noise.estimate(corner_table(), measured(2.2e-22), tmp_path)
    assert figures["dco_pn_1mhz_dbc"] == pytest.approx(-85.1, abs=0.1)
    assert -155 < figures["ring_fom_dbc_hz"] < -153
    parts = [figures[f"jitter_{name}_ps"] for name in noise.NAMES]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-6)
    assert figures["noise_kick_gap"] == pytest.approx(0.05)
    assert figures["noise_halves_db"] == pytest.approx(0.0, abs=0.01)
    assert (tmp_path / "noise.json").is_file()


def test_poorer_ring_gives_a_larger_figure(tmp_path):
    good = noise.estimate(corner_table(), measured(2.2e-22), tmp_path)
    poor = noise.estimate(corner_table(), measured(2.2e-20), tmp_path)
    assert poor["ring_fom_dbc_hz"] == pytest.approx(good["ring_fom_dbc_hz"] + 20, abs=0.01)
    assert poor["jitter_ps"] > 2 * good["jitter_ps"]


def test_ring_beyond_the_bound_is_refused(tmp_path):
    with pytest.raises(noise.EstimateRefused, match="beyond the bound"):
        noise.estimate(corner_table(), measured(2.2e-25), tmp_path)


@pytest.mark.parametrize("celsius, bound", [(-40, -166.27), (25, -165.20), (125, -163.95)])
def test_bound_of_a_ring_follows_kt(celsius, bound):
    assert noise.fom_bound(celsius + 273.15) == pytest.approx(bound, abs=0.02)


def test_same_ring_passes_cold_and_is_refused_hot(tmp_path):
    # a figure of merit of -165.1 dBc/Hz lies inside the bound at -40 C and beyond it at 125 C
    fom = noise.estimate(corner_table(), measured(2.2e-22), tmp_path)["ring_fom_dbc_hz"]
    white = 2.2e-22 * 10 ** ((-165.1 - fom) / 10)
    cold = noise.estimate(dict(corner_table(), temp=-40.0), measured(white), tmp_path)
    assert cold["ring_fom_dbc_hz"] == pytest.approx(-165.1, abs=0.01)
    assert cold["ring_fom_bound_dbc_hz"] == pytest.approx(-166.27, abs=0.02)
    with pytest.raises(noise.EstimateRefused, match="beyond the bound"):
        noise.estimate(dict(corner_table(), temp=125.0), measured(white), tmp_path)


def test_bound_of_no_temperature_fails():
    with pytest.raises(noise.NoiseError):
        noise.fom_bound(0.0)


# Flicker

def test_flicker_corner_of_the_ring():
    ring = ({"a": 3e-22, "b": 1e-22}, {"a": 2e-18, "b": 6e-18})
    assert noise.flicker_corner(ring) == pytest.approx(2e4)
    with pytest.raises(noise.NoiseError):
        noise.flicker_corner(({"a": 0.0}, {"a": 1e-18}))


def test_assumed_corner_scales_the_flicker_and_keeps_the_shares():
    ring = ({"a": 3e-22, "b": 1e-22}, {"a": 2e-18, "b": 6e-18})
    white, flicker = noise.with_corner(ring, 3e6)
    assert white == ring[0]
    assert noise.flicker_corner((white, flicker)) == pytest.approx(3e6)
    assert flicker["b"] == pytest.approx(3 * flicker["a"])


def test_assumed_corner_without_flicker_follows_the_white_noise():
    white, flicker = noise.with_corner(({"a": 3e-22, "b": 1e-22}, {"a": 0.0, "b": 0.0}), 1e6)
    assert flicker == pytest.approx({"a": 3e-16, "b": 1e-16})


def test_assumed_flicker_raises_the_jitter_and_the_detector_jitter(tmp_path):
    found = measured(2.2e-22)
    for state in found["held"]:
        for output in ("p", "sum"):
            state[output] = {"d": (2.2e-22, 2.2e-22 * 2e4)}
    # a sensitivity with a mean, so the flicker reaches the phase
    found["sensitivity_s_per_c"] = 700 * (0.3 + np.cos(2 * np.pi * found["phases"]))
    figures = noise.estimate(corner_table(), found, tmp_path)
    # flicker (0.3 h0)^2 K over white (0.3^2 + 1/2) h0^2 W
    assert figures["ring_flicker_corner_khz"] == pytest.approx(0.09 / 0.59 * 20, rel=0.01)
    assert figures["jitter_flicker3mhz_ps"] > 1.1 * figures["jitter_ps"]
    assert figures["jitter_flicker3mhz_dco_ps"] > figures["jitter_dco_ps"]
    assert figures["detector_jitter_high_ps"] > figures["detector_jitter_low_ps"]
    lines = "\n".join(noise.statements(figures))
    assert "NOIA 6.25e39" in lines and "assumes a ring 1/f^3 corner of 3 MHz" in lines


# Drift of the ring over the kick run

def edges_of(frequency, drift_ppm_per_ns, stop=20e-9):
    """Rising edges of a ring whose frequency moves linearly in time."""
    t = np.linspace(0, stop, 400001)
    rate = frequency * (1 + drift_ppm_per_ns * 1e-6 * t / 1e-9)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


@pytest.mark.parametrize("drift", [100.0, -40.0])
def test_ring_drift_known_answer(drift):
    found, span = noise.ring_drift(edges_of(5e9, drift), (1e-9, 4e-9), (15e-9, 18e-9))
    assert found == pytest.approx(drift, rel=0.02)
    assert span == pytest.approx(14e-9, rel=0.01)


def test_ring_drift_without_edges_fails():
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.ring_drift(edges_of(5e9, 0.0, stop=10e-9), (1e-9, 4e-9), (15e-9, 18e-9))
    with pytest.raises(noise.NoiseError):
        noise.ring_drift(edges_of(5e9, 0.0), (15e-9, 18e-9), (1e-9, 4e-9))


def test_largest_gap_wraps_and_ignores_order():
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)
    assert noise.largest_gap([0.3, 0.5, 0.7]) == pytest.approx(0.6)
    assert noise.largest_gap([1.3, 0.4, 0.8]) == pytest.approx(0.5)


@pytest.mark.parametrize("broken", [6, 7])
def test_one_broken_held_state_fails_the_halves(tmp_path, broken):
    found = measured(2.2e-22)
    found["held"][broken] = {"p": {"d": (2.2e-20, 0.0)}, "n": {}, "sum": {"d": (2.2e-20, 0.0)}}
    sign = 1 if broken % 2 else -1
    assert sign * noise.halves_db(found, 4.8e9) > 3
    with pytest.raises(noise.EstimateRefused, match="not converged"):
        noise.estimate(corner_table(), found, tmp_path)


@pytest.mark.parametrize("agreement, words", [(-0.8, "wrong sign"), (0.1, "does not follow")])
def test_sensitivity_against_the_slope_is_refused(tmp_path, agreement, words):
    found = measured(2.2e-22)
    found["kick_slope_agreement"] = agreement
    with pytest.raises(noise.EstimateRefused, match=words):
        noise.estimate(corner_table(), found, tmp_path)


@pytest.mark.parametrize("name, value, words", [("kick_residual_s", 300e-15, "unfitted"),
                                                ("period_s", float("nan"), "not finite"),
                                                ("supply_a", float("inf"), "not finite"),
                                                ("period_s", -1 / 4.8e9, "no period")])
def test_broken_kick_run_is_refused(tmp_path, name, value, words):
    found = measured(2.2e-22)
    found[name] = value
    with pytest.raises(noise.EstimateRefused, match=words):
        noise.estimate(corner_table(), found, tmp_path)


def test_kicks_over_half_a_cycle_are_refused(tmp_path):
    found = measured(2.2e-22)
    found["phases"] = 0.5 * found["phases"]
    with pytest.raises(noise.EstimateRefused, match="without a sensitivity"):
        noise.estimate(corner_table(), found, tmp_path)


def test_zero_sensitivity_is_refused(tmp_path):
    found = measured(2.2e-22)
    found["sensitivity_s_per_c"] = np.zeros(20)
    with pytest.raises(noise.EstimateRefused, match="no period, supply current or sensitivity"):
        noise.estimate(corner_table(), found, tmp_path)


def test_nan_in_a_held_state_is_refused(tmp_path):
    found = measured(2.2e-22)
    found["held"][3]["n"] = {"d": (float("nan"), 0.0)}
    with pytest.raises(noise.EstimateRefused, match="not finite"):
        noise.estimate(corner_table(), found, tmp_path)


def test_too_few_held_states_are_refused(tmp_path):
    found = measured(2.2e-22)
    found["held"], found["state_phases"] = found["held"][:3], found["state_phases"][:3]
    with pytest.raises(noise.EstimateRefused, match="held states"):
        noise.estimate(corner_table(), found, tmp_path)


def test_silent_ring_is_refused(tmp_path):
    with pytest.raises(noise.EstimateRefused, match="no phase noise"):
        noise.estimate(corner_table(), measured(0.0), tmp_path)


def test_silent_pump_is_refused(tmp_path):
    found = measured(2.2e-22)
    found["pump"] = {"d": (0.0, 0.0)}
    with pytest.raises(noise.EstimateRefused, match="pump"):
        noise.estimate(corner_table(), found, tmp_path)


def test_silent_bias_is_refused(tmp_path):
    found = measured(2.2e-22)
    found["bias"]["fm_hz2_per_hz"] = np.zeros(31)
    with pytest.raises(noise.EstimateRefused, match="bias"):
        noise.estimate(corner_table(), found, tmp_path)


# Held-bias gains

@pytest.mark.parametrize("drift", [0.0, -800.0])
def test_bias_gains_with_the_ring_drifting(drift):
    # vbn steps 3 mV at 10 ns and vbp 3 mV at 12 ns, on a ring that drifts by drift ppm/ns
    gain_n, gain_p = 12e9, -35e9
    t = np.linspace(0, 14e-9, 280001)
    vbn = 0.35 + 3e-3 * (t > 10e-9)
    vbp = 0.41 + 3e-3 * (t > 12e-9)
    rate = 5e9 * (1 + drift * 1e-6 * (t - 1.5e-9) / 1e-9) + gain_n * (vbn - 0.35) + gain_p * (vbp - 0.41)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    waves = {"v(ring_vbn)": vbn, "v(ring_vbp)": vbp}
    windows = {"nets": ("ring_vbn", "ring_vbp"), "spans": [(1e-9, 2e-9), (10.6e-9, 11.6e-9), (12.6e-9, 13.6e-9)]}
    found_n, found_p, _ = noise.bias_gains(t, waves, edges, windows, drift * 1e-6 / 1e-9)
    assert found_n == pytest.approx(gain_n, rel=0.03)
    assert found_p == pytest.approx(gain_p, rel=0.03)


# Dither step

def test_dither_step_known_answer():
    plain = edges_of(5e9, 0.0)
    dithered = edges_of(5.004e9, 0.0)
    assert noise.dither_step(plain, dithered, 1e-9) == pytest.approx(4e6, rel=0.01)


def test_dither_step_survives_a_common_drift():
    # over 1 to 8 ns the drift scales both frequencies by about 1 - 800e-6 * 4.5 alike
    plain = edges_of(5e9, -800.0, stop=8e-9)
    dithered = edges_of(5.004e9, -800.0, stop=8e-9)
    assert noise.dither_step(plain, dithered, 1e-9) == pytest.approx(4e6 * (1 - 800e-6 * 4.5), rel=0.01)


def test_dither_that_lowers_the_frequency_fails():
    with pytest.raises(noise.NoiseError, match="raise the frequency"):
        noise.dither_step(edges_of(5.004e9, 0.0), edges_of(5e9, 0.0), 1e-9)


def test_measured_dither_step_sets_the_dither_term(tmp_path):
    small = noise.estimate(corner_table(), measured(2.2e-22), tmp_path)
    found = measured(2.2e-22)
    found["dither_step_hz"] = 6e6
    large = noise.estimate(corner_table(), found, tmp_path)
    assert large["jitter_dither_ps"] == pytest.approx(2 * small["jitter_dither_ps"], rel=0.05)
    assert large["dither_step_mhz"] == pytest.approx(6.0)
    assert large["dither_step_table_mhz"] == pytest.approx(3.0)


# Noise runs stored in a corner table

def test_stored_runs_give_the_same_estimate(tmp_path):
    found = measured(2.2e-22)
    found["bias"]["share"] = {("xbias.n1", "id"): 2e-3, ("xbias.n2", "1overf"): 1e-3}
    found["states"] = [{"outp": 0.3}]
    runs = json.loads(json.dumps(noise.stored(found)))
    assert "states" not in runs
    direct = noise.estimate(corner_table(), found, tmp_path / "direct")
    again = noise.estimate(corner_table(), noise.restored(runs), tmp_path / "again")
    assert again == direct
    assert (tmp_path / "direct" / "noise.json").read_text() == (tmp_path / "again" / "noise.json").read_text()


def test_stored_runs_lacking_a_key_fail():
    runs = noise.stored(measured(2.2e-22))
    del runs["held"]
    with pytest.raises(noise.NoiseError, match="lack held"):
        noise.restored(runs)


def test_garbled_stored_runs_fail():
    runs = noise.stored(measured(2.2e-22))
    runs["pump"] = {"d": [1e-22]}
    with pytest.raises(noise.NoiseError):
        noise.restored(runs)
    runs = noise.stored(measured(2.2e-22))
    runs["bias"]["share"] = [["only one field"]]
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.restored(runs)


def test_runs_missing_a_key_are_not_stored():
    found = measured(2.2e-22)
    del found["pump"]
    with pytest.raises(noise.NoiseError, match="lack pump"):
        noise.stored(found)


# Pump noise deck

PUMP_CELL = ".subckt charge_pump up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd vss\n.ends\n"


class Stopped(Exception):
    pass


def pump_deck(tmp_path, monkeypatch, cell, code=6):
    (tmp_path / "cells.sp").write_text(cell)
    (tmp_path / "header.sp").write_text(".param vdd=0.7\n")
    setup = SimpleNamespace(netlists=[tmp_path / "cells.sp"], header=tmp_path / "header.sp")
    run = SimpleNamespace(folder=tmp_path, seconds={}, setup=setup)
    decks = []

    def caught(deck, folder, name):
        decks.append(deck)
        raise Stopped

    monkeypatch.setattr(noise.spice, "run", caught)
    with pytest.raises(Stopped):
        noise.pump_noise(run, {"vrest_v": 0.39}, code)
    return decks[0]


def test_pump_noise_holds_both_switches_on_and_the_probe_off(tmp_path, monkeypatch):
    deck = pump_deck(tmp_path, monkeypatch, PUMP_CELL)
    for line in ("vup up 0 {1*vdd}", "vdn dn 0 {1*vdd}", "ven en 0 {1*vdd}", "vprobe probe 0 {0*vdd}",
                 "vicp0 icp0 0 {0*vdd}", "vicp1 icp1 0 {1*vdd}", "vicp2 icp2 0 {1*vdd}", "vicp3 icp3 0 {0*vdd}",
                 "xpump up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd vss charge_pump"):
        assert line in deck.splitlines()


def test_pump_noise_with_a_port_it_cannot_drive_fails(tmp_path, monkeypatch):
    with pytest.raises(noise.NoiseError, match="port trim"):
        pump_deck(tmp_path, monkeypatch, PUMP_CELL.replace(" probe ", " probe trim "))
