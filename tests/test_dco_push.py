"""Pushing figures of the DCO supply bench with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_push  # noqa: E402
from dco_codes import RunError  # noqa: E402
from test_dco_codes import ring_kinds  # noqa: E402


def test_pushing_known_answer_and_sign():
    below, above = dco_push.pushing([4.8e9 * (1 - 0.003), 4.8e9, 4.8e9 * (1 + 0.004)])
    assert below == pytest.approx(0.3) and above == pytest.approx(0.4)
    below, above = dco_push.pushing([4.8e9 * (1 + 0.002), 4.8e9, 4.8e9 * (1 - 0.002)])
    assert below == pytest.approx(-0.2) and above == pytest.approx(-0.2)


def test_pushing_with_a_missing_frequency_fails():
    with pytest.raises(RunError):
        dco_push.pushing([0.0, 4.8e9, 4.81e9])
    with pytest.raises(ValueError):
        dco_push.pushing([4.8e9, 4.81e9])


@pytest.mark.parametrize("values, expected", [([0.2, -0.45], -0.45), ([-0.45, 0.2], -0.45), ([0.3, 0.1], 0.3)])
def test_worst_in_either_order(values, expected):
    assert dco_push.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RunError):
        dco_push.worst([])


def test_settled_period_of_a_steady_ring():
    kinds = ring_kinds([(0.0, 300e-12)], 2.5e-9)
    assert dco_push.settled_period(kinds, 1.0e-9, 2.2e-9) == pytest.approx(300e-12, rel=1e-5)


def test_drifting_ring_is_not_settled():
    kinds = ring_kinds([(0.0, 300e-12), (1.6e-9, 300.3e-12)], 2.5e-9)
    with pytest.raises(RunError):
        dco_push.settled_period(kinds, 1.0e-9, 2.2e-9)
    assert np.all(np.diff(kinds[0]) > 0)
