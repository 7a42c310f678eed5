"""Pure parts of the DCO code search: decisions, interpolation and failed runs."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_codes  # noqa: E402


def ring(folder, frequency, stop=12e-9, step=1e-12, amplitude=0.3, log="Doing analysis at TEMP = 25\n"):
    t = np.arange(0.0, stop, step)
    diff = amplitude * np.sin(2 * np.pi * frequency * t)
    rows = ["time diff v(vrest) supply"]
    rows += [f"{a:.6e} {b:.6e} 0.4 2.5e-3" for a, b in zip(t, diff)]
    Path(folder, "dco_run.txt").write_text("\n".join(rows) + "\n")
    Path(folder, "dco_run.log").write_text(log)


def test_range_nearest_on_log_scale():
    assert dco_codes.pick_range(4.8e9, [3.0e9, 3.9e9, 4.5e9, 5.4e9]) == 2
    assert dco_codes.pick_range(2.0e9, [3.0e9, 3.9e9, 4.5e9, 5.4e9]) == 0


def test_bisection_keeps_target_bracketed():
    assert dco_codes.bisect_step(0, 16, 3.0e9, 3.5e9) == (8, 16)
    assert dco_codes.bisect_step(0, 16, 4.0e9, 3.5e9) == (0, 8)


def test_fine_interpolation_is_linear_in_period():
    f_low, f_high = 4.6e9, 5.0e9
    slope = (1 / f_low - 1 / f_high) / 127
    target = 1 / (1 / f_low - 40.25 * slope)
    assert dco_codes.fine_position(f_low, f_high, target) == pytest.approx(40.25)
    assert dco_codes.fine_position(f_low, f_high, f_low) == pytest.approx(0.0)


def test_fine_outside_span_or_falling_raises():
    with pytest.raises(dco_codes.RunError):
        dco_codes.fine_position(4.6e9, 5.0e9, 5.1e9)
    with pytest.raises(dco_codes.RunError):
        dco_codes.fine_position(5.0e9, 4.6e9, 4.8e9)


def test_code_sources_set_levels():
    text = dco_codes.code_sources(2, 3, 5, 1)
    assert "vrange1 range1 vss {1*vdd}" in text and "vrange0 range0 vss {0*vdd}" in text
    assert "vcoarse2 coarse2 vss {1*vdd}" in text and "vcoarse3 coarse3 vss {0*vdd}" in text
    assert "vfine0 fine0 vss {1*vdd}" in text and "vfine1 fine1 vss {0*vdd}" in text
    with pytest.raises(ValueError):
        dco_codes.code_sources(0, 32, 0)


def test_good_run_is_measured(tmp_path):
    ring(tmp_path, 4.8e9)
    run = dco_codes.result(tmp_path)
    assert run["f_hz"] == pytest.approx(4.8e9, rel=1e-4)
    assert run["vrest"] == pytest.approx(0.4)


def test_missing_output_raises(tmp_path):
    Path(tmp_path, "dco_run.log").write_text("ok\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.result(tmp_path)


def test_garbled_output_raises(tmp_path):
    ring(tmp_path, 4.8e9)
    path = Path(tmp_path, "dco_run.txt")
    path.write_text(path.read_text().replace("2.5e-3", "x", 1))
    with pytest.raises(dco_codes.RunError):
        dco_codes.result(tmp_path)


def test_aborted_log_raises(tmp_path):
    ring(tmp_path, 4.8e9, log="doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.result(tmp_path)


def test_stopped_ring_raises(tmp_path):
    ring(tmp_path, 4.8e9, amplitude=0.01)
    with pytest.raises(dco_codes.RunError):
        dco_codes.result(tmp_path)


def test_kick_is_the_intercept_at_the_step():
    period, when = 208e-12, 5e-9
    reference = np.arange(60) * period + 1e-9
    after = np.clip(reference - when, 0, None)
    step = reference + 1.5e-12 * (reference > when) - 1e-4 * after
    assert dco_codes.kick_ps(step, reference, when) == pytest.approx(1.5, abs=0.01)
    with pytest.raises(dco_codes.RunError):
        dco_codes.kick_ps(step[:10], reference[:10], when)


def test_fine_interpolation_uses_the_mid_point():
    f_low, f_mid, f_high = 4.6e9, 4.79e9, 5.0e9
    assert dco_codes.fine_position(f_low, f_high, f_mid, f_mid) == pytest.approx(64.0)
    assert 0 < dco_codes.fine_position(f_low, f_high, 4.7e9, f_mid) < 64
    with pytest.raises(dco_codes.RunError):
        dco_codes.fine_position(f_low, f_high, 4.7e9, 5.1e9)


def test_dither_density_inside_the_step():
    fine, density = dco_codes.dither_position(46, 4.796e9, 4.799e9, 4.798e9)
    assert fine == 46 and abs(density - 2 / 3) < 1e-9


def test_dither_density_outside_moves_the_fine_code():
    assert dco_codes.dither_position(46, 4.796e9, 4.799e9, 4.801e9) == (47, None)
    assert dco_codes.dither_position(46, 4.796e9, 4.799e9, 4.795e9) == (45, None)
    assert dco_codes.dither_position(46, 4.796e9, 4.799e9, 4.801e9, final=True) == (46, 1.0)


def test_dither_that_lowers_the_frequency_raises():
    with pytest.raises(dco_codes.RunError):
        dco_codes.dither_position(46, 4.799e9, 4.796e9, 4.798e9)


# Stepped runs

DCO_TEXT = """* dco
.subckt ring_stage inp inn outp outn vbn vbp vdd vss
.ends
.subckt dco vctrl vrest range0 range1 coarse0 fine0
+ dither bias_fast outp outn vdd vss
xstage1 outp outn ring1p ring1n vbn vbp vdd vss ring_stage
xstage2 ring1p ring1n ring2p ring2n vbn vbp vdd vss ring_stage
xstage3 ring2p ring2n outp outn vbn vbp vdd vss ring_stage
xcap1 ring1p ring1n plate vdd vss tune_cap fins=3
.ends dco
"""


def ring_kinds(periods, stop, stages=5, start=0.0, jump=0.0, when=None):
    """Crossing times of every kind, rising and falling for each stage, for a ring whose period changes at
    given times, with a phase jump."""
    times, phase, now = [], 0.0, start
    edges = sorted(periods)
    step = 0.05e-12
    while now < stop:
        current = [value for at, value in edges if at <= now][-1]
        phase += step / current
        if when is not None and now < when <= now + step:
            phase += jump / current
        now += step
        times.append((now, phase))
    t = np.array([time for time, _ in times])
    phi = np.array([value for _, value in times])
    kinds = []
    for stage in range(stages):
        for offset in (stage / (2 * stages), stage / (2 * stages) + 0.5):
            targets = np.arange(np.ceil(phi[0] - offset), phi[-1] - offset) + offset
            kinds.append(np.interp(targets, phi, t))
    return kinds


def test_dco_instance_ties_bias_fast_high(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    line = dco_codes.dco_instance([path])
    assert line.split()[0] == "xdco" and line.split()[-1] == "dco"
    nets = [word for word in line.split()[1:-1] if word != "+"]
    assert nets == ["vctrl", "vrest", "range0", "range1", "coarse0", "fine0", "dither", "vdd", "outp", "outn",
                    "vdd", "vss"]


def test_unknown_dco_port_fails(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT.replace("bias_fast", "bias_slow"))
    with pytest.raises(dco_codes.RunError):
        dco_codes.dco_instance([path])


def test_ring_nodes_follow_the_stages(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    assert dco_codes.ring_nodes([path]) == [("xdco.ring1p", "xdco.ring1n"), ("xdco.ring2p", "xdco.ring2n"),
                                            ("outp", "outn")]
    with pytest.raises(dco_codes.RunError):
        dco_codes.subckt([path], "nothing")


def test_schedule_steps_only_the_bits_that_change():
    dwells = [dco_codes.Dwell(0, 3, 5, settle=1e-9, window=0.5e-9),
              dco_codes.Dwell(0, 4, 5, offset=0.02, settle=0.2e-9, window=0.3e-9)]
    text = dco_codes.schedule_sources(dwells)
    assert "vcoarse3 coarse3 vss pwl(0 0 1.5e-09 0 1.52e-09 {vsup})" in text
    assert "vcoarse2 coarse2 vss {vsup}" in text and "vfine0 fine0 vss {vsup}" in text
    assert "voffset vctrl vrest pwl(0 0 1.5e-09 0 1.52e-09 0.02)" in text
    assert dco_codes.dwell_times(dwells)[1] == pytest.approx((1.5e-9, 1.7e-9, 2.0e-9))
    with pytest.raises(ValueError):
        dco_codes.schedule_sources([dco_codes.Dwell(0, 32, 0)])


def test_period_of_a_known_ring():
    kinds = ring_kinds([(0.0, 208e-12), (1e-9, 200e-12)], 2e-9)
    assert dco_codes.period(kinds, 0.2e-9, 0.95e-9) == pytest.approx(208e-12, rel=1e-4)
    assert dco_codes.period(kinds, 1.05e-9, 1.9e-9) == pytest.approx(200e-12, rel=1e-4)
    assert dco_codes.period(kinds, 1.05e-9, 1.2e-9, half=True) == pytest.approx(200e-12, rel=1e-4)
    with pytest.raises(dco_codes.RunError):
        dco_codes.period(kinds, 1.05e-9, 1.2e-9)


def test_period_needs_a_whole_cycle_and_a_settled_ring():
    kinds = ring_kinds([(0.0, 208e-12), (1e-9, 200e-12)], 2e-9)
    with pytest.raises(dco_codes.RunError):
        dco_codes.period(kinds, 0.2e-9, 0.3e-9)
    with pytest.raises(dco_codes.RunError):
        dco_codes.period(ring_kinds([(0.0, 208e-12), (1e-9, 100e-12)], 2e-9), 0.5e-9, 1.5e-9)


def test_phase_kick_sign_and_size():
    for jump in (1.5e-12, -0.7e-12):
        kinds = ring_kinds([(0.0, 208e-12), (1e-9, 207.8e-12)], 2e-9, jump=jump, when=1e-9)
        kick = dco_codes.phase_kick(kinds, 1e-9, (0.5e-9, 0.98e-9), (1.1e-9, 1.6e-9))
        assert kick == pytest.approx(jump, abs=0.02e-12)
    kinds = ring_kinds([(0.0, 208e-12), (1e-9, 207.8e-12)], 2e-9)
    assert abs(dco_codes.phase_kick(kinds, 1e-9, (0.5e-9, 0.98e-9), (1.1e-9, 1.6e-9))) < 0.02e-12


def test_stage_file_missing_or_garbled(tmp_path):
    with pytest.raises(dco_codes.RunError):
        dco_codes.stage_signals(tmp_path / "none.txt")
    path = tmp_path / "run.txt"
    path.write_text("time stage1 stage2\n1e-12 0.1 0.2\n2e-12 0.1 x\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.stage_signals(path)
    path.write_text("time diff\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.stage_signals(path)


def test_dead_ring_is_not_measured():
    t = np.arange(0, 2e-9, 1e-12)
    noise = 1e-6 * np.sin(2 * np.pi * 40e9 * t)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=0.5e-9, window=1e-9)]
    with pytest.raises(dco_codes.RunError):
        dco_codes.dwell_periods(t, [noise] * 5, dwells)


RAW = """Title: warm
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\tv(xdco.ring1p)\tvoltage
\t3\tv(xdco.xstage1.n1#dint)\tvoltage
\t4\ti(vsupply)\tcurrent
Values:
 0\t0.000000e+00
\t0.1
\t0.2
\t0.3
\t-1e-3
 1\t1.000000e-12
\t0.61
\t0.58
\t0.33
\t-2e-3
"""


def test_final_voltages_of_the_last_point(tmp_path):
    path = tmp_path / "warm.raw"
    path.write_text(RAW)
    assert dco_codes.final_voltages(path) == {"outp": 0.61, "xdco.ring1p": 0.58}


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "warm.raw"
    path.write_text(RAW.rsplit("\t-2e-3", 1)[0])
    with pytest.raises(dco_codes.RunError):
        dco_codes.final_voltages(path)
    path.write_text("garbage\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.final_voltages(path)
    with pytest.raises(dco_codes.RunError):
        dco_codes.final_voltages(tmp_path / "none.raw")


def test_warm_deck_holds_the_nodes_and_skips_uic(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=1e-9, window=0.5e-9)]
    cold = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run")
    warm = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", warm={"outp": 0.6})
    assert " uic" in cold and "pwl(0 0 0.3n {vsup})" in cold
    assert " uic" not in warm and ".ic v(outp)=0.6" in warm and "vsupply vdd 0 {vsup}" in warm
    assert "@" not in warm.split("\n", 3)[3]


def test_stepped_deck_keeps_the_stage_nodes_unless_it_writes_the_raw_file(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=1e-9, window=0.5e-9)]
    nodes = dco_codes.ring_nodes([path])
    plain = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run")
    kept = re.findall(r"(?m)^save (.*)$", plain)
    assert len(kept) == 1 and kept[0].split() == [f"v({node})" for pair in nodes for node in pair]
    assert plain.index("\nsave ") < plain.index("\nrun\n")
    full = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", save=True)
    assert "\nsave " not in full and "write run.raw" in full


def test_node_voltages_at_a_time(tmp_path):
    path = tmp_path / "warm.raw"
    path.write_text(RAW)
    early, late = dco_codes.node_voltages(path, [0.5e-12, None])
    assert early == {"outp": 0.1, "xdco.ring1p": 0.2} and late == {"outp": 0.61, "xdco.ring1p": 0.58}
    with pytest.raises(dco_codes.RunError):
        dco_codes.node_voltages(path, [-1e-12])


# Retries of a stepped run

def fake_spice(stops_above, error="doAnalyses: TRAN:  Timestep too small; time = 1.8e-09"):
    """A stand-in for spice.run that fails above a time step and otherwise writes a 200 ps ring."""
    calls = []

    def run(deck, folder, name):
        step = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[1])
        calls.append(step)
        if step > stops_above:
            raise dco_codes.spice.SpiceError(f"{name}.sp: {error}")
        t = np.arange(0.0, 2e-9, 1e-12)
        stages = [0.3 * np.sin(2 * np.pi * (t / 200e-12 - index / 10)) for index in range(3)]
        rows = ["time stage1 stage2 stage3"] + [" ".join(f"{value:.9e}" for value in row)
                                                for row in zip(t, *stages)]
        Path(folder, f"{name}.txt").write_text("\n".join(rows) + "\n")
    return run, calls


@pytest.mark.parametrize("stops_above, steps, ran_at", [(5e-12, [4e-12], 4e-12),
                                                        (1.5e-12, [4e-12, 2e-12, 1e-12], 1e-12)])
def test_time_step_too_small_runs_again_at_half_the_step(tmp_path, monkeypatch, stops_above, steps, ran_at):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    run, calls = fake_spice(stops_above)
    monkeypatch.setattr(dco_codes.spice, "run", run)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=0.5e-9, window=1e-9)]
    found = dco_codes.run_stepped(tmp_path, "run", tmp_path / "h.sp", [path], dwells, 4e-12)
    assert calls == pytest.approx(steps) and found.step == pytest.approx(ran_at)
    assert found[2] == pytest.approx([200e-12], rel=1e-4)


def test_stepped_run_that_keeps_failing_fails(tmp_path, monkeypatch):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=0.5e-9, window=1e-9)]
    run, calls = fake_spice(0.5e-12)
    monkeypatch.setattr(dco_codes.spice, "run", run)
    with pytest.raises(dco_codes.RunError):
        dco_codes.run_stepped(tmp_path, "run", tmp_path / "h.sp", [path], dwells, 4e-12)
    assert calls == pytest.approx([4e-12, 2e-12, 1e-12])
    run, calls = fake_spice(0.5e-12, error="Error: unknown subckt: clk_buf")
    monkeypatch.setattr(dco_codes.spice, "run", run)
    with pytest.raises(dco_codes.RunError):
        dco_codes.run_stepped(tmp_path, "run", tmp_path / "h.sp", [path], dwells, 4e-12)
    assert calls == pytest.approx([4e-12])


def test_buffered_load_is_started_warm(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=1e-9, window=0.5e-9)]
    raw = tmp_path / "warm.raw"
    raw.write_text(RAW.replace("v(xdco.ring1p)", "v(clk_p)"))
    warm = dco_codes.final_voltages(raw)
    assert warm == {"outp": 0.61, "clk_p": 0.58}
    text = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", warm=warm,
                                  load=dco_codes.BUFFERED_LOAD)
    assert "xbuffer_p convp clk_p vdd vss clk_buf" in text and ".ic v(clk_p)=0.58" in text
    assert "clk_buf" not in dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run")


def test_settled_deck_starts_from_the_operating_point(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=1e-9, window=0.5e-9)]
    for high, level in ((True, "{vsup}"), (False, "0")):
        text = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", bias_fast=high)
        assert " uic" not in text and ".ic" not in text and "pwl(0 0" not in text
        assert "vsupply vdd 0 {vsup}" in text and "ikick outn outp pulse(" in text and ".options klu" in text
        assert f"vbias_fast bias_fast vss {level}\n" in text
        instance = " ".join(line.lstrip("+ ") for line in text.splitlines() if line.startswith(("xdco", "+")))
        assert " bias_fast outp outn vdd vss dco" in instance
    with pytest.raises(ValueError):
        dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", bias_fast="high")


def test_grid_sets_a_breakpoint_every_spacing(tmp_path):
    text = dco_codes.grid_source(1e-9, 1.01e-9, 2e-12)
    points = text.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in points[::2]]
    assert times[0] == 1e-9 and times[-1] >= 1.01e-9 - 1e-21 and len(times) == 6
    assert set(points[1::2]) == {"0m", "1m"} and "rgrid grid vss" in text
    for start, stop, spacing in ((1e-9, 0.9e-9, 1e-12), (0.0, 1e-9, 0.0), (0.0, 1e-6, 1e-12)):
        with pytest.raises(ValueError):
            dco_codes.grid_source(start, stop, spacing)
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=1e-9, window=0.5e-9)]
    text = dco_codes.stepped_deck(tmp_path / "h.sp", [path], dwells, 4e-12, "run", bias_fast=False,
                                  grid=(1e-9, 1.01e-9, 2e-12))
    assert "vgrid grid vss pwl(1e-09 0m" in text


def test_largest_step_inside_a_span():
    t = np.array([0.0, 1e-12, 3e-12, 3.5e-12, 8e-12])
    assert dco_codes.largest_step(t, 0.5e-12, 4e-12) == pytest.approx(2e-12)
    assert dco_codes.largest_step(t, 0.0, 8e-12) == pytest.approx(4.5e-12)
    with pytest.raises(dco_codes.RunError):
        dco_codes.largest_step(t, 4e-12, 7e-12)


def steady_stages(frequency, stop, rate=0.0):
    """Time and five differential stage outputs of a ring whose frequency moves at rate ppm a ns."""
    t = np.arange(0, stop, 0.5e-12)
    phase = frequency * (t + 0.5 * rate * 1e3 * t ** 2)
    return t, [0.2 * np.sin(2 * np.pi * (phase - index / 10)) for index in range(5)]


@pytest.mark.parametrize("rate", [0.0, 300.0, -300.0])
def test_dwell_drift_of_a_known_ring(rate):
    t, signals = steady_stages(5e9, 3e-9, rate)
    dwells = [dco_codes.Dwell(2, 10, 64, settle=0.2e-9, window=1e-9), dco_codes.Dwell(2, 10, 64, settle=0.2e-9,
                                                                                      window=1e-9)]
    for half in (False, True):
        found = dco_codes.dwell_drifts(t, signals, dwells, half)
        assert [value for value, _ in found] == pytest.approx([rate, rate], abs=3.0 + 0.03 * abs(rate))


def test_short_window_falls_back_to_half_periods_only_without_mismatch():
    t, signals = steady_stages(5e9, 1e-9, 500.0)
    dwells = [dco_codes.Dwell(2, 10, 64, settle=0.2e-9, window=0.15e-9)]
    assert dco_codes.dwell_drifts(t, signals, dwells, half=True)[0][0] == pytest.approx(500.0, rel=0.3)
    with pytest.raises(dco_codes.RunError):
        dco_codes.dwell_drifts(t, signals, dwells)


def test_drift_of_a_window_without_a_half_period_fails():
    t, signals = steady_stages(5e9, 1e-9)
    with pytest.raises(dco_codes.RunError):
        dco_codes.dwell_drifts(t, signals, [dco_codes.Dwell(2, 10, 64, settle=0.1e-9, window=0.08e-9)], True)


@pytest.mark.parametrize("values, worst", [([3.0, -8.0, 5.0], 8.0), ([-8.0, 3.0, 9.0], 9.0)])
def test_drift_report_takes_the_largest_size_in_either_order(values, worst, capsys):
    drifts = dco_codes.Drifts()
    dwells = [dco_codes.Dwell(0, code, 0, settle=1e-10, window=(code + 1) * 1e-10) for code in range(3)]
    drifts.add("run", dwells, [(value, 1.0) for value in values])
    drifts.report()
    out = capsys.readouterr().out
    assert f"drift_ppm_per_ns = {worst:.2f}" in out and "longest_window_ns = 0.3000" in out
    window = (values.index(worst if worst in values else -worst) + 1) * 0.1
    assert f"drift_window_ns = {window:.4f}" in out
    with pytest.raises(dco_codes.RunError):
        dco_codes.Drifts().report()


@pytest.mark.parametrize("errors", [[1.0, 7.5, 2.0], [7.5, 2.0, 1.0]])
def test_largest_drift_error_in_either_order(errors):
    drifts = dco_codes.Drifts()
    dwells = [dco_codes.Dwell(0, code, 0, settle=1e-10, window=1e-10) for code in range(3)]
    drifts.add("run", dwells, [(1.0, error) for error in errors])
    assert drifts.largest_error() == 7.5
    with pytest.raises(dco_codes.RunError):
        dco_codes.Drifts().largest_error()


def test_dwell_drift_of_a_coarsely_sampled_ring():
    # outputs with curvature at their crossings, at 60 points a period
    t = np.arange(0, 2.6e-9, 3.3e-12)
    phase = 5e9 * (t + 0.5 * 20.0 * 1e3 * t ** 2)
    angles = [2 * np.pi * (phase - index / 10) for index in range(5)]
    signals = [np.sin(angle) * (1 + 0.6 * np.sin(angle)) for angle in angles]
    dwells = [dco_codes.Dwell(3, 31, 127, settle=1.2e-9, window=1.2e-9)]
    value, error = dco_codes.dwell_drifts(t, signals, dwells)[0]
    assert value == pytest.approx(20.0, abs=2.0) and error < 2.0


def test_sweep_decks_follow_range0_or_the_temperature(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n.temp -40\n")
    low, high = dco_codes.Dwell(0, 0, 0), dco_codes.Dwell(3, 31, 127)
    text = dco_codes.sweep_deck(header, [path], low, "sweep")
    assert ".dc vrange0 {vsup} 0 {-vsup/30}" in text and "vrange0 range0 vss dc 0\n" in text
    assert ".tran" not in text and "ikick" not in text and "write sweep.raw" in text and "wrdata" not in text
    assert "\nsave " not in text
    assert ".dc vrange0 0 {vsup} {vsup/30}" in dco_codes.sweep_deck(header, [path], high, "sweep")
    text = dco_codes.sweep_deck(header, [path], low, "sweep", kind="temp")
    assert ".dc temp 27 -40 -2.5" in text and "vrange0 range0 vss 0\n" in text
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(dco_codes.RunError):
        dco_codes.sweep_deck(header, [path], low, "sweep", kind="temp")
    with pytest.raises(ValueError):
        dco_codes.sweep_deck(header, [path], low, "sweep", kind="supply")


@pytest.mark.parametrize("failing, used", [((), ".dc temp"), ((".dc temp",), ".dc vrange0")])
def test_operating_point_sweeps_from_27_c_first(tmp_path, monkeypatch, failing, used):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n.temp -40\n")
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if any(text in deck for text in failing):
            raise dco_codes.spice.SpiceError(f"{name}.sp: ngspice exit 1: Warning: source stepping failed")
        Path(folder, "sweep.raw").write_text("raw")
    monkeypatch.setattr(dco_codes.spice, "run", run)
    monkeypatch.setattr(dco_codes, "final_voltages", lambda raw: {"xdco.vbn": 0.35})
    state = dco_codes.operating_point(tmp_path, header, [path], dco_codes.Dwell(1, 29, 127))
    assert state == {"xdco.vbn": 0.35}
    assert ".dc temp" in decks[0] and used in decks[-1] and len(decks) == len(failing) + 1


def test_operating_point_without_a_sweep_that_runs_fails(tmp_path, monkeypatch):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n.temp -40\n")

    def run(deck, folder, name):
        raise dco_codes.spice.SpiceError(f"{name}.sp: ngspice exit 1: Warning: source stepping failed")
    monkeypatch.setattr(dco_codes.spice, "run", run)
    with pytest.raises(dco_codes.RunError, match="no sweep"):
        dco_codes.operating_point(tmp_path, header, [path], dco_codes.Dwell(1, 29, 127))


def test_settled_run_without_an_operating_point_holds_the_swept_one(tmp_path, monkeypatch):
    path = tmp_path / "dco.sp"
    path.write_text(DCO_TEXT)
    dwells = [dco_codes.Dwell(0, 0, 0, settle=0.5e-9, window=1e-9)]
    good, _ = fake_spice(1.0)
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if ".ic v(xdco" not in deck:
            raise dco_codes.spice.SpiceError(f"{name}.sp: ngspice exit 1: Warning: source stepping failed")
        good(deck, folder, name)
    monkeypatch.setattr(dco_codes.spice, "run", run)
    monkeypatch.setattr(dco_codes, "operating_point", lambda *args: {"xdco.vbn": 0.35, "outp": 0.6})
    found = dco_codes.run_stepped(tmp_path, "run", tmp_path / "h.sp", [path], dwells, 4e-12, bias_fast=True)
    assert len(decks) == 2 and ".ic v(xdco.vbn)=0.35" in decks[1] and "ikick" in decks[1]
    assert found[2] == pytest.approx([200e-12], rel=1e-4)
    decks.clear()
    with pytest.raises(dco_codes.RunError):
        dco_codes.run_stepped(tmp_path, "run", tmp_path / "h.sp", [path], dwells, 4e-12)
    assert len(decks) == 1


def test_short_window_is_told_apart_from_other_failures():
    kinds = ring_kinds([(0.0, 1.22e-9)], 6e-9)
    with pytest.raises(dco_codes.ShortWindow):
        dco_codes.period(kinds, 3.5e-9, 4.1e-9, half=True)
    assert dco_codes.period(kinds, 3.5e-9, 4.5e-9, half=True) == pytest.approx(1.22e-9, rel=1e-4)
    with pytest.raises(dco_codes.ShortWindow):
        dco_codes.drift(kinds, 3.5e-9, 4.1e-9, half=True)
    garbled = [kind[::-1] for kind in kinds]
    with pytest.raises(dco_codes.RunError) as error:
        dco_codes.drift(garbled, 3.5e-9, 4.5e-9, half=False)
    assert not isinstance(error.value, dco_codes.ShortWindow)
