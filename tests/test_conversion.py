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
    position = np.floor(((time - 0.5e-6) % (8 * period)) / period).astype(int)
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
    return table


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
