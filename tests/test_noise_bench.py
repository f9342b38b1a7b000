import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402
import noise_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
BOLTZMANN_300 = 1.380649e-23 * 300.15

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def amplify(adder_out=0.56, subtractor_out=0.56, adder_sum=0.45, subtractor_sum=0.45):
    values = {"vcmo": 0.55, "vcmi": 0.45}
    for (plus, minus), out in ((("addp", "addn"), adder_out), (("subp", "subn"), subtractor_out)):
        values[plus] = out + 0.01
        values[minus] = out - 0.01
    for (plus, minus), level in ((("xadd.xp", "xadd.xn"), adder_sum), (("xsub.xp", "xsub.xn"), subtractor_sum)):
        values[plus] = level + 1e-3
        values[minus] = level - 1e-3
    return values


SUMS = {"adder": ("xadd.xp", "xadd.xn"), "subtractor": ("xsub.xp", "xsub.xn")}


def test_amplify_phase_common_modes():
    figures = noise_bench.check_amplify_phase(amplify(0.58, 0.53, 0.47, 0.42), amplify(0.581, 0.529), SUMS)
    assert figures["adder_out_cm_v"] == pytest.approx(0.58)
    assert figures["subtractor_out_cm_v"] == pytest.approx(0.53)
    assert figures["adder_sum_cm_v"] == pytest.approx(0.47)
    assert figures["subtractor_sum_cm_v"] == pytest.approx(0.42)


@pytest.mark.parametrize("values", [amplify(adder_out=0.66), amplify(subtractor_out=0.66),
                                    amplify(adder_out=0.44), amplify(adder_sum=0.56),
                                    amplify(subtractor_sum=0.34)])
def test_amplify_phase_away_from_its_levels_fails(values):
    with pytest.raises(ValueError):
        noise_bench.check_amplify_phase(values, values, SUMS)


@pytest.mark.parametrize("moved", ["adder", "subtractor"])
def test_amplify_phase_still_moving_fails(moved):
    earlier = amplify(adder_out=0.57) if moved == "adder" else amplify(subtractor_out=0.57)
    with pytest.raises(ValueError):
        noise_bench.check_amplify_phase(amplify(), earlier, SUMS)


def test_missing_node_fails():
    values = amplify()
    del values["xsub.xn"]
    with pytest.raises(KeyError):
        noise_bench.check_amplify_phase(values, amplify(), SUMS)


def test_summing_nodes_of_the_blocks():
    found = noise_bench.summing_nodes(os.path.join(ROOT, "circuits"))
    assert set(found) == {"adder", "subtractor"}
    assert found["adder"][0].startswith("xadd.") and found["subtractor"][0].startswith("xsub.")
    assert found["adder"][0] != found["adder"][1]


def test_ota_off_the_outputs_is_refused():
    with pytest.raises(ValueError):
        noise_bench.summing_nodes(os.path.join(CASES, "noise_blocks"))


def simulate(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@needs_ngspice
def test_capacitance_known_answer(tmp_path):
    # 17 pF per side and 1 pF across, so 19 pF per side in the differential mode, and the
    # subtractor twice that
    top = """* summing nodes
vcmi cm 0 0.45
r1 cm ap 200
r2 cm an 200
c1 ap 0 17p
c2 an 0 17p
c3 ap an 1p
r3 cm sp 200
r4 cm sn 200
c4 sp 0 38p
c5 sn 0 38p
"""
    deck = noise_bench.capacitance_deck(top, "", {"adder": ("ap", "an"), "subtractor": ("sp", "sn")})
    values = noise.figures_in(simulate(tmp_path, deck), ["adder_sum_node_f", "subtractor_sum_node_f"])
    assert values["adder_sum_node_f"] == pytest.approx(19e-12, rel=1e-3)
    assert values["subtractor_sum_node_f"] == pytest.approx(38e-12, rel=1e-3)


@needs_ngspice
def test_output_noise_known_answer(tmp_path):
    # kT/C on each side: 1 pF on the adder and 4 pF on the subtractor outputs
    top = """* resistor noise on capacitors
vplate plate 0 dc 0 ac 1
r1 plate addp 10k
r2 0 addn 10k
c1 addp 0 1p
c2 addn 0 1p
r3 plate subp 10k
r4 0 subn 10k
c3 subp 0 4p
c4 subn 0 4p
.temp 27
"""
    deck = noise_bench.noise_deck(top, "")
    values = noise.figures_in(simulate(tmp_path, deck), ["adder_out_v", "subtractor_out_v"])
    assert values["adder_out_v"] == pytest.approx((2 * BOLTZMANN_300 / 1e-12) ** 0.5, rel=0.01)
    assert values["subtractor_out_v"] == pytest.approx((2 * BOLTZMANN_300 / 4e-12) ** 0.5, rel=0.01)
