import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PLOTS = ["transfer_curve.png", "test_mode.png", "noise_spectrum.png", "adder_settling.png"]

try:
    import matplotlib  # noqa: F401
    HAVE_MATPLOTLIB = True
except ImportError:
    HAVE_MATPLOTLIB = False


def plots(tmp_path, *arguments):
    command = [sys.executable, SCRIPT, *arguments, "--out", str(tmp_path),
               "--build", str(tmp_path / "build")]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.skipif(not HAVE_MATPLOTLIB, reason="matplotlib is not installed, so nothing can be drawn")
def test_draws_every_plot(tmp_path):
    result = plots(tmp_path, os.path.join(CASES, "plots_run"), "--label", "synthetic")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = tmp_path / name
        assert path.is_file(), name
        assert 0 < path.stat().st_size < 60 * 1024
    # the run at 15 mT has no data file yet, so it is left out by name
    assert "15 mT is left out" in result.stdout


@pytest.mark.skipif(not HAVE_MATPLOTLIB, reason="matplotlib is not installed, so nothing can be drawn")
def test_skips_noise_and_settling_without_data(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = plots(tmp_path, os.path.join(CASES, "plots_run"), "--noise", str(empty),
                   "--settling", str(empty))
    assert result.returncode == 0, result.stderr
    assert "noise plot skipped" in result.stdout
    assert "settling plot skipped" in result.stdout
    assert not (tmp_path / "noise_spectrum.png").exists()
    assert not (tmp_path / "adder_settling.png").exists()
    assert (tmp_path / "transfer_curve.png").is_file()


def test_missing_run_folder_fails(tmp_path):
    result = plots(tmp_path, os.path.join(CASES, "plots_no_such_run"))
    assert result.returncode != 0
    assert "no such run folder" in result.stderr


def test_no_finished_channel_run_fails(tmp_path):
    result = plots(tmp_path, os.path.join(CASES, "plots_unfinished"))
    assert result.returncode != 0
    assert "no finished channel run" in result.stderr


def test_field_that_disagrees_with_the_folder_fails(tmp_path):
    result = plots(tmp_path, os.path.join(CASES, "plots_wrong_field"))
    assert result.returncode != 0
    assert "the folder says 10 mT" in result.stderr


def test_named_noise_folder_that_is_missing_fails(tmp_path):
    result = plots(tmp_path, os.path.join(CASES, "plots_run"), "--noise", str(tmp_path / "absent"))
    assert result.returncode != 0
    assert "no such noise run folder" in result.stderr


def test_garbled_conversion_data_fails(tmp_path):
    run = tmp_path / "run" / "spec" / "channel" / "tt_bfield_mt_10.0"
    run.mkdir(parents=True)
    with open(os.path.join(CASES, "garbled_conversion.dat")) as source:
        (run / "conversion.dat").write_text(source.read())
    result = plots(tmp_path, str(tmp_path / "run"))
    assert result.returncode != 0
    assert "conversion.dat" in result.stderr
