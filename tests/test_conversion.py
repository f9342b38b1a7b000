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
    # the controller changes decision and residue at the strobes, late in each bit
    segment = np.floor((time - 7.52e-6) / (8 * period)).astype(int) + 1
    position = np.floor(((time - 0.01e-6) % (8 * period)) / period).astype(int)
    stben = np.where(position == 7, vdd, 0.0)
    # the start-up short ends at the rise of phase 1 before the first live strobe
    irst = np.where(time < 7.005e-6 + 8 * period * (dropped - 1), vdd, 0.0)
    live = np.clip(segment - dropped, 0, bits + 1)
    decision = np.where(decisions[live] == 1, vdd, 0.0)
    differential = np.where(segment < dropped, 0.0, residues[np.clip(segment - dropped + 1, 0, bits + 2)])
    count_bits = [(int(decisions[:bits].sum()) >> bit) & 1 for bit in range(13, -1, -1)]
    # the controller captures d at the next rise of phase 1, 485 ns after the decision
    captured = np.clip(np.floor((time - 8.005e-6) / (8 * period)).astype(int) + 1 - dropped, 0, bits + 1)
    bitstream = np.where(decisions[captured] == 1, vdd, 0.0)
    # the comparator's window is open for 35 ns from the rise of phase 2, and armed drops 5 ns
    # after a strobed phase 2 rises
    closed = np.where((clock > 0.505) & (clock < 0.54), 0.0, vdd)
    armed = np.where((clock > 0.51) & (clock < 0.995) & (position == 7), 0.0, vdd)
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
        "bs": bitstream,
        "xdut.xcmp.closed": closed,
        "xdut.xcmp.armed": armed,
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


def write_and_check(tmp_path, table):
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    return conversion.decision_checks(conversion.read_table(str(path))), path


def strobe_times(table):
    return conversion.strobes(table)[0]


def test_clean_run_has_no_decision_faults(tmp_path):
    checks, path = write_and_check(tmp_path, synthetic_table(0.5, 16))
    assert checks["strobes"] >= 16
    assert all(checks[key] == 0 for key in ("unresolved", "late_edges", "capture_mismatches", "wrong_decisions"))
    assert conversion.main(["channel", "--check-count", "--data", str(path)]) == 0


def test_late_decision_edge_fails(tmp_path):
    # the decision after one strobe moves 60 ns after phase 2 rises instead of 15 ns
    table = synthetic_table(0.5, 16)
    time = table["time"]
    strobe = strobe_times(table)[5]
    inside = (time > strobe + 10e-9) & (time < strobe + 60e-9)
    before = table["xdut.d"][np.searchsorted(time, strobe - 2e-9)]
    after = table["xdut.d"][np.searchsorted(time, strobe + 100e-9)]
    assert before != after
    table["xdut.d"] = np.where(inside, before, table["xdut.d"])
    checks, path = write_and_check(tmp_path, table)
    assert checks["late_edges"] == 1
    assert conversion.main(["channel", "--data", str(path)]) == 1


def test_decision_edge_inside_latch_window_fails(tmp_path):
    # the decision flips 2.5 ns before phase 2 falls, as a late latch jump would, and the
    # controller captures the flipped bit; it keeps 12 ns from phase 1, which the phase check
    # alone passes
    table = synthetic_table(0.5, 16)
    time = table["time"]
    strobe = strobe_times(table)[5]
    flip = (time > strobe + 487e-9) & (time < strobe + 8e-6 + 15e-9)
    table["xdut.d"] = np.where(flip, 1.8 - table["xdut.d"], table["xdut.d"])
    table["bs"] = np.where((time > strobe + 0.5e-6) & (time < strobe + 8.5e-6), 1.8 - table["bs"], table["bs"])
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    read = conversion.read_table(str(path))
    margins = conversion.control_margins(read)
    assert margins["xdut.d/latch"] < conversion.EDGE_MARGIN_MIN_NS
    assert margins["xdut.d"] > 10
    checks = conversion.decision_checks(read)
    assert checks["late_edges"] == 1
    assert checks["capture_mismatches"] == 0
    assert conversion.main(["channel", "--data", str(path)]) == 1


def test_control_in_latch_window_is_measured():
    # ICH moving 2 ns before phase 2 falls keeps 12 ns from phase 1 but sits in the latch window
    table = margin_table(0.52, 0.02)
    time = table["time"]
    cycle = np.floor(time / 1e-6).astype(int)
    clock = time / 1e-6 - cycle
    table["xdut.ich"] = np.where(((cycle + (clock > 0.993)) % 2) == 1, 1.8, 0.0)
    margins = conversion.control_margins(table)
    assert margins["xdut.ich/latch"] == pytest.approx(-2.0, abs=0.3)
    assert margins["xdut.ich"] == pytest.approx(12.0, abs=0.3)
    assert margins["xdut.ss/latch"] > 400


def test_wrong_decision_on_large_residue_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    time = table["time"]
    differential = table["xdut.intp"] - table["xdut.intn"]
    strobes = strobe_times(table)
    residues = np.interp(strobes - 1e-9, time, differential)
    index = int(np.nonzero(np.abs(residues) > 0.06)[0][2])
    strobe = strobes[index]
    # flip the decision and its capture together, so only its sign is wrong
    decision_span = (time > strobe + 15e-9) & (time < strobe + 8e-6 + 15e-9)
    capture_span = (time > strobe + 0.5e-6) & (time < strobe + 8.5e-6)
    table["xdut.d"] = np.where(decision_span, 1.8 - table["xdut.d"], table["xdut.d"])
    table["bs"] = np.where(capture_span, 1.8 - table["bs"], table["bs"])
    checks, path = write_and_check(tmp_path, table)
    assert checks["wrong_decisions"] == 1
    assert checks["capture_mismatches"] == 0
    assert conversion.main(["channel", "--data", str(path)]) == 1


def test_small_residue_either_way_is_not_wrong(tmp_path):
    # a 40 mV residue decided against its sign is the comparator's offset, not a fault
    table = synthetic_table(0.5, 16)
    time = table["time"]
    strobe = strobe_times(table)[6]
    window = (time > strobe - 5e-9) & (time < strobe)
    for sign in (1, -1):
        shifted = dict(table)
        shifted["xdut.intp"] = np.where(window, 0.9 + sign * 0.02, table["xdut.intp"])
        shifted["xdut.intn"] = np.where(window, 0.9 - sign * 0.02, table["xdut.intn"])
        checks, _ = write_and_check(tmp_path, shifted)
        assert checks["wrong_decisions"] == 0


def test_capture_mismatch_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    time = table["time"]
    strobe = strobe_times(table)[7]
    capture_span = (time > strobe + 0.5e-6) & (time < strobe + 8.5e-6)
    table["bs"] = np.where(capture_span, 1.8 - table["bs"], table["bs"])
    checks, path = write_and_check(tmp_path, table)
    assert checks["capture_mismatches"] == 1
    assert conversion.main(["channel", "--data", str(path)]) == 1


def test_unresolved_decision_fails(tmp_path):
    table = synthetic_table(0.5, 16)
    time = table["time"]
    strobe = strobe_times(table)[4]
    table["xdut.xcmp.armed"] = np.where((time > strobe) & (time < strobe + 0.49e-6), 1.8,
                                        table["xdut.xcmp.armed"])
    checks, path = write_and_check(tmp_path, table)
    assert checks["unresolved"] == 1
    assert conversion.main(["channel", "--data", str(path)]) == 1


@pytest.mark.parametrize("name", ["xdut.xcmp.armed", "xdut.xcmp.closed", "bs"])
def test_missing_decision_column_fails(tmp_path, name):
    table = synthetic_table(0.5, 16)
    del table[name]
    path = tmp_path / "conversion.dat"
    write_table(path, table)
    with pytest.raises(conversion.MeasurementError, match=name):
        conversion.decision_checks(conversion.read_table(str(path)))
    assert conversion.main(["channel", "--data", str(path)]) == 1


def test_never_strobed_fails():
    table = margin_table(0.52, 0.02)
    time = table["time"]
    table.update({"xdut.stben": np.zeros(time.size), "xdut.irst": np.zeros(time.size),
                  "xdut.d": np.zeros(time.size), "xdut.intp": np.zeros(time.size),
                  "xdut.intn": np.zeros(time.size), "bs": np.zeros(time.size),
                  "xdut.xcmp.armed": np.full(time.size, 1.8),
                  "xdut.xcmp.closed": np.full(time.size, 1.8)})
    table["xdut.xcmp.closed"][::100] = 0.0
    with pytest.raises(conversion.MeasurementError, match="never strobed"):
        conversion.decision_checks(table)
