import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "logic.py")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
RESET_SOURCES = [os.path.join(ROOT, "tests", "logic", "reset_bench.sv"), os.path.join(ROOT, "rtl", "ranzo_ctrl.sv")]


def case(name):
    return os.path.join(CASES, name)


def run(tmp_path, logic, reset):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, SCRIPT, "--logic-sources", *logic, "--reset-sources", *reset]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def test_known_answers(tmp_path):
    result = run(tmp_path, [case("logic_known_failures.sv")], [case("logic_known_unknowns.sv")])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 2"]
    assert "FAIL example" in result.stderr


def test_reset_test_of_the_controller(tmp_path):
    result = run(tmp_path, [case("logic_known_failures.sv")], RESET_SOURCES)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("logic", [
    ["missing_bench.sv"],
    [case("logic_crash.sv")],
    [case("logic_silent.sv")],
    [case("logic_twice.sv")],
])
def test_a_run_that_fails_prints_no_figure(tmp_path, logic):
    sources = [case(name) if not os.path.isabs(name) else name for name in logic]
    result = run(tmp_path, sources, [case("logic_known_unknowns.sv")])
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "unknown_outputs = 2" in result.stdout


def test_a_build_error_fails_both(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial $display(\"failures = 0\")\nendmodule\n")
    result = run(tmp_path, [str(broken)], [str(tmp_path / "missing_reset.sv")])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog failed" in result.stderr
    assert "no such file" in result.stderr
