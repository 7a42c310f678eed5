import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_ratio  # noqa: E402

VDD = 0.7


def clocks(ratio, cycles=6, period=100e-12, steps=40):
    """A square input clock and a feedback that rises once every ratio input cycles, shortly after an input edge."""
    time = np.arange(cycles * ratio * steps) * period / steps
    phase = (time / period) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    count = np.floor(time / period)
    feedback = np.where((count % ratio) < ratio / 2, VDD, 0.0)
    return time, clock, feedback


@pytest.mark.parametrize("ratio", [8, 13, 16])
def test_known_ratio_is_counted(ratio):
    assert set(divider_ratio.ratios(*clocks(ratio), VDD)) == {ratio}


def test_ratio_off_by_one_shows():
    time, clock, _ = clocks(13)
    _, _, feedback = clocks(12, cycles=7)
    feedback = feedback[:time.size]
    assert set(divider_ratio.ratios(time, clock, feedback, VDD)) == {12}


def test_too_few_feedback_edges_raise():
    time, clock, feedback = clocks(16, cycles=3)
    with pytest.raises(ValueError):
        divider_ratio.ratios(time, clock, feedback, VDD)


def test_file_round_trip_and_garbled_file(tmp_path):
    time, clock, feedback = clocks(9)
    good = tmp_path / "ratio_9"
    np.savetxt(good, np.column_stack([time, clock, time, feedback]))
    assert set(divider_ratio.count(good, VDD)) == {9}
    bad = tmp_path / "ratio_bad"
    bad.write_text("0 0.1 0\n1e-12 x 1e-12 0.7\n")
    with pytest.raises(ValueError):
        divider_ratio.count(bad, VDD)
    with pytest.raises(OSError):
        divider_ratio.count(tmp_path / "missing", VDD)
