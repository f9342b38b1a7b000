#!/usr/bin/env python3
"""Controller through the stock flow: worst routed slack at the slow and fast corners, route violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_PATH = Path("sky130hd", "ranzo_ctrl", "base")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DIE_LINE = re.compile(r"^die (\d+(?:\.\d+)?) x (\d+(?:\.\d+)?) um$")
CELLS_LINE = re.compile(r"^cells (\d+)$")


class FlowError(Exception):
    pass


def worst_slack(text, source):
    """Least slack of an OpenSTA path report; every slack line must read cleanly."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match or not NUMBER.fullmatch(match.group(1)):
            raise FlowError(f"{source}: unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{source}: slack sign disagrees with its verdict: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{source}: no timed path")
    return min(slacks)


def route_violations(text, source):
    """Violation count of the detailed router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS_LINE.search(line)
        if not match or not match.group(1).isdigit():
            raise FlowError(f"{source}: unreadable violation count: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{source}: no violation count from the detailed router")
    if "DRT-0198" not in text:
        raise FlowError(f"{source}: detailed routing did not complete")
    return counts[-1]


def design_summary(text, source):
    """Die size and cell count written by the timing script."""
    die = cells = None
    for line in text.splitlines():
        if match := DIE_LINE.match(line.strip()):
            die = (float(match.group(1)), float(match.group(2)))
        elif match := CELLS_LINE.match(line.strip()):
            cells = int(match.group(1))
    if die is None or cells is None:
        raise FlowError(f"{source}: no die size or cell count")
    return die, cells


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def read_results(work):
    """Figures of a finished run under WORK_HOME, and the errors met while reading them."""
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    figures = {}
    errors = []

    for check in ("setup", "hold"):
        try:
            figures[f"{check}_slack_ns"] = min(
                worst_slack(read_text(path), path.name)
                for path in (reports / f"ranzo_{corner}_{check}.rpt" for corner in CORNERS)
            )
        except FlowError as error:
            errors.append(str(error))

    try:
        path = logs / "5_2_route.log"
        figures["route_violations"] = route_violations(read_text(path), path.name)
    except FlowError as error:
        errors.append(str(error))

    try:
        path = reports / f"ranzo_{CORNERS[0]}_design.rpt"
        figures["design"] = design_summary(read_text(path), path.name)
    except FlowError as error:
        errors.append(str(error))

    return figures, errors


def run_flow(root, work, log_path):
    """Runs the driver on an emptied folder, with its output in a log."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["sh", str(root / "flow" / "run.sh"), str(work)],
            cwd=root, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR, else here)")
    args = parser.parse_args()

    root = Path.cwd()
    if not (root / "rtl" / "ranzo_ctrl.sv").is_file():
        sys.exit("flow.py: start it from the project root")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow.py: FLOW_HOME is not set")
    base = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
    work = base / "orfs"
    log_path = base / "flow.log"

    errors = []
    if not run_flow(root, work, log_path):
        errors.append(f"the flow failed, see {log_path}")
    figures, read_errors = read_results(work)
    errors += read_errors

    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    if "route_violations" in figures:
        print(f"route_violations = {figures['route_violations']}")
    if "design" in figures:
        (width, height), cells = figures["design"]
        print(f"design: die {width:.2f} um by {height:.2f} um, {cells} standard cells")

    for error in errors:
        print(f"flow.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
