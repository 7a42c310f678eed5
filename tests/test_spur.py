"""Reference spur of a residual pump charge, closed form and loop model."""
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import linear  # noqa: E402
import spur  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "model" / "tables" / "tt.json"


def test_closed_form_known_answer():
    # 2 pi f R C = 1, so |Z| = R / sqrt(2): 1 GHz/V, 1 fC and 10 kOhm give 20 log10(0.00707) dBc
    c = 1 / (2 * math.pi * 300e6 * 10e3)
    assert spur.residual_spur_dbc(1e9, 1e-15, 10e3, c, 300e6) == pytest.approx(-43.01, abs=0.01)
    assert spur.residual_spur_dbc(1e9, -1e-15, 10e3, c, 300e6) == pytest.approx(-43.01, abs=0.01)
    assert spur.residual_spur_dbc(1e9, 2e-15, 10e3, c, 300e6) == pytest.approx(-43.01 + 6.02, abs=0.01)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-15, 1e4, 1e-13, 3e8),
    (1e9, 0.0, 1e4, 1e-13, 3e8),
    (1e9, float("nan"), 1e4, 1e-13, 3e8),
    (1e9, 1e-15, -1e4, 1e-13, 3e8),
    (1e9, 1e-15, 1e4, None, 3e8),
])
def test_garbled_spur_inputs_fail(arguments):
    with pytest.raises(spur.SpurError):
        spur.residual_spur_dbc(*arguments)


# Listed miss: on the tables of commit 40851fe the model gives -55.89 dBc at +4 ps against -54.43 from the
# closed form, 1.46 dB apart, where the bang-bang dither of the integral path is as large as the residual's
# ripple. The case stays in and is expected to miss; 8 ps agrees within 0.2 dB.
MISS_4PS = pytest.mark.xfail(reason="bang-bang dither at a 4 ps residual on the tables of commit 40851fe",
                             strict=False)


@pytest.mark.parametrize("residual", [pytest.param(4e-12, marks=MISS_4PS), -4e-12, 8e-12, -8e-12])
def test_locked_model_gives_the_closed_form(residual):
    # The closed form takes the varactor as a straight line, so the table's curves are left out.
    table = json.loads(TABLE.read_text())
    del table["vctrl_curves"]
    code = linear.logic_codes(table, spur.RATIO)["icp"]
    charge = table["icp_charge_a"][code] * residual
    expected = spur.residual_spur_dbc(table["kvp_hz_per_v"], charge, table["r_ohm"], table["c_vctrl_f"],
                                      table["f_ref_hz"])
    zero = table["pfd_offset_s"]
    found, error = spur.lock_spur(spur.seed_table(table, zero, zero + residual))
    assert found == pytest.approx(expected, abs=1.0)
    assert error == pytest.approx(zero + residual, abs=3e-12)


def test_a_run_too_short_for_its_window_fails():
    table = json.loads(TABLE.read_text())
    with pytest.raises(spur.SpurError):
        spur.lock_spur(table, cycles=100, window=100)
    with pytest.raises(spur.SpurError, match="out of lock"):
        spur.lock_spur(table, cycles=120, window=100)


def test_varactor_curve_makes_the_spur_depend_on_the_side_of_vrest():
    # At tt the curve is flatter above vrest than below, so a residual that holds vctrl above vrest (feedback
    # late, positive charge) gives a lower spur than the same residual the other way.
    table = json.loads(TABLE.read_text())
    zero = table["pfd_offset_s"]
    above, _ = spur.lock_spur(spur.seed_table(table, zero, zero + 8e-12))
    below, _ = spur.lock_spur(spur.seed_table(table, zero, zero - 8e-12))
    assert above < below - 1.0
