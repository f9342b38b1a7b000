import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_loop(code, bits, step=0.04, start=0.0):
    """Residues and decisions of an ideal first-order loop, reset decision 0."""
    residues = [start]
    decisions = []
    decision = 0
    for _ in range(bits):
        decisions.append(decision)
        residues.append(residues[-1] + code * step - (2 * decision - 1) * step)
        decision = int(residues[-1] > 0)
    return np.array(residues), np.array(decisions)


def synthetic_table(code, bits, step=0.04, vdd=1.8, current=1.5e-3, dropped=1):
    """A run as the deck writes it: strobes every 8 us, the first bits dropped."""
    residues, decisions = ideal_loop(code, bits + 2, step)
    period = 1e-6
    time = np.arange(0, (dropped + bits + 3) * 8 * period, 5e-9)
    clock = (time % period) / period
    ph2 = np.where((clock > 0.505) & (clock < 0.995), vdd, 0.0)
    # the controller changes decision, residue and reset at the strobes, late in each bit
    segment = np.floor((time - 7.52e-6) / (8 * period)).astype(int) + 1
    position = np.floor(((time - 0.01e-6) % (8 * period)) / period).astype(int)
    stben = np.where(position == 7, vdd, 0.0)
    irst = np.where(segment < dropped, vdd, 0.0)
    live = np.clip(segment - dropped, 0, bits + 1)
    decision = np.where(decisions[live] == 1, vdd, 0.0)
    differential = np.where(segment < dropped, 0.0, residues[np.clip(segment - dropped + 1, 0, bits + 2)])
    count_bits = [(int(decisions[:bits].sum()) >> bit) & 1 for bit in range(13, -1, -1)]
    table = {
        "time": time,
        "vdd": np.full(time.size, vdd),
        "vsupply#branch": np.full(time.size, -current),
        "xdut.ph2": ph2,
        "xdut.stben": stben,
        "xdut.irst": irst,
        "xdut.d": decision,
        "xdut.intp": 0.9 + differential / 2,
        "xdut.intn": 0.9 - differential / 2,
        "bext": np.full(time.size, 20.0 * code),
        "done": np.full(time.size, vdd),
    }
    for name, value in zip(conversion.COUNT_COLUMNS, count_bits):
        table[name] = np.full(time.size, vdd * value)
    add_phases_and_controls(table, vdd)
    return table


def add_phases_and_controls(table, vdd, phase1_control_at=0.52, phase2_control_at=0.02):
    """Phase 1 high from 5 to 490 ns of each microsecond, its early copy to 485 ns, phase 2 from
    505 to 995 ns and its early copy to 990 ns. Phase 1 controls toggle once a clock at
    phase1_control_at and phase 2 controls at phase2_control_at (fractions of the clock)."""
    time = table["time"]
    cycle = np.floor(time / 1e-6).astype(int)
    clock = time / 1e-6 - cycle
    table["rst_n"] = np.where(time > 1e-6, vdd, 0.0)
    table["xdut.ph1"] = np.where((clock > 0.005) & (clock < 0.49), vdd, 0.0)
    table["xdut.ph1e"] = np.where((clock > 0.005) & (clock < 0.485), vdd, 0.0)
    table["xdut.ph2e"] = np.where((clock > 0.505) & (clock < 0.99), vdd, 0.0)
    phase1_toggle = np.where(((cycle + (clock > phase1_control_at)) % 2) == 1, vdd, 0.0)
    phase2_toggle = np.where(((cycle + (clock > phase2_control_at)) % 2) == 1, vdd, 0.0)
    for name in conversion.CONTROLS["ph1"]:
        if name not in table:
            table[name] = phase1_toggle
    for name in conversion.CONTROLS["ph2"]:
        if name not in table:
            table[name] = phase2_toggle


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([table[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("code", [0.5, -0.5, 0.25, -0.137, 0.03])
def test_ideal_loop_code(code):
    residues, decisions = ideal_loop(code, 16)
    estimate, step = conversion.bit_estimate(residues, decisions)
    assert estimate == pytest.approx(code, abs=1e-9)
    assert step == pytest.approx(0.04, rel=1e-9)


def test_step_is_not_halved_or_doubled():
    residues, decisions = ideal_loop(0.5, 16, step=0.08)
    estimate, step = conversion.bit_estimate(residues, decisions)
    assert step == pytest.approx(0.08, rel=1e-9)
    assert estimate == pytest.approx(0.5, abs=1e-9)


def test_swapped_decisions_fail():
    residues, decisions = ideal_loop(0.3, 16)
    with pytest.raises(conversion.MeasurementError, match="polarity"):
        conversion.bit_estimate(residues, 1 - decisions)


def test_one_decision_only_fails():
    residues = np.linspace(0, 1, 9)
    with pytest.raises(conversion.MeasurementError, match="both decisions"):
        conversion.bit_estimate(residues, np.ones(8, dtype=int))


def test_rising_edges():
    time = np.linspace(0, 4, 401)
    signal = np.where((time % 2) > 1, 1.0, 0.0)
    edges = conversion.rising_edges(time, signal, 0.5)
    assert edges == pytest.approx([1.005, 3.005], abs=1e-9)


@pytest.mark.parametrize("code", [0.5, -0.5])
def test_conversion_of_a_run(tmp_path, code):
    path = tmp_path / "conversion.dat"
    write_table(path, synthetic_table(code, 16))
    result = conversion.conversion(conversion.read_table(str(path)), 16)
    assert result["code"] == pytest.approx(code, abs=1e-6)
    assert result["controller_count"] == result["count"]
    assert result["power_mw"] == pytest.approx(1.8 * 1.5, rel=1e-6)
    assert conversion.figures("channel", result)["error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert conversion.figures("selftest", result)["error_pct"] == pytest.approx(100 * (code / 0.25 - 1), abs=1e-3)
    assert conversion.figures("offset", result)["offset_ut"] == pytest.approx(code * 20000, abs=0.1)


def test_repeated_time_keeps_the_later_point(tmp_path):
    table = synthetic_table(0.5, 16)
    index = len(table["time"]) // 2
    repeated = {name: np.insert(values, index + 1, values[index]) for name, values in table.items()}
    repeated["xdut.intp"][index] += 0.1
    path = tmp_path / "conversion.dat"
    write_table(path, repeated)
    read = conversion.read_table(str(path))
    assert len(read["time"]) == len(table["time"])
    assert read["xdut.intp"][index] == pytest.approx(table["xdut.intp"][index])
    result = conversion.conversion(read, 16)
    assert result["code"] == pytest.approx(0.5, abs=1e-6)


def test_time_going_back_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    index = len(table["time"]) // 2
    table["time"][index] = table["time"][index - 2]
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    with pytest.raises(conversion.MeasurementError, match="time goes back"):
        conversion.read_table(str(path))


def test_too_short_run_fails(tmp_path):
    path = tmp_path / "conversion.dat"
    write_table(path, synthetic_table(0.5, 8))
    with pytest.raises(conversion.MeasurementError, match="live bits"):
        conversion.conversion(conversion.read_table(str(path)), 16)


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "conversion.dat"
    write_table(path, synthetic_table(-0.5, 16))
    assert conversion.main(["channel", "--check-count", "--data", str(path)]) == 0
    output = capsys.readouterr().out
    assert "error_pct = " in output and "power_mw = 2.7" in output


def test_missing_column_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    del table["xdut.stben"]
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    assert conversion.main(["channel", "--data", str(path)]) == 1


@pytest.mark.parametrize("name", ["garbled_conversion.dat", "short_row_conversion.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(conversion.MeasurementError):
        conversion.read_table(os.path.join(CASES, name))


def test_count_mismatch_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    table["count0"] = table["vdd"] - table["count0"]
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    assert conversion.main(["channel", "--check-count", "--data", str(path)]) == 1


def test_short_inside_window_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    time = table["time"]
    table["xdut.irst"] = np.where((time > 40e-6) & (time < 48e-6), 1.8, table["xdut.irst"])
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    with pytest.raises(conversion.MeasurementError, match="shorted inside"):
        conversion.conversion(conversion.read_table(str(path)), 16)
    assert conversion.main(["channel", "--data", str(path)]) == 1


def margin_table(phase1_control_at, phase2_control_at, step=0.1e-9):
    time = np.arange(0, 6e-6, step)
    table = {"time": time, "vdd": np.full(time.size, 1.8), "xdut.ph2": np.where(
        ((time % 1e-6) > 0.505e-6) & ((time % 1e-6) < 0.995e-6), 1.8, 0.0)}
    add_phases_and_controls(table, 1.8, phase1_control_at, phase2_control_at)
    return table


def test_edge_margins_known():
    # phase 1 controls 30 ns after phase 1 falls, phase 2 controls 25 ns after phase 2 falls
    margins = conversion.control_margins(margin_table(0.52, 0.02))
    assert margins["xdut.s0"] == pytest.approx(30.0, abs=0.2)
    assert margins["xdut.stben"] == pytest.approx(25.0, abs=0.2)


def test_edge_margin_before_a_rising_phase():
    # 3 ns before phase 1 rises: the margin counts to the next phase, not the last one
    margins = conversion.control_margins(margin_table(0.002, 0.02))
    assert margins["xdut.ich"] == pytest.approx(3.0, abs=0.2)


def test_edge_inside_its_phase_is_negative():
    # phase 1 controls moving on phase 1's own rising edge plus 2 ns
    margins = conversion.control_margins(margin_table(0.007, 0.02))
    assert margins["xdut.ss"] == pytest.approx(-2.0, abs=0.2)


def test_early_copy_counts_as_its_phase():
    # 487 ns lies after PH1E falls but before PH1 does
    margins = conversion.control_margins(margin_table(0.487, 0.02))
    assert margins["xdut.sr"] == pytest.approx(-3.0, abs=0.2)


@pytest.mark.parametrize("late_first", [True, False])
def test_least_margin_is_taken_in_either_order(tmp_path, late_first):
    table = synthetic_table(0.5, 16)
    time = table["time"]
    cycle = np.floor(time / 1e-6).astype(int)
    clock = time / 1e-6 - cycle
    tight = np.where(((cycle + (clock > 0.493)) % 2) == 1, 1.8, 0.0)
    names = conversion.CONTROLS["ph1"][:2]
    table[names[0 if late_first else 1]] = tight
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    assert conversion.main(["channel", "--data", str(path)]) == 1
    margins = conversion.control_margins(conversion.read_table(str(path)))
    assert min(margins.values()) == pytest.approx(3.0, abs=3.0)
    assert min(margins, key=margins.get) == names[0 if late_first else 1]


def test_missing_control_fails():
    table = margin_table(0.52, 0.02)
    del table["xdut.pol"]
    with pytest.raises(conversion.MeasurementError, match="xdut.pol"):
        conversion.control_margins(table)
