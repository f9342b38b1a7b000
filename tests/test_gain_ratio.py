import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gain_ratio  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_parse_figures_reads_numbers_only():
    figures = gain_ratio.parse_figures(read("gain_ratio_run.log"))
    assert figures == {"add_p1": 1.0, "add_p2": 1.02, "add_m1": 0.6, "add_m2": 0.58}


def level(wave, time):
    """Value of a two-level PWL text at a time, with '{vdd}' as 1."""
    words = wave[len("pwl("):-1].replace("{vdd}", "1").split()
    points = [(float(words[k]), float(words[k + 1])) for k in range(0, len(words), 2)]
    value = points[0][1]
    for moment, point in points:
        if moment <= time:
            value = point
    return value


def test_controls_follow_the_spin_order_one_clock_each():
    waves = gain_ratio.controls(8)
    expected_spin = ["s0", "s90", "s270", "s180"] * 2
    expected_chop = [1, 0, 0, 1] * 2
    for clock in range(8):
        sample = clock * 1e-6 + 0.75e-6  # middle of PH1 of that clock
        high = [name for name in ("s0", "s90", "s180", "s270") if level(waves[name], sample) > 0.5]
        assert high == [expected_spin[clock]]
        assert level(waves["ch"], sample) == expected_chop[clock]


def test_controls_move_inside_ph2():
    waves = gain_ratio.controls(8)
    for wave in waves.values():
        words = wave[len("pwl("):-1].split()
        for moment in [float(words[k]) for k in range(2, len(words), 2)]:
            inside = moment % 1e-6
            assert 20e-9 < inside < 0.45e-6


def test_demodulated_mean_removes_offsets_and_drift():
    # Hall term 2 mV with the chop sign, a constant output offset and a drift of 0.1 mV a clock
    hall = 2e-3
    values = [chop * hall + 5e-3 + 1e-4 * k for k, chop in enumerate(gain_ratio.CHOP)]
    assert gain_ratio.demodulated_mean(values, 8) == pytest.approx(hall, rel=1e-9)
    flipped = [-value for value in values]
    assert gain_ratio.demodulated_mean(flipped, 12) == pytest.approx(-hall, rel=1e-9)


def test_demodulated_mean_refuses_partial_cycles():
    with pytest.raises(ValueError):
        gain_ratio.demodulated_mean([1.0, 2.0, 3.0], 8)
    with pytest.raises(ValueError):
        gain_ratio.demodulated_mean([1.0] * 4, 6)
    with pytest.raises(ValueError):
        gain_ratio.demodulated_mean([], 8)


def test_ratio_and_deviation_in_both_orders():
    assert gain_ratio.ratio(8.0, 4.0) == pytest.approx(2.0)
    assert gain_ratio.deviation_pct(1.01, 1.0) == pytest.approx(1.0)
    assert gain_ratio.deviation_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(ValueError):
        gain_ratio.ratio(1.0, 0.0)


def synthetic_figures(add_gain, sub_gain, drift=0.0, scales=(1.0, 1.0, 1.0)):
    """Samples of the three measured cycles for gains in uV/mT, with offsets that must cancel.

    drift adds that share of the gain to the second A cycle, and scales multiply the three cycles.
    """
    figures = {}
    cycles = ((gain_ratio.START_A, gain_ratio.FIELD_A, scales[0]), (gain_ratio.START_B, gain_ratio.FIELD_B, scales[1]),
              (gain_ratio.START_A2, gain_ratio.FIELD_A, scales[2] * (1.0 + drift)))
    for first, field, scale in cycles:
        for k in range(4):
            clock = first + k
            chop = gain_ratio.CHOP[k]
            figures[f"edge_{clock}"] = clock * 1e-6 + 1.495e-6
            figures[f"add_{clock}"] = chop * scale * add_gain * 1e-6 * (field[0] + field[1]) + 3e-3
            figures[f"sub_{clock}"] = chop * scale * sub_gain * 1e-6 * (field[0] - field[1]) - 2e-3 * chop
    return figures


def test_gains_known_answer():
    add, sub = gain_ratio.gains(synthetic_figures(140.0, 120.0))
    assert add == pytest.approx(140.0, rel=1e-9)
    assert sub == pytest.approx(120.0, rel=1e-9)
    add, sub = gain_ratio.gains(synthetic_figures(120.0, 140.0))
    assert (add, sub) == (pytest.approx(120.0, rel=1e-9), pytest.approx(140.0, rel=1e-9))
    add, sub = gain_ratio.gains(synthetic_figures(-130.0, 125.0))
    assert (add, sub) == (pytest.approx(-130.0, rel=1e-9), pytest.approx(125.0, rel=1e-9))


def test_gains_take_out_a_linear_drift():
    figures = synthetic_figures(140.0, 120.0, scales=(0.9996, 1.0, 1.0004))
    add, sub = gain_ratio.gains(figures)
    assert add == pytest.approx(140.0, rel=1e-9)
    assert sub == pytest.approx(120.0, rel=1e-9)
    assert gain_ratio.branch_gain(figures, *gain_ratio.BRANCHES[0])[1] == pytest.approx(0.04, rel=1e-3)


def test_gains_refuse_drift_between_cycles():
    gain_ratio.gains(synthetic_figures(140.0, 120.0, drift=0.001))
    with pytest.raises(ValueError):
        gain_ratio.gains(synthetic_figures(140.0, 120.0, drift=0.004))
    with pytest.raises(ValueError):
        gain_ratio.gains(synthetic_figures(140.0, 120.0, drift=-0.004))


def test_gains_refuse_missing_wrong_or_absurd_samples():
    figures = synthetic_figures(140.0, 120.0)
    del figures["sub_25"]
    with pytest.raises(KeyError):
        gain_ratio.gains(figures)
    figures = synthetic_figures(140.0, 120.0)
    figures["edge_17"] += 0.5e-6
    with pytest.raises(ValueError):
        gain_ratio.gains(figures)
    with pytest.raises(ValueError):
        gain_ratio.gains(synthetic_figures(14.0, 120.0))
    with pytest.raises(ValueError):
        gain_ratio.gains(synthetic_figures(140.0, 400.0))


def test_reference_header_is_the_typical_corner():
    reference = gain_ratio.reference_header(read("gain_ratio_header_ss_hot.spice"))
    expected = read("gain_ratio_header_tt.spice").splitlines()[1:]
    assert reference.splitlines()[2:] == expected
    again = gain_ratio.reference_header(read("gain_ratio_header_tt.spice"))
    assert again.splitlines()[2:] == expected


def test_reference_header_refuses_an_unknown_header():
    with pytest.raises(ValueError):
        gain_ratio.reference_header(read("gain_ratio_header_short.spice"))
