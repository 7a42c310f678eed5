import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import margins  # noqa: E402

ROWS = {
    "lock": {"name": "lock", "max": 10, "unit": "ps", "about": "offset (schematic, transistor loop)"},
    "dco_high_cold": {"name": "dco_high_cold", "min": 5.04, "unit": "GHz", "corners": ["ss"],
                      "about": "top (schematic, DCO tuning bench)"},
    "jitter_stretch": {"name": "jitter_stretch", "max": 3.5, "stretch": True, "about": "rms (model, estimate)"},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_least_margin_over_corners_in_both_orders(tmp_path):
    for order in (("tt", 4.0, "ss", 8.0), ("tt", 8.0, "ss", 4.0)):
        values = margins.read_values(write(tmp_path, f"lock,{order[0]},{order[1]},ps,schematic\n"
                                                     f"lock,{order[2]},{order[3]},ps,schematic\n"
                                                     "lock,ff,5.0,ps,schematic\n"))
        line = margins.table({"lock": ROWS["lock"]}, values)[0]
        assert line[-2] == "20.0 %"
        assert line[-1] == "schematic, transistor loop"


def test_row_at_one_corner_and_missing_figures(tmp_path):
    values = margins.read_values(write(tmp_path, "dco_high_cold,ss,5.1,GHz,schematic\n"))
    lines = margins.table(ROWS, values)
    cold = lines[1]
    assert cold[1:4] == ["", "5.1", ""]
    assert cold[-2] == "1.2 %"
    assert lines[0][-2] == "no figure"
    assert lines[2][0] == "jitter_stretch (stretch)"


def test_some_corners_missing_is_said(tmp_path):
    values = margins.read_values(write(tmp_path, "lock,tt,5.0,ps,schematic\n"))
    assert margins.table({"lock": ROWS["lock"]}, values)[0][-2] == "50.0 % (corners missing)"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "none.csv")
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, "lock,tt,fast,ps,schematic\n"))
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path, "lock,nokit,1.0,ps,schematic\n"))


def test_a_row_of_a_bench_without_corners_stands_at_tt(tmp_path):
    rows = {"logic_bench": {"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "checks"}}
    values = margins.read_values(write(tmp_path, "logic_bench,tt,0.0,checks,configured\n"))
    line = margins.table(rows, values, ["loop"])[0]
    assert line[1:4] == ["0", "", ""] and line[-2] == "0 checks"
