"""Pure parts of the DCO code search: decisions, interpolation and failed runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_codes  # noqa: E402


def ring(folder, frequency, stop=8e-9, step=1e-12, amplitude=0.3, log="Doing analysis at TEMP = 25\n"):
    t = np.arange(0.0, stop, step)
    diff = amplitude * np.sin(2 * np.pi * frequency * t)
    rows = ["time diff v(vrest) supply"]
    rows += [f"{a:.6e} {b:.6e} 0.4 2.5e-3" for a, b in zip(t, diff)]
    Path(folder, "dco_run.txt").write_text("\n".join(rows) + "\n")
    Path(folder, "ngspice.log").write_text(log)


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
    Path(tmp_path, "ngspice.log").write_text("ok\n")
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
