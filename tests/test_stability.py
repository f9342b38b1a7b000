import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def sweep(points_per_decade=20, start=10.0, stop=1e10):
    count = int(round(math.log10(stop / start) * points_per_decade))
    return [start * 10 ** (k / points_per_decade) for k in range(count + 1)]


def test_margin_of_a_two_pole_loop():
    # |T| = 1 near 1e6 Hz where the second pole adds 45 degrees less a little
    frequencies = sweep()
    gains = [two_pole(f) for f in frequencies]
    crossings = stability.margins(frequencies, gains)
    assert len(crossings) == 1
    margin, frequency = crossings[0]
    # exact answer by bisection on the analytic loop
    low, high = 1e5, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 + math.degrees(cmath.phase(two_pole(low)))
    assert margin == pytest.approx(expected, abs=0.3)
    assert frequency == pytest.approx(low, rel=0.02)
    assert 50 < margin < 55


def test_margin_beyond_minus_180_is_negative():
    # three equal poles past unity: the unwrapped phase passes -180 before the crossing
    frequencies = sweep()
    gains = [100.0 / (1 + 1j * f / 1e5) ** 3 for f in frequencies]
    margin, _ = stability.margins(frequencies, gains)[0]
    assert margin < 0


def test_loop_below_unity_has_no_crossing():
    frequencies = sweep()
    gains = [0.2 / (1 + 1j * f / 1e6) for f in frequencies]
    assert stability.margins(frequencies, gains) == []


def test_positive_feedback_is_refused():
    frequencies = sweep()
    gains = [-two_pole(f) for f in frequencies]
    with pytest.raises(ValueError):
        stability.margins(frequencies, gains)


def test_gain_above_unity_at_the_top_is_refused():
    frequencies = sweep(stop=1e5)
    gains = [two_pole(f) for f in frequencies]
    with pytest.raises(ValueError):
        stability.margins(frequencies, gains)


def test_nan_point_is_refused():
    frequencies = sweep()
    gains = [two_pole(f) for f in frequencies]
    gains[10] = complex(float("nan"), 0)
    with pytest.raises(ValueError):
        stability.margins(frequencies, gains)


def probe_runs(gain, output_resistance, load_resistance, mode):
    """Probe readings on a voltage amplifier of gain -gain behind output_resistance, loaded by
    load_resistance, whose own input is the load node. Returns the voltage and current runs."""
    ro, rl = output_resistance, load_resistance
    sign = -1 if mode == "dm" else 1
    runs = []
    # voltage injection: v(ota) - v(net) = 0.5 on p and 0.5 * sign on n
    voltage = {}
    for side, inject in (("p", 0.5), ("n", 0.5 * sign)):
        net = inject / (-gain - ro / rl - 1)
        voltage[f"net_{side}"] = net
        voltage[f"ota_{side}"] = net + inject
        voltage[f"i_{side}"] = net / rl
    runs.append(voltage)
    # current injection of 0.5 and 0.5 * sign into the net side
    current = {}
    for side, inject in (("p", 0.5), ("n", 0.5 * sign)):
        node = inject / (1 / rl + (1 + gain) / ro)
        current[f"net_{side}"] = node
        current[f"ota_{side}"] = node
        current[f"i_{side}"] = (-gain * node - node) / ro
        current[f"inj_{side}"] = inject
    runs.append(current)
    return runs


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_double_injection_known_answer(mode):
    gain, ro, rl = 50.0, 3e3, 1e3
    voltage, current = probe_runs(gain, ro, rl, mode)
    tv, ti = stability.return_ratios(voltage, current, mode)
    assert tv == pytest.approx(gain + ro / rl)
    assert ti == pytest.approx((gain + 1) * rl / ro)
    assert stability.combine(tv, ti) == pytest.approx(gain * rl / (rl + ro), rel=1e-9)


def test_swapped_probe_sides_change_the_answer():
    voltage, current = probe_runs(50.0, 3e3, 1e3, "dm")
    swapped = dict(voltage)
    swapped["net_p"], swapped["ota_p"] = voltage["ota_p"], voltage["net_p"]
    swapped["net_n"], swapped["ota_n"] = voltage["ota_n"], voltage["net_n"]
    tv, ti = stability.return_ratios(swapped, current, "dm")
    assert abs(stability.combine(tv, ti) - 12.5) > 1


def test_return_ratios_refuse_a_dead_probe():
    voltage, current = probe_runs(50.0, 3e3, 1e3, "dm")
    dead = {key: 0 for key in voltage}
    with pytest.raises(ValueError):
        stability.return_ratios(dead, current, "dm")
    with pytest.raises(ValueError):
        stability.return_ratios(voltage, current, "both")


def test_least_in_both_orders():
    assert stability.least({"a": 60.0, "b": 45.5}) == (45.5, "b")
    assert stability.least({"b": 45.5, "a": 60.0}) == (45.5, "b")
    with pytest.raises(ValueError):
        stability.least({})


ADDER = """* amplifier
.subckt adder IN1P IN1N OUTP OUTN VDD VSS
x_ota xp xn OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_add
c1 xp OUTN 1p
.ends adder
"""

OTA = """* two-stage OTA
.subckt ota_add INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS
xm_out_p OUTP d1p VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5  ; output stage
xm_out_n OUTN d1n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xm_src_p OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1
xm_src_n OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40
+ l=1
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=0.8
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=0.8
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
c_cc_n zn OUTN 2p
x_cm_fix_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
x_cm_fix_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xm_tr_op_n sa_p tr_n OUTP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
c_w_outp OUTP VSS 10f
.ends ota_add
"""


def test_ota_instance_reads_the_block():
    ports, nets, model = stability.ota_instance(ADDER, "adder", "x_ota")
    assert ports == ["IN1P", "IN1N", "OUTP", "OUTN", "VDD", "VSS"]
    assert nets == ["xp", "xn", "OUTP", "OUTN"]
    assert model == "ota_add"
    continued = ADDER.replace("x_ota xp xn OUTP OUTN", "x_ota xp xn\n+ OUTP OUTN")
    assert stability.ota_instance(continued, "adder", "x_ota")[1] == nets


def test_ota_instance_refuses_missing_or_double_instances():
    with pytest.raises(ValueError):
        stability.ota_instance(ADDER, "adder", "xota")
    with pytest.raises(ValueError):
        stability.ota_instance(ADDER.replace("c1 xp", "x_ota xp"), "adder", "x_ota")
    with pytest.raises(ValueError):
        stability.ota_instance(ADDER, "subtractor", "x_ota")


def test_probe_sits_between_the_output_stage_and_the_output():
    text, ports = stability.insert_probe(ADDER + OTA, "ota_add")
    assert ports[2:4] == ["OUTP", "OUTN"]
    lines = [line.split() for line in text.splitlines()]
    nodes = {words[0]: words[1:] for words in lines if words}
    # drivers and the Miller capacitors move to the probe side
    assert nodes["xm_out_p"][0] == "probe_ota_p"
    assert nodes["xm_src_n"][0] == "probe_ota_n"
    assert nodes["x_cc_p"][1] == "probe_ota_p"
    assert nodes["c_cc_n"][1] == "probe_ota_n"
    # the common-mode sense, its switch and the wire stay on the output
    assert nodes["x_cm_fix_p"][0] == "OUTP"
    assert nodes["x_cm_fix_n"][0] == "OUTN"
    assert nodes["xm_tr_op_n"][2] == "OUTP"
    assert nodes["c_w_outp"][0] == "OUTP"
    assert "vprobe_p probe_ota_p OUTP dc 0 ac 0" in text
    assert "iprobe_n 0 OUTN dc 0 ac 0" in text
    # the block around it is untouched
    assert "x_ota xp xn OUTP OUTN VCMO" in text


CASCODED = """* two-stage OTA with a cascoded second stage
.subckt ota_int INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS
xm_out_p xp d1p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2
xm_cas_p OUTP vcas xp VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xm_src_p OUTP tb VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=2
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xm_out_n xn d1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2
xm_cas_n OUTN vcas xn VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xm_src_n OUTN tb VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2
x_cc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=2
xm_sw_op sa_p PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
x_cs_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ota_int
"""


def test_probe_reaches_through_a_cascode():
    text, _ = stability.insert_probe(CASCODED, "ota_int")
    nodes = {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words}
    assert nodes["xm_cas_p"][0] == "probe_ota_p"
    assert nodes["xm_src_p"][0] == "probe_ota_p"
    assert nodes["x_cc_p"][1] == "probe_ota_p"
    assert nodes["xm_cas_n"][0] == "probe_ota_n"
    assert nodes["x_cc_n"][1] == "probe_ota_n"
    # the driver below the cascode, the switch and the sense cap keep their nets
    assert nodes["xm_out_p"][0] == "xp"
    assert nodes["xm_sw_op"][2] == "OUTP"
    assert nodes["x_cs_p"][0] == "OUTP"


def test_probe_refuses_an_unknown_output_stage():
    no_driver = OTA.replace("OUTP d1p VSS", "OUTP d1p mid").replace("OUTP VBP VDD", "OUTP VBP mid")
    with pytest.raises(ValueError):
        stability.insert_probe(no_driver, "ota_add")
    no_compensation = OTA.replace("x_cc_p zp OUTP", "x_cc_p zq OUTP")
    with pytest.raises(ValueError):
        stability.insert_probe(no_compensation, "ota_add")
    with pytest.raises(ValueError):
        stability.insert_probe(OTA, "ota_sub")
    with pytest.raises(ValueError):
        stability.insert_probe(OTA.replace("zp OUTP", "zp probe_ota_p"), "ota_add")


def test_read_table_and_snapshot():
    values = stability.snapshot(os.path.join(CASES, "stability_snapshot.dat"), 2e-6)
    assert values == {"vcmo": 0.55, "addp": 0.57, "xadd.xp": 0.45, "v.x#branch": 1e-6}
    later = stability.snapshot(os.path.join(CASES, "stability_snapshot.dat"), 3e-6)
    assert later["addp"] == 0.6
    with pytest.raises(ValueError):
        stability.snapshot(os.path.join(CASES, "stability_snapshot.dat"), 5e-6)


def test_complex_columns():
    columns, data = stability.read_table(os.path.join(CASES, "stability_ac.dat"))
    values = stability.complex_column(columns, data, "v(addp)")
    assert values == [complex(1.0, -0.5), complex(0.5, -1.0)]
    with pytest.raises(ValueError):
        stability.complex_column(columns, data, "v(addn)")


@pytest.mark.parametrize("name", ["stability_garbled.dat", "stability_empty.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        stability.read_table(os.path.join(CASES, name))


def test_flat_names():
    ports = ["IN1P", "IN1N", "IN2P", "IN2N", "OUTP", "OUTN", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B",
             "PH2E", "PH2EB", "CH", "VCMI", "VCMO", "VBN", "VBP", "VDD", "VSS"]
    assert stability.flat("xadd", ports, "OUTP") == "addp"
    assert stability.flat("xadd", ports, "xp") == "xadd.xp"
    with pytest.raises(ValueError):
        stability.flat("xadd", ports[:-1], "OUTP")
