import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_dco  # noqa: E402
import spice  # noqa: E402

LOG = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(bias_dco.FIGURES))


def test_deck_fills_codes_and_includes():
    text = bias_dco.deck(".temp 25\n", ["/x/ring_bias.spice", "/x/dco.sp"], 2, 17, 96, 1.01, 0, -0.02)
    assert text.startswith("Ring bias figures at one DCO code\n.temp 25\n.include /x/ring_bias.spice\n")
    assert ".param range_code=2 coarse_code=17 fine_code=96 supply_scale=1.01 fast=0 vctrl_offset=-0.02" in text
    assert bias_dco.SETTINGS not in text


def test_vctrl_offset_drives_the_varactor_source():
    text = bias_dco.deck("", [], 0, 31, 64, vctrl_offset=0.02)
    assert "vctrl_offset=0.02\n" in text
    assert "voffset vctrl vrest dc {vctrl_offset}" in text
    assert "vctrl_offset=0\n" not in bias_dco.deck("", [], 0, 31, 64, vctrl_offset=-0.02)


@pytest.mark.parametrize("codes", [(4, 0, 0), (0, 32, 0), (0, 0, 128), (-1, 0, 0)])
def test_deck_refuses_codes_out_of_range(codes):
    with pytest.raises(ValueError, match="out of range"):
        bias_dco.deck("", [], *codes)


def test_deck_without_settings_line_raises(tmp_path, monkeypatch):
    broken = tmp_path / "bias_dco.sp"
    broken.write_text("title\n.param range_code=1\n.end\n")
    monkeypatch.setattr(bias_dco, "DECK", broken)
    with pytest.raises(ValueError, match="settings line"):
        bias_dco.deck("", [], 0, 0, 0)


def test_figures_read_every_name():
    found = bias_dco.figures(LOG)
    assert list(found) == list(bias_dco.FIGURES)
    assert found["freq_ghz"] == 0.5
    assert found["vrest_mv"] == len(bias_dco.FIGURES) - 0.5


@pytest.mark.parametrize("missing", ["freq_ghz", "start_leak_na"])
def test_missing_figure_raises(missing):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(spice.SpiceError, match=missing):
        bias_dco.figures(log)


def test_garbled_figure_raises():
    log = LOG.replace("tail_ua = 1.5", "tail_ua = nan-ish")
    with pytest.raises(spice.SpiceError, match="tail_ua"):
        bias_dco.figures(log)


def test_crossing_header_overrides_temperature_and_passives():
    text = bias_dco.corner_header("ss", temp=-40, passives=0.8)
    lines = text.splitlines()
    assert ".temp -40" in lines and ".temp 125" not in lines
    assert lines[-2:] == [".param rscale=0.8", ".param cscale=0.8"]
    assert bias_dco.corner_header("ss") == bias_dco.header.header("ss")
