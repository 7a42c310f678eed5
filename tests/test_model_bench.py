"""Figures of the model and loop benches, with the transistor loop stubbed."""
import math
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import loop_model as lm  # noqa: E402
from test_model import synthetic_table  # noqa: E402


def test_model_error_known_answer_and_failures():
    assert bench.model_error([-30e-12, -20e-12, -10e-12], [-30e-12, -23e-12, -9e-12], 30e-12) == pytest.approx(10)
    assert bench.model_error([-30e-12, -20e-12], [-30e-12, -26e-12], -30e-12) == pytest.approx(20)
    with pytest.raises(bench.BenchError):
        bench.model_error([1e-12], [1e-12, 2e-12], 30e-12)
    with pytest.raises(bench.BenchError):
        bench.model_error([1e-12, math.nan], [1e-12, 2e-12], 30e-12)
    with pytest.raises(bench.BenchError):
        bench.model_error([1e-12], [1e-12], 0.0)


def test_headroom_takes_the_largest_current_in_either_order():
    table = synthetic_table()
    assert bench.icp_headroom(table, {8: 20, 16: 10}) == pytest.approx(31 / 20)
    assert bench.icp_headroom(table, {16: 10, 8: 20}) == pytest.approx(31 / 20)
    with pytest.raises(bench.BenchError):
        bench.icp_headroom(table, {8: 0})


def test_pump_code_falls_as_the_ratio_rises():
    codes = bench.pump_codes(synthetic_table())
    assert sorted(codes) == list(range(8, 17))
    assert codes[8] > codes[16]


def test_rounded_keeps_seven_digits():
    assert bench.characterise.rounded({"a": [1.23456789e-12, 3]}) == {"a": [1.234568e-12, 3]}


def test_loop_comparison_against_the_model_itself(monkeypatch, tmp_path, capsys):
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "fine": 64, "accumulator": 64.25, "vctrl_v": table["vrest_v"] + 0.002,
             "offset_s": -3e-12, "ratio": 16, "pump_code": 8, "track_shift": 8}
    own = lm.step_response(table, start, 30e-12, 10, 1)
    shifted = [e + (6e-12 if k >= 1 else 0.0) for k, e in enumerate(own)]
    stub = types.ModuleType("loop")
    stub.run = lambda folder, table: {"lock_error_ps": 4.0, "response": {
        "step_s": 30e-12, "cycles": list(range(10)), "phase_error_s": shifted, "start": start}}
    monkeypatch.setitem(sys.modules, "loop", stub)
    failures = []
    bench.loop_bench(tmp_path, table, failures)
    printed = capsys.readouterr().out
    assert "lock_error_ps = 4" in printed
    assert "model_error_pct = 20" in printed and not failures


def test_start_frequency_error_is_found_from_the_cycles_before_the_step():
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "fine": 64, "accumulator": 64.0, "vctrl_v": table["vrest_v"],
             "offset_s": -2e-12, "ratio": 16, "pump_code": 8}
    shifted = dict(start, frequency_error_hz=-3e6)
    before = lm.step_response(table, shifted, 0.0, 4, 4)
    assert bench.start_frequency_error(table, start, before) == pytest.approx(-3e6, rel=0.05)
    before = lm.step_response(table, dict(start, frequency_error_hz=2e6), 0.0, 4, 4)
    assert bench.start_frequency_error(table, start, before) == pytest.approx(2e6, rel=0.05)


def shared_corner(folder, netlist="* cells\nN1 a b c d nmos_lvt l=21n nfin=8\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text("* tt\n.temp 25\n")
    (folder / "cells.sp").write_text(netlist)
    return types.SimpleNamespace(name="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, cwire=1.5e-16,
                                 header=folder / "header.sp", netlist=folder / "cells.sp")


def test_table_key_follows_devices_and_sources_but_not_comments(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n")
    key = bench.table_key(shared_corner(tmp_path / "a"), [source])
    assert bench.table_key(shared_corner(tmp_path / "b", "* other bench\nN1 a b c d nmos_lvt l=21n nfin=8\n"),
                           [source]) == key
    assert bench.table_key(shared_corner(tmp_path / "c", "* cells\nN1 a b c d nmos_lvt l=21n nfin=16\n"),
                           [source]) != key
    moved = shared_corner(tmp_path / "d")
    moved.cscale = 0.8
    assert bench.table_key(moved, [source]) != key
    source.write_text("* deck\nR1 a b 1k\n")
    assert bench.table_key(shared_corner(tmp_path / "e"), [source]) != key


def test_corner_table_characterises_once_and_fails_on_a_garbled_file(monkeypatch, tmp_path):
    runs = []
    table = synthetic_table()

    def characterised(corner, generator):
        runs.append(corner.name)
        return table

    monkeypatch.setattr(bench.characterise, "characterise", characterised)
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n")
    cache = tmp_path / "cache"
    first, read = bench.corner_table(shared_corner(tmp_path / "model"), cache, [source])
    assert read is None and runs == ["tt"]
    second, read = bench.corner_table(shared_corner(tmp_path / "loop", "* loop\nN1 a b c d nmos_lvt l=21n nfin=8\n"),
                                      cache, [source])
    assert read is not None and runs == ["tt"]
    assert second["kvp_hz_per_v"] == pytest.approx(first["kvp_hz_per_v"])
    read.write_text("{ not json")
    with pytest.raises(bench.characterise.CharacterisationError):
        bench.corner_table(shared_corner(tmp_path / "again"), cache, [source])
