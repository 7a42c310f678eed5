"""Block measurements of the model's characterisation on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise as ch  # noqa: E402

Error = ch.CharacterisationError


def ring(frequency, stop=3e-9, step=1e-12, phase=0.3):
    t = np.arange(0, stop, step)
    return t, 0.2 * np.sin(2 * np.pi * frequency * t + phase)


def test_window_frequency_known_answer():
    t, diff = ring(4.8e9)
    assert ch.dwell_frequency(t, diff, 0.5e-9, 1.2e-9) == pytest.approx(4.8e9, rel=1e-4)
    t, diff = ring(2.4e9)
    assert ch.dwell_frequency(t, diff, 0.5e-9, 1.6e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_window_without_enough_crossings_fails():
    t, diff = ring(1e9)
    with pytest.raises(Error):
        ch.dwell_frequency(t, diff, 0.5e-9, 0.9e-9)
    with pytest.raises(Error):
        ch.dwell_frequency(t, 0 * diff + 0.1, 0.5e-9, 2.5e-9)
    t, diff = ring(4.8e9)
    with pytest.raises(Error, match="swing"):
        ch.dwell_frequency(t, 0.2 * diff, 0.5e-9, 1.2e-9)


def test_step_capacitance_over_whole_cycles():
    # 40 fF charged by 40 mV over 100 ps, under a ring current of 100 uA that carries no net charge
    t, diff = ring(5e9, stop=6e-9, phase=0.0)
    ramp = (t > 2.5e-9) & (t < 2.6e-9)
    current = 100e-6 * np.cos(2 * np.pi * 5e9 * t) + np.where(ramp, 40e-15 * 0.04 / 100e-12, 0.0)
    before, after = ch.Dwell(0, 0, 0, start=1e-9, stop=2.4e-9), ch.Dwell(0, 0, 0, start=3e-9, stop=5e-9)
    assert ch.step_capacitance(t, diff, current, before, after, 0.04) == pytest.approx(40e-15, rel=0.02)


def test_band_table_interpolates_the_period():
    measured = {r: {0: (2e9, 2.2e9), 16: (3e9, 3.3e9), 31: (4e9, 4.4e9)} for r in range(4)}
    bands = ch.band_table(measured)
    assert bands[2][16] == pytest.approx([3e9, 3.3e9])
    assert 1 / bands[1][8][0] == pytest.approx(0.5 * (1 / 2e9 + 1 / 3e9))
    with pytest.raises(Error):
        ch.period_interpolate([(0, 2e9), (16, 3e9)], 20)


def test_fine_position_and_band_pick():
    assert ch.fine_position(4e9, 5e9, 4e9) == 0
    assert ch.fine_position(4e9, 5e9, 5e9) == pytest.approx(127)
    middle = 1 / (0.5 / 4e9 + 0.5 / 5e9)
    assert ch.fine_position(4e9, 5e9, middle) == pytest.approx(63.5)
    with pytest.raises(Error):
        ch.fine_position(5e9, 4e9, 4.5e9)
    bands = [[[4.0e9 + 0.1e9 * c, 4.5e9 + 0.1e9 * c] for c in range(32)] for _ in range(4)]
    range_code, coarse, position = ch.pick_band(bands, 4.8e9)
    assert (range_code, coarse) == (0, 6) and 50 < position < 60
    with pytest.raises(Error):
        ch.pick_band(bands, 9e9)


def test_clip_limits_both_sides():
    volts = np.linspace(0, 0.7, 141)
    current = np.clip(1 - np.abs(volts - 0.35) / 0.2, 0, 0.5) * 2
    assert ch.clip_limits(volts, current, 0.35) == pytest.approx((0.24, 0.46), abs=0.006)
    with pytest.raises(Error):
        ch.clip_limits(volts[::-1], current, 0.35)


def test_zero_crossing_and_sign_boundary():
    assert ch.zero_crossing([-2, 0, 2], [-1, 1, 3]) == pytest.approx(-1.0)
    with pytest.raises(Error):
        ch.zero_crossing([0, 1], [1, 2])
    assert ch.sign_boundary([-3, -1, 1, 3], [0, 0, 1, 1]) == 0
    assert ch.sign_boundary([3, 1, -1, -3], [1, 1, 0, 0]) == 0
    with pytest.raises(Error):
        ch.sign_boundary([-3, -1, 1, 3], [1, 1, 0, 0])
    with pytest.raises(Error):
        ch.sign_boundary([-3, -1, 1, 3], [0, 1, 0, 1])


def test_detector_figures_known_offsets():
    # pump of 100 uA for the time between the edges, flop deciding at -1 ps, pump zero at +2 ps
    period, vdd = 1.2e-9, 0.7
    offsets = [0, -6e-12, -3e-12, 0, 3e-12, 6e-12]
    t = np.arange(0, 8e-9, 0.25e-12)
    ref, fb, early, pump = (np.zeros_like(t) for _ in range(4))
    references = [1e-9 + k * period for k in range(len(offsets))]
    for edge, offset in zip(references, offsets):
        ref += (t > edge) & (t < edge + period / 2)
        fb += (t > edge + offset) & (t < edge + offset + period / 2)
        low, high = sorted((edge, edge + offset - 2e-12))
        pump += np.where((t >= low) & (t < high), 100e-6 * np.sign(offset - 2e-12), 0.0)
        early[t > edge + 0.1e-9] = float(offset > -1e-12)
    zero, decision, *_ = ch.detector_figures(t, ref * vdd, fb * vdd, early * vdd, pump, vdd, period, references)
    assert zero == pytest.approx(2e-12, abs=0.1e-12)
    assert decision == pytest.approx(-1.5e-12)


def test_divider_delay_known_answer():
    t, diff = ring(4.8e9, stop=6e-9, phase=0.0)
    edges = np.arange(1, 30) * 8 / 4.8e9 + 35e-12
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + 0.8e-9)] = 0.7
    assert ch.divider_delay(t, diff, fb, 0.7, 1e-9, 1 / 4.8e9) == pytest.approx(35e-12, abs=1.5e-12)
    with pytest.raises(Error):
        ch.divider_delay(t, diff, 0 * fb, 0.7, 1e-9, 1 / 4.8e9)


def test_subcircuit_ports_and_parameters():
    text = ".subckt txpll ref clk_p\n+ vdd vss rloop=10k cripple=80f\n.ends\n"
    assert ch.subckt_ports(text, "txpll") == ["ref", "clk_p", "vdd", "vss"]
    assert ch.level_parameters(text) == (pytest.approx(10e3), pytest.approx(80e-15))
    with pytest.raises(Error):
        ch.subckt_ports(text, "dco")
    with pytest.raises(Error):
        ch.level_parameters(".subckt txpll a b rloop=10k\n")
    assert ch.spice_number("2meg") == 2e6
    with pytest.raises(Error):
        ch.spice_number("ten")


def test_band_sweep_lets_the_ring_settle_before_the_first_kvp_dwell(monkeypatch):
    seen = []

    def sweep(corner, dwells, name, **options):
        ch.schedule(dwells)
        seen.extend(dwells)
        return ([1e9 * (1 + d.range) + 1e6 * d.fine + 1e8 * d.offset for d in dwells],
                [0.3 + 0.01 * d.range for d in dwells], None)

    monkeypatch.setattr(ch, "sweep", sweep)
    measured, points, codes, curves, drift, rest = ch.band_sweep(None)
    assert drift == 0
    assert rest == pytest.approx({0: 0.3, 1: 0.31, 2: 0.32, 3: 0.33})
    # one curve a range, rising 0.1 GHz a volt from its code's frequency at vrest
    assert [curve["code"] for curve in curves] == [[r, 31, 64] for r in range(4)]
    for r, curve in enumerate(curves):
        assert curve["offsets_v"] == sorted(curve["offsets_v"]) and 0.0 in curve["offsets_v"]
        assert min(curve["offsets_v"]) <= -0.25 and max(curve["offsets_v"]) >= 0.15
        assert curve["f_hz"] == pytest.approx([1e9 * (1 + r) + 64e6 + 1e8 * x for x in curve["offsets_v"]])
    # the jump back below vrest waits longer than the small steps
    back = [d for d in seen if d.offset == -0.08][0]
    assert back.settle > ch.SETTLE
    assert (seen[-1].range, seen[-1].coarse, seen[-1].fine) == (seen[0].range, seen[0].coarse, seen[0].fine)
    kvp = [d for d in seen if abs(d.offset) == ch.KVP_STEP]
    assert [d.offset for d in kvp[:2]] == [-ch.KVP_STEP, ch.KVP_STEP]
    assert kvp[0].settle >= 0.8e-9 and kvp[1].settle == ch.SETTLE
    assert [point[1] for point in points] == pytest.approx([1e8] * ch.RANGES)


def test_drift_between_repeated_dwells_known_answer_and_order():
    first, last = ch.Dwell(2, 27, 73, start=1e-9, stop=3e-9), ch.Dwell(2, 27, 73, start=11e-9, stop=13e-9)
    assert ch.drift_ppm_per_ns((5e9, first), (5e9 * (1 + 1e-4), last)) == pytest.approx(10.0)
    assert ch.drift_ppm_per_ns((5e9, first), (5e9 * (1 - 2e-4), last)) == pytest.approx(-20.0)
    with pytest.raises(Error):
        ch.drift_ppm_per_ns((5e9, last), (5e9, first))
    with pytest.raises(Error):
        ch.drift_ppm_per_ns((5e9, first), (5e9, ch.Dwell(2, 27, 74, start=11e-9, stop=13e-9)))


def test_repeated_adds_the_first_dwell_at_the_end():
    dwells = [ch.Dwell(0, 0, 0, window=1e-9), ch.Dwell(0, 0, 127)]
    again = ch.repeated(dwells, settle=0.8e-9)
    assert len(again) == 3 and again[-1].fine == 0 and again[-1].window == 1e-9 and again[-1].settle == 0.8e-9


def test_charge_slope_known_answer_and_failures():
    # 0.77 of 100 uA over offsets of -14 to 8 ps about a zero-charge point at -1.5 ps
    offsets = np.array([-14, -8, -3, -1, 1, 3, 8]) * 1e-12
    charges = 0.77 * 100e-6 * (offsets + 1.5e-12)
    assert ch.charge_slope(offsets, charges) == pytest.approx(77e-6, rel=1e-6)
    assert ch.charge_slope(offsets[::-1], charges[::-1]) == pytest.approx(77e-6, rel=1e-6)
    with pytest.raises(Error):
        ch.charge_slope(offsets, -charges)
    with pytest.raises(Error):
        ch.charge_slope(offsets[:2], charges[:2])
    with pytest.raises(Error):
        ch.charge_slope(offsets, np.where(offsets > 0, np.nan, charges))


def test_initial_conditions_kick_the_pair_and_rename():
    state = {"outp": 0.6, "outn": 0.6, "xdco.vbn": 0.31, "fb": 0.0}
    text = ch.initial_conditions(state, ("outp", "outn"), lambda node: None if node == "fb" else node)
    entries = dict(entry[2:].replace(")", "").split("=") for entry in text.replace("\n", " ").split() if "=" in entry)
    assert float(entries["outp"]) == pytest.approx(0.6 + ch.KICK / 2)
    assert float(entries["outn"]) == pytest.approx(0.6 - ch.KICK / 2)
    assert float(entries["xdco.vbn"]) == 0.31 and "fb" not in entries
    with pytest.raises(Error):
        ch.initial_conditions(state, ("ring_p", "ring_n"))


def test_operating_point_of_a_garbled_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", lambda deck, folder, name: (tmp_path / f"{name}.raw").write_text("garbled"))
    with pytest.raises(Error):
        ch.operating_point("deck", tmp_path, "op")


def test_operating_point_reads_node_voltages_and_skips_inner_and_branch_vectors(tmp_path, monkeypatch):
    raw = "\n".join(["Title: op", "Plotname: Operating Point", "Flags: real", "No. Variables: 5", "No. Points: 1",
                     "Variables:", "\t0\tv(vdd)\tvoltage", "\t1\tv(xdco.xbias.vbn_filter)\tvoltage",
                     "\t2\tn.xdco.xvaractor1.n2#di\tvoltage", "\t3\tvsupply#branch\tcurrent",
                     "\t4\tv(outp)\tvoltage", "Values:", " 0\t0.7", "\t0.3514", "\t0.02", "\t-1e-3", "\t0.6367", ""])
    monkeypatch.setattr(ch.spice, "run", lambda deck, folder, name: (tmp_path / f"{name}.raw").write_text(raw))
    state = ch.operating_point("deck", tmp_path, "op")
    assert state == {"vdd": 0.7, "xdco.xbias.vbn_filter": 0.3514, "outp": 0.6367}


def test_range_sweep_turns_the_operating_point_into_a_sweep_from_the_other_level():
    deck = ("x\nvrange0 range0 vss pwl(0 {0*vdd})\nvrange1 range1 vss pwl(0 {1*vdd})\n.control\nop\n"
            "write a.raw\n.endc\n")
    text, level = ch.range_sweep(deck)
    assert level == 0
    assert "brange0 range0 vss v={vdd}*v(range_sweep)" in text and "vrange_sweep range_sweep 0 dc 0" in text
    assert "dc vrange_sweep 1 0 -0.0333333" in text and "\nop\n" not in text
    text, level = ch.range_sweep(deck.replace("{0*vdd}", "{1*vdd}", 1))
    assert level == 1 and "dc vrange_sweep 0 1 0.0333333" in text
    held = "vhold_range0 range0 0 {1*vdd}\n.control\nop\n.endc\n"
    assert ch.range_sweep(held)[0].startswith("bhold_range0 range0 0 v={vdd}*v(range_sweep)")
    with pytest.raises(Error):
        ch.range_sweep("x\n.control\nop\n.endc\n")
    with pytest.raises(Error):
        ch.range_sweep("vrange0 range0 vss pwl(0 {0*vdd})\n.control\ntran 1p 1n\n.endc\n")


def sweep_raw(points):
    rows = [f" {k}\t{vdd}\n\t{range0}\n\t{outp}" for k, (vdd, range0, outp) in enumerate(points)]
    return "\n".join(["Title: sweep", "Plotname: DC transfer characteristic", "Flags: real", "No. Variables: 3",
                      f"No. Points: {len(points)}", "Variables:", "\t0\tv(vdd)\tvoltage", "\t1\tv(range0)\tvoltage",
                      "\t2\tv(outp)\tvoltage", "Values:", *rows, ""])


def test_operating_point_falls_back_to_the_range_sweep_and_takes_its_last_point(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if "\nop\n" in deck:
            raise ch.spice.SpiceError("op.sp: Warning: source stepping failed")
        (tmp_path / f"{name}.raw").write_text(sweep_raw([(0.735, 0.735, 0.52), (0.735, 0.0, 0.6834)]))

    monkeypatch.setattr(ch.spice, "run", run)
    deck = "vrange0 range0 vss pwl(0 {0*vdd})\n.control\nop\nwrite op.raw\n.endc\n"
    assert ch.operating_point(deck, tmp_path, "op") == {"vdd": 0.735, "range0": 0.0, "outp": 0.6834}
    assert len(decks) == 2 and "dc vrange_sweep 1 0" in decks[1]


def test_operating_point_refuses_a_sweep_that_stops_short_and_other_failures(tmp_path, monkeypatch):
    def short(deck, folder, name):
        if "\nop\n" in deck:
            raise ch.spice.SpiceError("op.sp: Error: Transient op failed, timestep too small")
        (tmp_path / f"{name}.raw").write_text(sweep_raw([(0.735, 0.735, 0.52), (0.735, 0.3, 0.6)]))

    deck = "vrange0 range0 vss pwl(0 {0*vdd})\n.control\nop\nwrite op.raw\n.endc\n"
    monkeypatch.setattr(ch.spice, "run", short)
    with pytest.raises(Error):
        ch.operating_point(deck, tmp_path, "op")

    def broken(deck, folder, name):
        raise ch.spice.SpiceError("op.sp: unknown subckt dco")

    monkeypatch.setattr(ch.spice, "run", broken)
    with pytest.raises(ch.spice.SpiceError):
        ch.operating_point(deck, tmp_path, "op")


def timed(dwells, windows):
    for dwell, (start, stop) in zip(dwells, windows):
        dwell.start, dwell.stop = start * 1e-9, stop * 1e-9
    return dwells


def test_reference_drift_takes_out_a_linear_drift_known_answer():
    # ring falling 300 ppm a ns, dither step 4 MHz, Kvp step +-16 MHz about 4.8 GHz
    dwells = timed([ch.Dwell(2, 27, 67), ch.Dwell(2, 27, 67, dither=1), ch.Dwell(2, 27, 67),
                    ch.Dwell(2, 27, 67, offset=-0.02), ch.Dwell(2, 27, 67, offset=0.02), ch.Dwell(2, 27, 67)],
                   [(8, 10), (10.5, 12.5), (13, 15), (15.5, 16), (16.5, 17), (17.5, 19.5)])
    base = 4.8e9
    true = [base, base + 4e6, base, base - 16e6, base + 16e6, base]
    times = np.array([0.5 * (d.start + d.stop) for d in dwells]) * 1e9
    seen = [f * (1 - 300e-6 * (t - times[0])) for f, t in zip(true, times)]
    corrected = ch.reference_drift(seen, dwells, [0, 2, 5])
    assert corrected[1] - corrected[0] == pytest.approx(4e6, rel=0.01)
    assert corrected[4] - corrected[3] == pytest.approx(32e6, rel=0.01)
    # without the correction the same readings give under a quarter of the dither step
    assert seen[1] - seen[0] < 1e6
    assert ch.window_drifts(seen, dwells, [0, 2, 5]) == pytest.approx([-300, -300], rel=0.02)
    with pytest.raises(Error):
        ch.reference_drift(seen, dwells, [0])
    with pytest.raises(Error):
        ch.reference_drift(seen, dwells, [0, 1])
    with pytest.raises(Error):
        ch.reference_drift(seen, dwells, [5, 0])
    with pytest.raises(Error):
        ch.reference_drift([0.0] + seen[1:], dwells, [0, 2])


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert ch.largest_magnitude([12.0, -40.0, 3.0]) == -40.0
    assert ch.largest_magnitude([-40.0, 12.0]) == -40.0 and ch.largest_magnitude([40.0, -12.0]) == 40.0
    with pytest.raises(Error):
        ch.largest_magnitude([])


def test_code_sweep_reads_the_steps_against_repeated_readings(monkeypatch):
    seen = {}

    def sweep(corner, dwells, name, first_settle=None, **options):
        ch.schedule(dwells, first_settle)
        seen["dwells"] = dwells
        frequencies = []
        for d in dwells:
            # a varactor whose slope halves above 50 mV
            control = 8e8 * d.offset if d.offset <= 0.05 else 8e8 * 0.05 + 4e8 * (d.offset - 0.05)
            f = 4.8e9 + 3.8e6 * (d.fine - 67) + 4e6 * d.dither + control
            frequencies.append(f * (1 - 200e-6 * (0.5 * (d.start + d.stop) * 1e9)))
        return frequencies, [0.37] * len(dwells), (None, None, None, None)

    monkeypatch.setattr(ch, "sweep", sweep)
    monkeypatch.setattr(ch, "step_capacitance", lambda *arguments: 1e-15)
    monkeypatch.setattr(ch, "divider_delay", lambda *arguments: 30e-12)
    corner = type("Corner", (), {"vdd": 0.7})()
    frequencies, rest, _, _, drift, windows = ch.code_sweep(corner, 2, 27, 67, probe=(-0.05, 0.15))
    plain, dither, below, above, low, high, probe_low, probe_high = frequencies
    assert seen["dwells"][0].start == pytest.approx(ch.CODE_STARTUP)
    assert dither - plain == pytest.approx(4e6 * (1 - 200e-6 * seen["dwells"][0].start * 1e9), rel=0.01)
    assert (above - below) / (2 * ch.KVP_STEP) == pytest.approx(8e8, rel=0.01)
    assert probe_high - probe_low == pytest.approx(8e8 * 0.1 + 4e8 * 0.1, rel=0.01)
    assert [d.offset for d in seen["dwells"] if d.offset] == [-ch.KVP_STEP, ch.KVP_STEP, -0.05, 0.15]
    assert drift == pytest.approx(-200, rel=0.05) and len(windows) == 3
    assert len(rest) == 4


def test_code_run_reads_the_probe_against_kvp_over_the_same_span(monkeypatch):
    bands = [[[2.0e9 * (1 + r) * (1 + 0.02 * c), 2.2e9 * (1 + r) * (1 + 0.02 * c)] for c in range(32)]
             for r in range(4)]

    def code_sweep(corner, range_code, coarse, fine, name, probe):
        # plain, dither, Kvp pair, fine 0 and 127, then the probe's two levels: 60 MHz over 0.15 V
        return ([4.8e9, 4.803e9, 4.8e9 - 16e6, 4.8e9 + 16e6, 4.6e9, 5.0e9, 4.8e9, 4.86e9], [0.37] * 4, 30e-15,
                40e-12, 0.0, [0.0])

    monkeypatch.setattr(ch, "code_sweep", code_sweep)
    run = ch.code_run(None, bands, 16, (0.0, 0.15))
    assert run["kvp_hz_per_v"] == pytest.approx(8e8)
    assert run["probe_step_hz"] == pytest.approx(60e6)
    assert run["probe_gain_ratio"] == pytest.approx(60e6 / (8e8 * 0.15))
    with pytest.raises(Error):
        ch.code_run(None, bands, 16, (0.15, 0.0))
    with pytest.raises(Error):
        ch.code_run(None, bands, 16, (0.1, 0.1))


def test_handover_run_reads_the_step_and_the_filter_offset(monkeypatch):
    seen = {}

    def sweep(corner, dwells, name, first_settle=None, state=None, **options):
        ch.schedule(dwells, first_settle)
        seen["dwells"] = dwells
        state.update({"xdco.xbias.vbp_filter": 0.4109, "xdco.xbias.vbp_drive": 0.4100, "vdd": 0.7})
        frequencies = [4.8e9 * (1 if d.bias_fast else 0.995) * (1 + 10e-6 * d.start * 1e9) for d in dwells]
        return frequencies, [0.37] * len(dwells), None

    monkeypatch.setattr(ch, "sweep", sweep)
    bands = [[[2.0e9 * (1 + r) * (1 + 0.02 * c), 2.2e9 * (1 + r) * (1 + 0.02 * c)] for c in range(32)]
             for r in range(4)]
    found = ch.handover_run(None, bands, 16)
    assert [d.bias_fast for d in seen["dwells"]] == [1, 1, 0, 0]
    range_code, coarse, position = ch.pick_band(bands, 16 * ch.F_REF)
    assert found["code"] == [range_code, coarse, round(position)]
    assert found["share"] == pytest.approx(-0.005, abs=2e-4)
    assert found["vbp_offset_v"] == pytest.approx(0.9e-3)
    assert all(drift == pytest.approx(10, rel=0.05) for drift in found["window_drifts_ppm_per_ns"])

    # the other sign, and a state without the filter node
    def sweep_rising(corner, dwells, name, first_settle=None, state=None, **options):
        ch.schedule(dwells, first_settle)
        state.update({"xdco.xbias.vbp_filter": 0.4090, "xdco.xbias.vbp_drive": 0.4100})
        return [2.4e9 * (1 if d.bias_fast else 1.004) for d in dwells], [0.37] * len(dwells), None

    monkeypatch.setattr(ch, "sweep", sweep_rising)
    found = ch.handover_run(None, bands, 8)
    assert found["share"] == pytest.approx(0.004) and found["vbp_offset_v"] == pytest.approx(-1e-3)
    assert found["ratio"] == 8

    def sweep_without_filter(corner, dwells, name, first_settle=None, state=None, **options):
        state.update({"xdco.xbias.vbp_drive": 0.41})
        return [4.8e9] * len(dwells), [0.37] * len(dwells), None

    monkeypatch.setattr(ch, "sweep", sweep_without_filter)
    with pytest.raises(Error):
        ch.handover_run(None, bands, 16)


def test_bias_time_constant_known_answer_and_missing_parts():
    corner = type("Corner", (), {"rscale": 1.2, "cscale": 0.8})()
    text = (".subckt ring_bias vbn vbp vdd vss\nR6 vbp_resistor vbp_filter '16k*rscale' m=1\n"
            "C4 vbp_filter vdd '100p*cscale' m=1\n.ends\n")
    assert ch.bias_time_constant(text, corner) == pytest.approx(16e3 * 1.2 * 100e-12 * 0.8)
    with pytest.raises(Error):
        ch.bias_time_constant(text.replace("C4", "C9"), corner)
    with pytest.raises(Error):
        ch.bias_time_constant(text.replace("ring_bias", "pfd"), corner)


def test_code_sources_drive_bias_fast_through_the_dwells():
    dwells = [ch.Dwell(2, 27, 64), ch.Dwell(2, 27, 64, bias_fast=0)]
    ch.schedule(dwells)
    lines = ch.code_sources(dwells, ["bias_fast", "vctrl", "vrest", "outp", "outn", "vdd", "vss"]).splitlines()
    source = [line for line in lines if line.startswith("vbias_fast")][0]
    assert source.startswith("vbias_fast bias_fast vss pwl(0 {1*vdd}")
    assert source.endswith(f"{dwells[1].switch + ch.EDGE:.6e} {{0*vdd}})")
    held = ch.code_sources(dwells[:1], ["bias_fast"]).splitlines()[0]
    assert held == "vbias_fast bias_fast vss {1*vdd}"
