import io
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

FINAL_A = 250e-6
VDD = 1.8


def write_ramp(folder, ramp, current, vdd=None, icoil=None, step=5e-9):
    """A wrdata file for one ramp: current, VDD and V(ICOIL) as functions of time."""
    ramp_end = float(ramp) * 1e-6
    time = np.arange(0.0, ramp_end + startup.WINDOW + step / 2, step)
    vdd = vdd or (lambda t: VDD * np.minimum(t / ramp_end, 1.0))
    icoil = icoil or (lambda t: 0.3 * (t > ramp_end + startup.COIL_DELAY))
    path = os.path.join(folder, f"startup_ramp_{ramp}")
    with open(path, "w") as handle:
        handle.write(" time i(VPLATE1) v(VDD) v(ICOIL)\n")
        for moment in time:
            handle.write(f" {moment:.9e} {current(moment):.9e} {vdd(moment):.9e} {icoil(moment):.9e}\n")
    return path


def exponential(start, tau):
    return lambda t: FINAL_A * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


def run(folder, ramps):
    out = io.StringIO()
    startup.report(str(folder), ramps, out=out)
    return figures(out.getvalue()), out.getvalue()


def test_exponential_settling_after_the_ramp(tmp_path):
    # starts at the end of a 1 us ramp with tau = 0.5 us, so it enters 1% at 0.5 us * ln(100)
    write_ramp(tmp_path, "1", exponential(1e-6, 0.5e-6))
    values, _ = run(tmp_path, ["1"])
    assert values["settle_us"] == [pytest.approx(0.5 * math.log(100), abs=0.01)]


def test_settling_counts_from_each_ramp_end(tmp_path):
    # the same current, starting at 1.5 us, read after a 1 us and a 0.1 us ramp
    write_ramp(tmp_path, "1", exponential(1.5e-6, 0.2e-6))
    write_ramp(tmp_path, "0.1", exponential(1.5e-6, 0.2e-6))
    values, _ = run(tmp_path, ["1", "0.1"])
    expected = 1.5 + 0.2 * math.log(100)
    assert values["settle_us"] == [pytest.approx(expected - 1, abs=0.01), pytest.approx(expected - 0.1, abs=0.01)]


def test_current_settled_before_the_ramp_ends_reads_zero(tmp_path):
    write_ramp(tmp_path, "10", exponential(1e-6, 0.5e-6))
    values, _ = run(tmp_path, ["10"])
    assert values["settle_us"] == [0.0]


def test_oscillation_reads_the_whole_window(tmp_path):
    ringing = lambda t: 0.7 * FINAL_A * (1 + 0.05 * math.sin(2 * math.pi * 33e6 * t)) if t > 0.2e-6 else 0.0
    write_ramp(tmp_path, "0.1", ringing)
    values, text = run(tmp_path, ["0.1"])
    assert values["settle_us"] == [pytest.approx(10.0)]
    assert "not settled" in text


def test_slow_tail_inside_the_final_window_is_not_settled(tmp_path):
    # still 2% low 0.5 us before the run ends
    ramp_end = 0.1e-6
    stop = ramp_end + startup.WINDOW
    creeping = lambda t: FINAL_A * (1 - 0.04 * (stop - t) / 1e-6) if t > ramp_end else 0.0
    write_ramp(tmp_path, "0.1", creeping)
    values, _ = run(tmp_path, ["0.1"])
    assert values["settle_us"] == [pytest.approx(10.0)]


def test_bias_that_did_not_start_fails(tmp_path):
    write_ramp(tmp_path, "1", lambda t: 1e-9)
    with pytest.raises(startup.MeasurementError, match="did not start"):
        run(tmp_path, ["1"])


def test_current_of_the_wrong_sign_fails(tmp_path):
    current = exponential(1e-6, 0.5e-6)
    write_ramp(tmp_path, "1", lambda t: -current(t))
    with pytest.raises(startup.MeasurementError, match="did not start"):
        run(tmp_path, ["1"])


def test_coil_margin_is_the_least_over_the_ramps_in_either_order(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    low = lambda t: 0.6 * (t > 3e-6)
    high = lambda t: 0.3 * (t > 3e-6)
    write_ramp(first, "1", exponential(1e-6, 0.2e-6), icoil=low)
    write_ramp(first, "0.1", exponential(1e-6, 0.2e-6), icoil=high)
    write_ramp(second, "1", exponential(1e-6, 0.2e-6), icoil=high)
    write_ramp(second, "0.1", exponential(1e-6, 0.2e-6), icoil=low)
    for folder in (first, second):
        values, _ = run(folder, ["1", "0.1"])
        assert values["icoil_margin_v"] == [pytest.approx(VDD - 0.6)]


def test_coil_current_that_never_arrives_fails(tmp_path):
    write_ramp(tmp_path, "1", exponential(1e-6, 0.2e-6), icoil=lambda t: 0.0)
    with pytest.raises(startup.MeasurementError, match="coil"):
        run(tmp_path, ["1"])


def test_run_shorter_than_the_window_fails(tmp_path):
    path = write_ramp(tmp_path, "1", exponential(1e-6, 0.2e-6))
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 2])
    with pytest.raises(startup.MeasurementError, match="run ends"):
        run(tmp_path, ["1"])


def test_missing_ramp_file_fails(tmp_path):
    write_ramp(tmp_path, "1", exponential(1e-6, 0.2e-6))
    assert startup.main(["--ramps", "1,0.1", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "startup_ramp_garbled"), tmp_path / "startup_ramp_1")
    assert startup.main(["--ramps", "1", "--dir", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup_ramp_1"
    path.write_text(" time v(VDD) v(ICOIL)\n 0 0 0\n 1e-6 1.8 0\n")
    assert startup.main(["--ramps", "1", "--dir", str(tmp_path)]) == 1


def test_no_ramps_fails(tmp_path):
    assert startup.main(["--ramps", "", "--dir", str(tmp_path)]) == 1
