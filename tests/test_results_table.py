import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "ranzo.limits.toml")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def table_lines(tmp_path, text):
    """The rst table's lines for a values.csv of this text, with the locked limits."""
    path = write(tmp_path, text)
    return results_table.rst(results_table.read_values(path), results_table.read_limits(LIMITS), "CI").splitlines()


def test_table_by_corner(tmp_path):
    lines = table_lines(tmp_path, "row,where,value,unit,netlist\n"
                        "conversion,tt bfield_mt=10,-0.125,% of full scale,schematic\n"
                        "conversion,tt bfield_mt=-10,0.114,% of full scale,schematic\n"
                        "conversion,ff_cold bfield_mt=10,-0.3,% of full scale,schematic\n")
    row = lines.index("   * - ``conversion`` (% of full scale)")
    assert lines[row + 1:row + 7] == ["     - -1.5 to 1.5", "     - -0.125 / 0.114", "     - -",
                                      "     - -", "     - -0.3", "     - CI, schematic"]


def test_limits_read_from_the_lock():
    limits = results_table.read_limits(LIMITS)
    assert limits["power"] == "at most 6"
    assert limits["stability_differential"] == "at least 45"
    assert limits["residual_offset"] == "-300 to 300"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values(str(tmp_path / "absent.csv"))
    with pytest.raises(SystemExit):
        results_table.read_values(write(tmp_path, "row,where,value,unit,netlist\npower,tt,five,mW,schematic\n"))
    with pytest.raises(SystemExit):
        results_table.read_values(write(tmp_path, "row,value\npower,5\n"))


def test_three_values_of_one_run_are_listed_and_samples_give_a_range(tmp_path):
    lines = table_lines(tmp_path, "row,where,value,unit,netlist\n"
                        "bias_startup,tt,0,us,schematic\n"
                        "bias_startup,tt,0.7566,us,schematic\n"
                        "bias_startup,tt,0.9359,us,schematic\n"
                        "residual_offset,tt_sample_1,120,uT,schematic\n"
                        "residual_offset,tt_sample_2,-40,uT,schematic\n")
    row = lines.index("   * - ``bias_startup`` (us)")
    assert lines[row + 2] == "     - 0 / 0.7566 / 0.9359"
    row = lines.index("   * - ``residual_offset`` (uT)")
    assert lines[row + 2] == "     - 2 samples, -40 to 120"
