import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gain_ratio  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_parse_figures_reads_numbers_only():
    with open(os.path.join(CASES, "gain_ratio_run.log")) as handle:
        figures = gain_ratio.parse_figures(handle.read())
    assert figures == {"add_p1": 1.0, "add_p2": 1.02, "add_m1": 0.6, "add_m2": 0.58}


def test_missing_sample_raises():
    with open(os.path.join(CASES, "gain_ratio_run.log")) as handle:
        figures = gain_ratio.parse_figures(handle.read())
    assert gain_ratio.samples(figures, "add_p", 2) == [1.0, 1.02]
    with pytest.raises(KeyError):
        gain_ratio.samples(figures, "add_p", 3)


def test_gain_known_answer_and_sign():
    # an offset of 0.1 V rides on both sets and must cancel
    plus = [0.1 + 8 * 1e-3] * 3
    minus = [0.1 - 8 * 1e-3] * 3
    assert gain_ratio.gain(plus, minus, 1e-3, -1e-3) == pytest.approx(8.0, rel=1e-12)
    assert gain_ratio.gain(minus, plus, 1e-3, -1e-3) == pytest.approx(-8.0, rel=1e-12)


def test_gain_refuses_bad_input():
    with pytest.raises(ValueError):
        gain_ratio.gain([], [1.0], 1e-3, -1e-3)
    with pytest.raises(ValueError):
        gain_ratio.gain([1.0], [1.0], 1e-3, 1e-3)


def test_ratio_and_deviation_in_both_orders():
    assert gain_ratio.ratio(8.0, 4.0) == pytest.approx(2.0)
    assert gain_ratio.deviation_pct(1.01, 1.0) == pytest.approx(1.0)
    assert gain_ratio.deviation_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(ValueError):
        gain_ratio.ratio(1.0, 0.0)
