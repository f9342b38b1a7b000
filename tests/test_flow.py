import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def run_folder(tmp_path, setup=("flow_setup_slow.rpt", "flow_setup_fast.rpt"),
               hold=("flow_hold_slow.rpt", "flow_hold_fast.rpt"),
               route="flow_route_clean.log", design="flow_design.rpt"):
    """A finished run's layout under WORK_HOME, built from the cases; None leaves a file out."""
    reports = tmp_path / "reports" / flow.DESIGN_PATH
    logs = tmp_path / "logs" / flow.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for check, names in (("setup", setup), ("hold", hold)):
        for corner, name in zip(flow.CORNERS, names):
            if name:
                shutil.copy(case(name), reports / f"ranzo_{corner}_{check}.rpt")
    if route:
        shutil.copy(case(route), logs / "5_2_route.log")
    if design:
        shutil.copy(case(design), reports / f"ranzo_{flow.CORNERS[0]}_design.rpt")
    return tmp_path


# known answers

def test_worst_slack_is_the_least_path_not_the_first():
    assert flow.worst_slack(read("flow_setup_slow.rpt"), "slow") == 448.027
    assert flow.worst_slack(read("flow_hold_fast.rpt"), "fast") == 0.264


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(read("flow_hold_violated.rpt"), "fast") == -0.142


def test_route_violations_from_the_last_iteration():
    assert flow.route_violations(read("flow_route.log"), "route") == 3
    assert flow.route_violations(read("flow_route_clean.log"), "route") == 0


def test_design_summary():
    assert flow.design_summary(read("flow_design.rpt"), "design") == ((106.05, 106.05), 309)


def test_read_results_of_a_whole_run(tmp_path):
    figures, errors = flow.read_results(run_folder(tmp_path, route="flow_route.log"))
    assert errors == []
    assert figures["setup_slack_ns"] == 448.027
    assert figures["hold_slack_ns"] == 0.264
    assert figures["route_violations"] == 3


# worst of the two corners, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_setup_takes_the_worse_corner(tmp_path, order):
    names = ("flow_setup_slow.rpt", "flow_setup_fast.rpt")[::order]
    figures, errors = flow.read_results(run_folder(tmp_path, setup=names))
    assert errors == []
    assert figures["setup_slack_ns"] == 448.027


@pytest.mark.parametrize("order", [1, -1])
def test_hold_takes_the_worse_corner(tmp_path, order):
    names = ("flow_hold_slow.rpt", "flow_hold_violated.rpt")[::order]
    figures, errors = flow.read_results(run_folder(tmp_path, hold=names))
    assert errors == []
    assert figures["hold_slack_ns"] == -0.142


# missing or garbled input fails, and nothing unread is printed

@pytest.mark.parametrize("name", ["flow_hold_garbled.rpt", "flow_hold_sign.rpt",
                                  "flow_hold_no_paths.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(read(name), name)


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_unfinished.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(read(name), name)


def test_empty_design_summary_fails():
    with pytest.raises(flow.FlowError):
        flow.design_summary("", "design")


def test_missing_corner_report_leaves_its_figure_out(tmp_path):
    figures, errors = flow.read_results(run_folder(tmp_path, hold=("flow_hold_slow.rpt", None)))
    assert "hold_slack_ns" not in figures
    assert len(errors) == 1
    assert figures["setup_slack_ns"] == 448.027


def test_garbled_corner_report_leaves_its_figure_out(tmp_path):
    figures, errors = flow.read_results(
        run_folder(tmp_path, hold=("flow_hold_garbled.rpt", "flow_hold_slow.rpt")))
    assert "hold_slack_ns" not in figures
    assert len(errors) == 1


def test_missing_route_log_leaves_its_figure_out(tmp_path):
    figures, errors = flow.read_results(run_folder(tmp_path, route=None))
    assert "route_violations" not in figures
    assert len(errors) == 1


def test_empty_run_folder_reads_nothing(tmp_path):
    figures, errors = flow.read_results(tmp_path)
    assert figures == {}
    assert len(errors) == 4
