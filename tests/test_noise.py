import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_sampling_term_is_kt_over_c():
    terms = noise.noise_terms(1e-9, 1e-9, 27.0)
    kt = noise.BOLTZMANN * 300.15
    assert terms["adder_sampling"] == pytest.approx(4 * kt / 8e-12 * (1 + 1 / 16), rel=1e-9)
    # the reference branch weighs 16 in power
    assert terms["subtractor_sampling"] / (4 * kt / 40e-12) == pytest.approx(16 * (1 + 5 / 80), rel=1e-9)


def test_ota_terms_scale_with_gain_squared():
    terms = noise.noise_terms(8e-4, 8e-4, 27.0)
    assert terms["adder_ota"] == pytest.approx(1e-8, rel=1e-9)
    assert terms["subtractor_ota"] == pytest.approx(16e-8, rel=1e-9)


def test_plan_budget_is_reproduced():
    # the architecture's own noise table: about 15e-9 V^2 per sample, near 165 uT
    values = noise.read_figures(os.path.join(CASES, "noise_run.log"), ["adder_out_v", "subtractor_out_v"])
    terms = noise.noise_terms(values["adder_out_v"], values["subtractor_out_v"], 27.0)
    assert sum(terms.values()) == pytest.approx(14.6e-9, rel=0.03)
    assert noise.input_ut_rms(terms) == pytest.approx(160.0, rel=0.03)


def test_doubled_variance_raises_rms_by_root_two():
    terms = noise.noise_terms(2.6e-4, 1.1e-4, 27.0)
    doubled = {name: 2 * value for name, value in terms.items()}
    assert noise.input_ut_rms(doubled) / noise.input_ut_rms(terms) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_cli(capsys):
    assert noise.main([os.path.join(CASES, "noise_run.log")]) == 0
    assert "input_ut_rms = 16" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["noise_missing.log", "noise_garbled.log", "absent.log"])
def test_bad_logs_fail(name):
    assert noise.main([os.path.join(CASES, name)]) == 1
