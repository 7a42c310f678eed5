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
    stub.extra_ratios = lambda: ()
    stub.run = lambda folder, table, extra: {"lock_error_ps": 4.0, "response": {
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


def test_comparison_fits_the_start_frequency_before_a_later_step(capsys):
    # The transistors start 2 MHz fast; stepped at edge 3 the fit finds it and the model follows.
    table = synthetic_table()
    start = {"range": 2, "coarse": 10, "fine": 64, "accumulator": 64.0, "vctrl_v": table["vrest_v"],
             "offset_s": -2e-12, "ratio": 16, "pump_code": 8}
    transistor = lm.step_response(table, dict(start, frequency_error_hz=2e6), 30e-12, 10, 3)
    bench.compare(table, {"start": start, "step_s": 30e-12, "step_cycle": 3, "phase_error_s": transistor})
    printed = capsys.readouterr().out
    fitted = float(printed.split("start_frequency_error_mhz = ")[1].split()[0])
    error = float(printed.split("model_error_pct = ")[1].split()[0])
    assert fitted == pytest.approx(2.0, rel=0.05) and error < 1


def test_table_figures_print_the_drift_and_charge_ratio(capsys):
    table = dict(synthetic_table(), drift_ppm_per_ns={"bands": -1.5, "code_n16": 0.25},
                 cpu_minutes=2.0, cpu_minutes_by_run={"bands": 1.0, "code_n16": 1.0})
    bench.table_figures(table)
    printed = capsys.readouterr().out
    assert "drift_code_n16_ppm_per_ns = 0.25" in printed and "drift_bands_ppm_per_ns = -1.5" in printed
    assert "pump_charge_ratio = 0.75" in printed
    assert "characterise_bands_cpu_minutes = 1" in printed
    assert "probe_low_mv = -100" in printed and "probe_high_mv = 100" in printed
    assert "probe_step_mhz = 76" in printed and "probe_small_signal_mhz = 152" in printed
    assert "probe_gain_ratio = 0.5" in printed
    # the synthetic curves are straight, so every range reads its own Kvp
    assert all(f"probe_gain_ratio_range{r} = 1\n" in printed for r in range(4))
    modelled = lm.Dco(table).control(2, 10, 64, 0.1) * 2
    error = float(printed.split("probe_model_error_pct = ")[1].split()[0])
    assert error == pytest.approx(100 * (modelled / 76e6 - 1), abs=0.1)
    del table["pump_charge_ratio"]
    with pytest.raises(KeyError):
        bench.table_figures(table)
