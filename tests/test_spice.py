import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

GOOD = """Circuit: divider
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node xdco.xfine0.n3
ratio_errors = 0
"""


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut a b c missing",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"a\"",
    "run simulation(s) aborted",
    "Warning: source stepping failed",
    "Error on line 12 : r1 a 0 {rload}",
    "ERROR: (internal)  This can't happen -- called from NIiter",
    "Error: no such vector v(fb)",
])
def test_failure_lines_are_caught(line):
    assert spice.failure(GOOD + line + "\n") == line.strip()


def test_ordinary_log_passes():
    assert spice.failure(GOOD) is None


def test_figure_names_with_error_are_not_failures():
    assert spice.failure("lock_error_ps = 3.2\ncount_error = 0\n") is None


def test_figures_read_every_line():
    found = spice.figures("f_ghz = 4.81\nnoise\nswing_mv = -1.5e2\n")
    assert found == {"f_ghz": 4.81, "swing_mv": -150.0}


def test_real_run_and_failed_run(tmp_path):
    good = "divider of two resistors\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "7.500000e-01" in spice.run(good, tmp_path / "good", "half")
    broken = "missing cell\nv1 a 0 1\nx1 a 0 nothing_here\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(broken, tmp_path / "broken", "missing")


def test_run_all_keeps_order_and_fails_on_one(tmp_path):
    deck = "level {0}\nv1 a 0 {0}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    logs = spice.run_all([(deck.format(k), tmp_path / f"r{k}", "run") for k in (1, 2)], at_once=2)
    assert "1.000000e+00" in logs[0] and "2.000000e+00" in logs[1]
    with pytest.raises(spice.SpiceError):
        spice.run_all([(deck.format(1), tmp_path / "a", "run"), ("bad\nx1 a nothing\n.end\n", tmp_path / "b", "run")])
