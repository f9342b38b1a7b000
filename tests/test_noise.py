import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(adder_out=1e-9, subtractor_out=1e-9, adder_node=17e-12, subtractor_node=85e-12):
    return {"adder_out_v": adder_out, "subtractor_out_v": subtractor_out,
            "adder_sum_node_f": adder_node, "subtractor_sum_node_f": subtractor_node}


def test_sampling_term_is_kt_over_c():
    # capacitors alone: 2 C_a + C_f on each summing node
    terms = noise.noise_terms(figures(), 27.0)
    kt = noise.BOLTZMANN * 300.15
    assert terms["adder_sampling"] == pytest.approx(4 * kt / 8e-12 * (1 + 1 / 16), rel=1e-9)
    # the reference branch weighs 16 in power
    assert terms["subtractor_sampling"] / (4 * kt / 40e-12) == pytest.approx(16 * (1 + 5 / 80), rel=1e-9)


def test_sampling_term_follows_the_measured_node():
    base = noise.noise_terms(figures(), 27.0)
    loaded = noise.noise_terms(figures(adder_node=34e-12), 27.0)
    assert loaded["adder_sampling"] / base["adder_sampling"] == pytest.approx(2.0, rel=1e-9)
    assert loaded["subtractor_sampling"] == base["subtractor_sampling"]
    hot = noise.noise_terms(figures(), 126.15)
    assert hot["adder_sampling"] / base["adder_sampling"] == pytest.approx(399.3 / 300.15, rel=1e-3)


@pytest.mark.parametrize("name, value", [("adder_sum_node_f", 8.5e-12), ("subtractor_sum_node_f", 42.5e-12),
                                         ("adder_sum_node_f", 60e-12)])
def test_node_capacitance_out_of_range_fails(name, value):
    values = figures()
    values[name] = value
    with pytest.raises(noise.MeasurementError):
        noise.noise_terms(values, 27.0)


def test_ota_terms_scale_with_gain_squared():
    terms = noise.noise_terms(figures(8e-4, 4e-4), 27.0)
    assert terms["adder_ota"] == pytest.approx(1e-8, rel=1e-9)
    assert terms["subtractor_ota"] == pytest.approx(4e-8, rel=1e-9)
    swapped = noise.noise_terms(figures(4e-4, 8e-4), 27.0)
    assert swapped["adder_ota"] == pytest.approx(0.25e-8, rel=1e-9)
    assert swapped["subtractor_ota"] == pytest.approx(16e-8, rel=1e-9)


def test_plan_budget_is_reproduced():
    # the architecture's own noise table: about 15e-9 V^2 per sample, near 165 uT
    values = noise.read_figures(os.path.join(CASES, "noise_run.log"), noise.FIGURES)
    terms = noise.noise_terms(values, 27.0)
    assert sum(terms.values()) == pytest.approx(14.6e-9, rel=0.03)
    assert noise.input_ut_rms(terms) == pytest.approx(160.0, rel=0.03)


def test_doubled_variance_raises_rms_by_root_two():
    terms = noise.noise_terms(figures(2.6e-4, 1.1e-4), 27.0)
    doubled = {name: 2 * value for name, value in terms.items()}
    assert noise.input_ut_rms(doubled) / noise.input_ut_rms(terms) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_figures_in_text():
    text = "noise\nadder_out_v = 2.5e-04\nother = 3\nadder_sum_node_f = 2.1e-11\n"
    assert noise.figures_in(text, ["adder_out_v", "adder_sum_node_f"]) == {
        "adder_out_v": 2.5e-4, "adder_sum_node_f": 2.1e-11}
    with pytest.raises(noise.MeasurementError):
        noise.figures_in(text, ["adder_out_v", "subtractor_out_v"])
    with pytest.raises(noise.MeasurementError):
        noise.figures_in("adder_out_v = -1e-4\n", ["adder_out_v"])


def test_cli(capsys):
    assert noise.main([os.path.join(CASES, "noise_run.log")]) == 0
    assert "input_ut_rms = 16" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["noise_missing.log", "noise_garbled.log", "noise_unparsed.log",
                                  "noise_half_node.log", "absent.log"])
def test_bad_logs_fail(name):
    assert noise.main([os.path.join(CASES, name)]) == 1
