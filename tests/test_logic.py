import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import logic_cases  # noqa: E402
import loop_model  # noqa: E402


def result(name, failures=(), error=None):
    return {"case": name, "failures": list(failures), "lines": ["detail"], "error": error, "cycles": 10,
            "cpu_s": 0.1}


# Reset test output

def test_reset_count_is_read():
    assert logic.reset_unknowns("reset checks 209\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = 1\nreset_unknowns = 0\n",
                                  "reset_unknowns = x\n"])
def test_reset_count_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)


# Case summary

def test_failures_add_up_over_cases():
    results = [result("b", ["one", "two"]), result("a"), result("c", ["three"])]
    lines, failures, missed = logic.summary(results, ["a", "b", "c"])
    assert failures == 3 and missed == 0
    assert lines[0].startswith("case a: pass")
    assert "case b: 2 failed" in lines[2]
    assert "  FAIL two" in lines


def test_listed_miss_is_counted_apart_in_either_order():
    results = [result("b", ["one", "two"]), result("a", ["three"])]
    lines, failures, missed = logic.summary(results, ["a", "b"], {"b": "known weak case"})
    assert (failures, missed) == (1, 2)
    assert "case b: 2 missed, listed" in "\n".join(lines) and "  MISS one" in lines and "  FAIL three" in lines
    lines, failures, missed = logic.summary(results, ["a", "b"], {"a": "known weak case"})
    assert (failures, missed) == (2, 1)
    lines, _, missed = logic.summary([result("a")], ["a"], {"a": "known weak case"})
    assert missed == 0 and "pass, listed as a miss" in lines[0]


def test_listed_miss_needs_its_reason(tmp_path):
    (tmp_path / "a.toml").write_text('kind = "x"\nmiss = "the reason"\n')
    (tmp_path / "b.toml").write_text('kind = "x"\n')
    assert logic.listed_misses(["a", "b"], tmp_path) == {"a": "the reason"}
    (tmp_path / "c.toml").write_text('kind = "x"\nmiss = " "\n')
    with pytest.raises(logic.BenchError):
        logic.listed_misses(["c"], tmp_path)
    with pytest.raises(FileNotFoundError):
        logic.listed_misses(["d"], tmp_path)


def test_case_that_did_not_run_fails():
    with pytest.raises(logic.BenchError):
        logic.summary([result("a")], ["a", "b"])


def test_case_ended_by_an_error_fails():
    with pytest.raises(logic.BenchError):
        logic.summary([result("a", error="Unknown: unknown output")], ["a"])


# Packed outputs

def pack(**fields):
    word, position = 0, 0
    for name, width in logic_cases.FIELDS:
        word |= fields.get(name, 0) << position
        position += width
    return word


def test_decode_known_word():
    state = logic_cases.decode(pack(range=2, coarse=(1 << 12) - 1, fine=69, dither=1, icp=7, div_rst=1, n=13,
                                    probe_dn=1, read_data=0xBEEF))
    assert (state["range"], state["coarse"], state["fine"], state["dither"]) == (2, 12, 69, 1)
    assert (state["icp"], state["pump_en"], state["div_rst"], state["n"]) == (7, 0, 1, 13)
    assert (state["probe_up"], state["probe_dn"], state["read_data"]) == (0, 1, 0xBEEF)
    assert state["thermometer"]


def test_decode_keeps_the_probe_directions_apart():
    up = logic_cases.decode(pack(probe_up=1, n=31))
    assert (up["probe_up"], up["probe_dn"], up["n"], up["read_data"]) == (1, 0, 31, 0)
    down = logic_cases.decode(pack(probe_dn=1, read_data=1))
    assert (down["probe_up"], down["probe_dn"], down["read_data"]) == (0, 1, 1)


def test_fields_fill_the_harness_word():
    harness = (Path(__file__).resolve().parent.parent / "tb" / "txpll_ctrl_harness.sv").read_text()
    top = int(re.search(r"logic \[(\d+):0\] observed;", harness)[1])
    assert sum(width for _, width in logic_cases.FIELDS) == top + 1 == 78
    assert logic_cases.decode(1 << top)["missing"] == 1


def test_status_bits_in_their_places():
    # lock 0, lol 1, cal_done 2, cal_fail 3, err 4, fine_rail 5, searching 6, ref_lost 7, retries 9:8,
    # ref_missing 10
    status = logic_cases.decode_status(1 << 10 | 2 << 8 | 1 << 6 | 1 << 3 | 1)
    assert (status["lock"], status["lol"], status["cal_done"], status["cal_fail"]) == (1, 0, 0, 1)
    assert (status["err"], status["fine_rail"], status["searching"], status["ref_lost"]) == (0, 0, 1, 0)
    assert (status["retries"], status["ref_missing"]) == (2, 1)
    assert logic_cases.decode_status(0b10)["lol"] == 1 and logic_cases.decode_status(0b10)["lock"] == 0
    assert logic_cases.decode_status(1 << 7)["ref_lost"] == 1


def test_band_read_fields():
    assert logic_cases.band_read(25 << 8 | 30 << 2 | 3) == {"range": 3, "coarse": 30, "icp": 25}
    assert logic_cases.band_read(1 << 8 | 1 << 2) == {"range": 0, "coarse": 1, "icp": 1}


@pytest.mark.parametrize("coarse", [0b1011, 1 << 30])
def test_decode_flags_a_broken_thermometer(coarse):
    assert not logic_cases.decode(pack(coarse=coarse))["thermometer"]


# Expected codes from a table

def table():
    bands = [[[2.0e9 * 1.03 ** coarse * (1 + 0.2 * band), 2.2e9 * 1.03 ** coarse * (1 + 0.2 * band)]
              for coarse in range(32)] for band in range(4)]
    return {"bands": bands, "dither_step_hz": 1e6, "fine_step_hz": 1e6, "kvp_hz_per_v": 1e8,
            "kvp_points": []}


def test_band_target_inverts_the_band():
    dco = loop_model.Dco(table())
    for fine in (10.0, 64.0, 117.0):
        frequency = dco.frequency(1, 5, fine)
        assert logic_cases.band_target(dco, 8, frequency / 8, 1, 5) == pytest.approx(fine, abs=1e-6)


def test_codes_per_unit_from_neighbour():
    dco = loop_model.Dco(table())
    expected = (dco.frequency(0, 11, 64) - dco.frequency(0, 10, 64)) / dco.fine_slope(0, 10, 64)
    assert logic_cases.codes_per_unit(dco, 0, 10) == pytest.approx(expected)
    below = (dco.frequency(0, 31, 64) - dco.frequency(0, 30, 64)) / dco.fine_slope(0, 31, 64)
    assert logic_cases.codes_per_unit(dco, 0, 31) == pytest.approx(below)
    assert 25 < expected < 50


# Reset test on the RTL

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_test_passes_on_the_rtl(tmp_path):
    unknowns, _ = logic.reset_test(tmp_path)
    assert unknowns == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_test_catches_an_unreset_output(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "cases" / "logic_reset_bug.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True, capture_output=True)
    sources = [copy / "rtl" / path.name for path in logic.RTL]
    unknowns, text = logic.reset_test(tmp_path / "run", sources)
    assert unknowns == 1
    assert "unknown outputs" in text


# Release seen by the plant

def test_decode_gives_the_falling_edge_inputs():
    state = logic_cases.decode(pack(pump_en=0, pfd_rst=1, pump_on=1, pfd_hold=0, probe_dn_on=1))
    assert (state["pump_en"], state["pfd_rst"], state["pump_on"], state["pfd_hold"]) == (0, 1, 1, 0)
    assert (state["probe_up_on"], state["probe_dn_on"]) == (0, 1)
    assert logic_cases.decode(pack(probe_up_on=1))["probe_dn_on"] == 0


def test_plant_releases_the_pump_at_the_falling_edge():
    data = logic_cases.table("tt")
    codes = dict(data["codes_4g8"], fine=data["codes_4g8"]["fine"], dither=0, icp=6, div_rst=0)
    released = loop_model.Plant(data, 16)
    released.cycle(dict(codes, pump_en=0, pfd_rst=1, pump_on=1, pfd_hold=0))
    assert released.pump_enabled and not released.pfd_reset
    held = loop_model.Plant(data, 16)
    held.cycle(dict(codes, pump_en=0, pfd_rst=1))
    assert not held.pump_enabled and held.pfd_reset


# Dither and bias timer helpers

@pytest.mark.parametrize("fraction, expected", [(1024, [0, 0, 0, 1, 0, 0, 0, 1]), (3072, [0, 1, 1, 1, 0, 1, 1, 1]),
                                                (0, [0] * 8), (2048, [0, 1, 0, 1, 0, 1, 0, 1])])
def test_first_order_dither_from_an_empty_residue(fraction, expected):
    assert logic_cases.first_order(fraction, 8) == expected


def states(levels):
    return [{"bias_fast": level} for level in levels]


def test_bias_fall_after_the_bypass_was_on():
    assert logic_cases.bias_fall(states([0, 0, 1, 1, 1, 0, 0]), 0) == 5
    assert logic_cases.bias_fall(states([1, 1, 0, 1, 0]), 3) == 4


@pytest.mark.parametrize("levels", [[0, 0, 0], [1, 1, 1], []])
def test_bias_fall_without_a_fall_is_none(levels):
    assert logic_cases.bias_fall(states(levels), 0) is None


# Band overlap, start window and the 20 % plant

def test_overlap_of_a_band_with_its_neighbours_takes_the_least():
    dco = loop_model.Dco(table())
    # bands 3 % apart with a 10 % span overlap their neighbours by about 70 % of the span
    low, high = dco.frequency(0, 10, 0), dco.frequency(0, 10, 127)
    above = (high - dco.frequency(0, 11, 0)) / (high - low)
    below = (dco.frequency(0, 9, 127) - low) / (high - low)
    assert logic_cases.overlap(dco, 0, 10) == pytest.approx(min(above, below))
    # the end codes have one neighbour
    top = (dco.frequency(0, 0, 127) - dco.frequency(0, 1, 0)) / (dco.frequency(0, 0, 127) - dco.frequency(0, 0, 0))
    assert logic_cases.overlap(dco, 0, 0) == pytest.approx(top)
    assert 0.6 < logic_cases.overlap(dco, 0, 10) < 0.8


def test_narrowed_bands_overlap_by_the_share_at_least():
    data = logic_cases.table("tt")
    for share in (0.2, 0.4):
        dco = loop_model.Dco(logic_cases.narrowed_bands(data, share))
        least = min(logic_cases.overlap(dco, r, c) for r in range(4) for c in range(32))
        assert least == pytest.approx(share, abs=0.005)
    assert "codes_4g8" not in logic_cases.narrowed_bands(data, 0.2)


def test_start_window_grows_as_the_overlap_shrinks():
    data = logic_cases.table("tt")
    dco = loop_model.Dco(data)
    wide = logic_cases.start_window(dco, 2, 27, 4.8e9, 64)
    narrow = logic_cases.start_window(loop_model.Dco(logic_cases.narrowed_bands(data, 0.2)), 2, 27, 4.8e9, 64)
    assert 25 < wide < 36
    assert 54 < narrow < 60
    # a longer count window leaves less count error
    assert logic_cases.start_window(dco, 2, 27, 4.8e9, 256) < wide



class LineBand:
    """One band of 1 MHz a fine code from 4.7 GHz, its code 64 raised by bump."""

    def __init__(self, bump=0.0):
        self.bump = bump

    def frequency(self, range_code, coarse, fine):
        return 4.7e9 + 1e6 * fine + (self.bump if fine == 64 else 0.0)


def test_start_window_adds_the_bow_of_the_band_either_way(monkeypatch):
    monkeypatch.setattr(logic_cases, "overlap", lambda dco, range_code, coarse: 0.5)
    straight = logic_cases.start_window(LineBand(), 1, 10, 4.8e9, 64)
    # 127 (1 - 0.5) / 2, the counting and half a code
    counting = 127 * (1 / 512 + 1 / 2048) / (127e6 / 4.8e9)
    assert straight == pytest.approx(31.75 + counting + 0.5)
    assert logic_cases.start_window(LineBand(10e6), 1, 10, 4.8e9, 64) == pytest.approx(straight + 10)
    assert logic_cases.start_window(LineBand(-10e6), 1, 10, 4.8e9, 64) == pytest.approx(straight + 10)

# Plant hooks: pump probe and stopped reference

def probe_codes(data, **changes):
    codes = dict(data["codes_4g8"], dither=0, icp=loop_model.PROBE_CODE, div_rst=0, pump_en=1, pfd_rst=0,
                 probe_up=0, probe_dn=0)
    codes.update(changes)
    return codes


def test_probe_levels_lie_either_side_of_rest():
    for corner in ("tt", "ss", "ff"):
        low, high = loop_model.probe_levels(logic_cases.table(corner))
        assert low < 0 < high


@pytest.mark.parametrize("direction, level", [("probe_dn", 0), ("probe_up", 1)])
def test_probe_holds_vctrl_at_its_level(direction, level):
    data = logic_cases.table("ss")
    plant = loop_model.Plant(data, 16)
    for _ in range(20):
        plant.cycle(probe_codes(data, **{direction: 1}))
    assert plant.x == pytest.approx(loop_model.probe_levels(data)[level], rel=1e-3)
    assert not plant.comparisons


def test_probe_swaps_from_dn_to_up_within_the_settling_cycles():
    data = logic_cases.table("tt")
    low, high = loop_model.probe_levels(data)
    plant = loop_model.Plant(data, 16)
    for _ in range(20):
        plant.cycle(probe_codes(data, probe_dn=1))
    assert plant.x == pytest.approx(low, rel=1e-3)
    plant.cycle(probe_codes(data, probe_dn=1, probe_up_on=1, probe_dn_on=0))
    for _ in range(31):
        plant.cycle(probe_codes(data, probe_up=1))
    assert plant.x == pytest.approx(high, rel=1e-3)


def test_without_the_probe_the_same_codes_compare_edges():
    data = logic_cases.table("tt")
    plant = loop_model.Plant(data, 16)
    for _ in range(20):
        plant.cycle(probe_codes(data, icp=1))
    assert plant.comparisons
    assert abs(plant.x) < loop_model.probe_levels(data)[1] / 2


class Varactor:
    """A bent tuning curve, 100 MHz/V and 2 GHz/V^2, that asks for the lock cases' band."""

    def control(self, range_code, coarse, fine, volts):
        assert (range_code, coarse, fine) == (2, 27, 74)
        return 1e8 * volts + 2e9 * volts ** 2


def test_probe_count_is_the_up_count_less_the_dn_count():
    # 15 MHz + 15 MHz over 2048 cycles at 4.8 GHz
    count = logic_cases.probe_count(Varactor(), 2, 27, 74, (-0.05, 0.1), 64, 4.8e9)
    assert count == pytest.approx(3e7 * 2048 / 4.8e9)
    assert logic_cases.probe_count(Varactor(), 2, 27, 74, (0.1, -0.05), 64, 4.8e9) == pytest.approx(-count)
    assert logic_cases.probe_count(Varactor(), 2, 27, 74, (-0.05, 0.1), 256, 4.8e9) == pytest.approx(4 * count)


@pytest.mark.parametrize("probe", [(0.1,), (-0.05, 0.0, 0.1), None])
def test_probe_count_needs_both_levels(probe):
    with pytest.raises((TypeError, ValueError)):
        logic_cases.probe_count(Varactor(), 2, 27, 74, probe, 64, 4.8e9)


def test_stopped_reference_leaves_dn_to_pull_vctrl_to_its_clip():
    data = logic_cases.table("tt")
    plant = loop_model.Plant(data, 16)
    codes = probe_codes(data, icp=7)
    for _ in range(50):
        plant.cycle(codes)
    plant.reference_running = False
    for _ in range(5):
        plant.cycle(codes)
    assert plant.x == pytest.approx(data["vctrl_low_v"] - data["vrest_v"], abs=1e-6)
    plant.reference_running = True
    plant.cycle(dict(codes, pump_en=0, pfd_rst=1))
    assert plant.dn is False and plant.up is False


# Search mirror: the nearer of the bracketing pair

def pair_table(nearer_upper):
    # bands 4 % apart at fine 64; the target 4.8 GHz sits 30 % or 70 % of the way from coarse 10 up
    step = 1.04
    offset = 0.3 if nearer_upper is False else 0.7
    base = 4.8e9 / step ** (10 + offset)
    bands = [[[base * step ** c * 0.95, base * step ** c / 0.95] for c in range(32)] for _ in range(4)]
    data = {"bands": bands, "dither_step_hz": 1e6, "fine_step_hz": 1e6, "kvp_hz_per_v": 1e8, "kvp_points": []}
    return loop_model.Dco(data)


@pytest.mark.parametrize("nearer_upper, expected", [(False, 10), (True, 11)])
def test_search_keeps_the_nearer_code_at_fine_64(nearer_upper, expected):
    found = loop_model.search(pair_table(nearer_upper), 16, 300e6, count_shift=8, probe=(-0.077, 0.077))
    assert found["coarse"] == expected
    assert abs(found["fine_start"] - 64) < 40
