import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import characterise  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(str(tmp_path_factory.mktemp("model")))


# model runs

@pytest.mark.parametrize("field, expected", [(10.0, 0.5), (-10.0, -0.5), (5.0, 0.25), (19.0, 0.95)])
def test_ideal_model_reads_field_over_full_scale(vvp, field, expected):
    assert model.code(model.parse(model.run(vvp, field), model.CLOCKS)[0])["code"] == pytest.approx(expected, abs=1e-4)


def test_dac_step_follows_the_plates(vvp):
    # 8 clocks of 4 x 8 x 168.5 uV: 67.41 V/(A T) x 250 uA x 5 mT on each plate, in opposite senses
    nominal = model.code(model.parse(model.run(vvp, 10.0), model.CLOCKS)[0])["dac_step_mv"]
    assert nominal == pytest.approx(43.14, abs=0.05)
    halved = model.code(model.parse(model.run(vvp, 10.0, {"plate1_ua": 125.0, "plate2_ua": 125.0}),
                                    model.CLOCKS)[0])["dac_step_mv"]
    assert halved == pytest.approx(nominal / 2, rel=1e-6)
    thinner = model.code(model.parse(model.run(vvp, 10.0, {"donor_cm3": 1e17}), model.CLOCKS)[0])["dac_step_mv"]
    assert thinner == pytest.approx(2 * nominal, rel=1e-6)


def test_model_defaults_are_the_design_values():
    with open(os.path.join(os.path.dirname(__file__), "..", "model", "ranzo_model.sv")) as handle:
        text = handle.read()
    found = dict(re.findall(r"^\s*(?:real|integer)\s+(\w+)\s*=\s*([-+0-9.eE]+);", text, re.MULTILINE))
    assert {name: float(found[name]) for name in model.DESIGN if name in found} == model.DESIGN
    read = set(re.findall(r'\$value\$plusargs\("(\w+)=', text))
    assert read == set(model.DESIGN)


def test_channel_plates_do_not_move_the_ideal_code(vvp):
    assert model.conversion_code(vvp, 10.0) == pytest.approx(0.5, abs=1e-4)
    assert model.conversion_code(vvp, -10.0) == pytest.approx(-0.5, abs=1e-4)


def test_test_mode_reads_a_quarter_at_zero_field(vvp):
    strobes, _ = model.parse(model.run(vvp, 0.0, model.CHANNEL_PLATES, test=True), model.CLOCKS)
    assert model.code(strobes)["code"] == pytest.approx(0.25, abs=1e-3)


def test_sine_field_comes_out_at_its_amplitude(vvp):
    # 10 mT at 1 kHz is half of full scale; its phase in the bitstream is left free
    clocks = 8 * 1000 + model.CLOCKS
    strobes, _ = model.parse(model.run(vvp, 0.0, clocks=clocks, sine=(10.0, 1e3)), clocks)
    _, decisions = model.live_bits(strobes, 1000)
    first = [strobe[3] for strobe in strobes].index(0)
    times = np.array([strobe[0] for strobe in strobes[first:first + 1000]]) * 1e-9
    values = 2.0 * decisions - 1.0
    phase = 2 * np.pi * 1e3 * times
    amplitude = 2 * np.hypot(np.mean(values * np.sin(phase)), np.mean(values * np.cos(phase)))
    assert amplitude == pytest.approx(0.5, abs=0.01)


def test_gain_ratio_moves_the_code(vvp):
    # 1% more adder gain is 1% more code; half the reference ratio would double it
    assert model.conversion_code(vvp, 10.0, {"adder_gain": 8.08}) == pytest.approx(0.505, abs=2e-4)
    assert model.conversion_code(vvp, 10.0, {"int_ratio": 8.0}) == pytest.approx(0.25, abs=2e-4)


def test_the_controller_counts_the_same_bits(vvp):
    strobes, windows = model.parse(model.run(vvp, 10.0, wsel=0), model.CLOCKS)
    assert windows and windows[0][1] == model.code(strobes)["count"] == 12


def test_first_strobe_decides_on_one_integration(vvp):
    # D is cleared in reset, so one clock at 10 mT gives (0.5 + 1) of an eighth of 43.14 mV
    strobes, _ = model.parse(model.run(vvp, 10.0), model.CLOCKS)
    assert strobes[0][0] == pytest.approx(11005.0)
    assert strobes[0][1] == pytest.approx(1.5 * 43.14e-3 / 8, rel=2e-3)


def test_short_after_a_saturated_window_erases_one_integration_and_keeps_d(vvp):
    # 25 mT fills a 128-bit window with ones. The bit after the short then takes 7 of its 8
    # integrations with D still 1, so it moves by 7/8 of (1.25 - 1) steps.
    clocks = 8 * 160 + model.CLOCKS
    strobes, windows = model.parse(model.run(vvp, 25.0, clocks=clocks, wsel=1), clocks)
    assert windows and windows[0][1:] == (128, 1)
    shorted = [index for index, strobe in enumerate(strobes) if strobe[3]]
    assert len(shorted) == 1
    index = shorted[0]
    assert strobes[index][2] == 1
    assert strobes[index + 1][1] == pytest.approx(0.875 * 0.25 * 43.14e-3, rel=2e-3)


def test_unknown_or_unusable_parameters_fail(vvp):
    with pytest.raises(model.ModelError):
        model.run(vvp, 10.0, {"adder_gian": 8.0})
    with pytest.raises(model.ModelError):
        model.run(vvp, 10.0, {"adder_gain": float("nan")})


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(str(tmp_path / "none.vvp"), 10.0)


# output parsing

def test_case_run_gives_its_code():
    strobes, windows = model.parse(read("model_run_10mt.txt"), 139)
    assert model.code(strobes)["code"] == pytest.approx(0.5, abs=1e-6)
    assert windows[0][1] == 12


@pytest.mark.parametrize("name", ["model_run_truncated.txt", "model_run_garbled.txt"])
def test_broken_runs_fail(name):
    with pytest.raises(model.ModelError):
        model.code(model.parse(read(name), 139)[0])


def test_run_of_another_length_fails():
    with pytest.raises(model.ModelError):
        model.parse(read("model_run_10mt.txt"), 140)


def test_too_few_live_bits_fail():
    strobes, _ = model.parse(read("model_run_10mt.txt"), 139)
    with pytest.raises(model.ModelError):
        model.code(strobes[:-1])


def test_largest_move_keeps_its_sign_in_either_order():
    assert model.largest([0.1, -0.2]) == -0.2
    assert model.largest([-0.2, 0.1]) == -0.2
    assert model.largest([0.2, -0.1]) == 0.2
    assert model.largest([-0.1, 0.2]) == 0.2


# figures

def test_rh_shift_of_the_ideal_model_is_nil(vvp):
    assert model.model_rh_shift_pct(vvp, 10.0) == pytest.approx(0.0, abs=1e-6)


def test_white_bitstream_fills_its_share_of_the_band():
    bits = np.random.default_rng(3).integers(0, 2, 65536)
    # unit variance spread over 62.5 kHz, of which 1 kHz is in band
    assert model.in_band_noise(bits) == pytest.approx(1e3 / 62.5e3, rel=0.15)


def test_dynamic_range_follows_the_noise(vvp):
    # 15.4e-9 V^2 a sample at the Hall sum is 165 uT in 1 kHz, about 38.7 dB below a full-scale sine
    terms = {"adder_sampling": 2.3e-9, "adder_ota": 1.1e-9, "subtractor_sampling": 7.2e-9,
             "subtractor_ota": 3.0e-9, "integrator": 1.8e-9}
    quiet = model.model_dynamic_range_db(vvp, terms, clocks=8 * 4096 + model.CLOCKS)
    loud = model.model_dynamic_range_db(vvp, {name: 4 * value for name, value in terms.items()},
                                        clocks=8 * 4096 + model.CLOCKS)
    assert 36.0 < quiet < 39.5
    assert quiet - loud == pytest.approx(6.0, abs=1.5)


def test_missing_noise_term_fails():
    with pytest.raises(model.ModelError):
        model.noise_parameters({"adder_sampling": 1e-9})


def test_gain_drift_of_the_ideal_model_is_nil(vvp):
    assert model.model_gain_drift_ppm(vvp, 10.0) == pytest.approx(0.0, abs=1e-3)


# block characterisations

def test_amplifier_case_gives_its_gains_offsets_and_settling():
    found = characterise.amplifier_parameters(characterise.parse_figures(read("model_amplifiers.log")))
    assert found["adder_gain"] == pytest.approx(8.0, rel=5e-5)
    assert found["sub_gain"] == pytest.approx(7.5, rel=5e-5)
    assert found["adder_offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["sub_offset_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert found["adder_settle"] == pytest.approx(1e-3, rel=1e-2)
    assert found["sub_settle"] == pytest.approx(2e-3, rel=1e-2)


def test_inverted_amplifier_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(characterise.parse_figures(read("model_amplifiers_inverted.log")))


def test_amplifier_case_with_a_missing_sample_fails():
    text = "\n".join(line for line in read("model_amplifiers.log").splitlines() if not line.startswith("sub_13 "))
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(characterise.parse_figures(text))


def test_integrator_case_gives_its_ratio_and_losses():
    found = characterise.integrator_parameters(characterise.parse_figures(read("model_integrator.log")))
    assert found["cis_pf"] / found["cint_pf"] == pytest.approx(0.98, rel=1e-5)
    assert found["int_ratio"] == pytest.approx(4.1, rel=1e-5)
    assert found["int_leak"] == pytest.approx(1e-4, rel=0.05)
    assert found["int_loss"] == pytest.approx(2e-3, rel=0.05)
    assert found["int_change_mv"] == pytest.approx(0.1, rel=0.05)


def test_integrator_release_is_read_apart():
    assert characterise.release_mv(characterise.parse_figures(read("model_integrator.log"))) == pytest.approx(10.6, abs=0.01)


def test_unsteady_integrator_case_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.integrator_parameters(characterise.parse_figures(read("model_integrator_unsteady.log")))


@pytest.mark.parametrize("name, expected", [("model_comparator_plus.log", 0.375),
                                            ("model_comparator_minus.log", -0.375)])
def test_comparator_case_gives_its_offset(name, expected):
    found = characterise.comparator_parameters(characterise.parse_figures(read(name)))
    assert found["comp_offset_mv"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["model_comparator_beyond.log", "model_comparator_conflict.log"])
def test_comparator_cases_without_an_answer_fail(name):
    with pytest.raises(characterise.CharacterisationError):
        characterise.comparator_parameters(characterise.parse_figures(read(name)))


def test_plate_case_gives_its_current():
    found = characterise.plate_parameters(characterise.parse_figures(read("model_plate.log")))
    assert found == {"plate1_ua": pytest.approx(240.0), "plate2_ua": pytest.approx(240.0)}


def test_garbled_plate_case_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_figures(read("model_plate_garbled.log"))


def test_header_moves_to_another_temperature():
    text = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in characterise.header_at_temperature(text, -40.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.header_at_temperature("* tt\n.param vdd=1.8\n", 125.0)


def test_controls_move_inside_phase_2():
    wave = characterise.logic_pwl([True, False, False, True])
    words = wave[len("pwl("):-1].split()
    times = [float(words[k]) for k in range(2, len(words), 2)]
    assert all(0 < (time % 1e-6) < 0.5e-6 for time in times)
