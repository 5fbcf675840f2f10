"""Tests of the ideal second-order loop (model/loop2.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop2  # noqa: E402


def test_mean_bit_tracks_dc_input():
    # a 1-bit loop's mean output equals u / Vd: +0.25 and -0.4 (both signs, unequal values)
    for u, vd in ((0.075, 0.3), (-0.24, 0.6)):
        _, y = loop2.loop([u] * 4000, vd)
        assert sum(y) / len(y) == pytest.approx(u / vd, abs=0.01)


def test_first_step_is_half_the_difference():
    # from zero, x2 = 0 picks y = +1: x1 = 0.5 (u - Vd)
    x1, y = loop2.loop([0.3], 0.6)
    assert y == [1] and x1 == [pytest.approx(-0.15)]


def test_swing_scales_with_vd_and_stays_bounded():
    u = loop2.sine(0.1, 1 / 512, 4096)
    a = max(abs(x) for x in loop2.loop(u, 0.2)[0])
    b = max(abs(x) for x in loop2.loop([2 * v for v in u], 0.4)[0])
    assert b == pytest.approx(2 * a, rel=1e-9)
    assert 0.9 * 0.2 < a < 1.5 * 0.2


def test_flipped_comparator_diverges():
    x1, _ = loop2.loop([0.0] * 200, 0.3, sign=-1)
    assert max(abs(x) for x in x1) > 10 * 0.3


def test_planned_levels_exceed_the_swing_and_working_levels_do_not():
    # DAC +-0.6 V with half-scale input: the output leaves +-0.3 V; Vd = 0.22 V keeps it inside
    assert 0.6 * loop2.peak_x1(0.5) > 0.3
    assert 0.22 * loop2.peak_x1(0.5) <= 0.3


@pytest.mark.parametrize("vd", [0.0, -0.3, float("nan")])
def test_bad_dac_level_fails(vd):
    with pytest.raises(ValueError):
        loop2.loop([0.1], vd)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        loop2.loop([], 0.3)
