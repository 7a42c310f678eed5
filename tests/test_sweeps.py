import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweeps  # noqa: E402


def test_margin_one_sided():
    assert sweeps.margin(3.0, {"name": "a", "max": 5}) == pytest.approx((40.0, "%"))
    assert sweeps.margin(5.0, {"name": "a", "min": 4}) == pytest.approx((25.0, "%"))
    assert sweeps.margin(6.0, {"name": "a", "max": 5})[0] == pytest.approx(-20.0)


def test_margin_two_sided_takes_the_nearer_side():
    row = {"name": "a", "min": -3, "max": 3}
    assert sweeps.margin(1.5, row)[0] == pytest.approx(50.0)
    assert sweeps.margin(-1.5, row)[0] == pytest.approx(50.0)
    assert sweeps.margin(-2.4, row)[0] == pytest.approx(20.0)


def test_margin_at_a_zero_limit_is_in_the_unit():
    assert sweeps.margin(2.0, {"name": "a", "max": 0, "unit": "steps"}) == (-2.0, "steps")
    assert sweeps.margin(0.0, {"name": "a", "max": 0, "unit": "steps"}) == (0.0, "steps")


def test_margin_needs_a_limit():
    with pytest.raises(sweeps.SweepError):
        sweeps.margin(1.0, {"name": "a"})


def test_summary_figures():
    log = ("noise\npump_offset ss temp=-40.0: vrest_v=0.3292, flop_offset_ps=1.874\n"
           "row pump_offset, met on the schematic: -1.778 ps\n")
    assert sweeps.summary_figures(log, "pump_offset") == {
        "ss temp=-40.0": {"vrest_v": 0.3292, "flop_offset_ps": 1.874}}
    assert sweeps.summary_figures(log, "dco_push") == {}
    assert sweeps.summary_figures("loop tt: a=1, loop_devices=614 and 3 more\n", "loop") == {
        "tt": {"a": 1.0, "loop_devices": 614.0}}


def test_summary_figures_garbled_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.summary_figures("divider tt: ratio_errors=two\n", "divider")


def test_row_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npushing,tt,0.154,%/%,schematic\n")
    assert sweeps.row_values(path) == {"pushing": 0.154}
    with pytest.raises(sweeps.SweepError):
        sweeps.row_values(tmp_path / "missing.csv")
    path.write_text("row,where,value\npushing,tt,fast\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.row_values(path)
    path.write_text("name,figure\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.row_values(path)


def test_configuration_lists_benches_with_corners():
    rows, benches = sweeps.configuration()
    assert "loop" in benches and "logic" not in benches
    assert rows["pushing"]["max"] == 0.5


def test_printed_figures():
    log = "case = ss_cold, code = 3 26 64\nswing_mv = 190.7\ncpu_min = 0.52\n# note = 3\n"
    assert sweeps.printed_figures(log) == {"swing_mv": 190.7, "cpu_min": 0.52}


def test_collect_reads_what_a_run_left(tmp_path):
    case = ("0.3 fF", "dco_push", "tt", ["cwire=0.3e-15"])
    name = sweeps.case_name(case)
    assert sweeps.collect(case, tmp_path)["error"] == "not run"
    (tmp_path / f"{name}.status").write_text("0 0.72 abc1234\n")
    (tmp_path / f"{name}.log").write_text("dco_push tt cwire=3e-16: pushing_pct_per_pct=0.16, cpu_min=0.7\n")
    (tmp_path / name / "spec" / "dco_push" / "tt_cwire_3e-16").mkdir(parents=True)
    (tmp_path / name / "spec" / "dco_push" / "tt_cwire_3e-16" / "command.log").write_text(
        "pushing_pct_per_pct = 0.16\ncpu_min = 0.7\n")
    (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npushing,tt,0.16,%/%,s\n")
    found = sweeps.collect(case, tmp_path)
    assert found["error"] == "" and found["exit"] == 0 and found["commit"] == "abc1234"
    assert found["rows"] == {"pushing": 0.16} and found["figures"]["cpu_min"] == 0.7
    (tmp_path / f"{name}.status").write_text("zero\n")
    assert "garbled" in sweeps.collect(case, tmp_path)["error"]


def test_summary_of_a_failed_command_is_an_error():
    with pytest.raises(sweeps.SweepError, match="exited with 1"):
        sweeps.summary_figures("model ss temp=-40.0: the command of bench model exited with 1: spice.SpiceError: x; "
                               "see build/log\n", "model")
